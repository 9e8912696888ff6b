"""Calibration of comparator 1 by levcal4_cal through d_cosim, then its residual offset in normal operation."""

import argparse
import math
import os
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s+\w+=\s*{NUMBER})*\s*$")
PARAMETER = re.compile(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)")

LOGIC_PERIOD_NS = 10.0
LOGIC_DELAY_NS = 5.0
RESET_RELEASE_NS = 17.0
BIAS_WAIT_CYCLES = 4
CLOCK_CHECK_CYCLES = 8
CLOCK_PERIOD_NS = 2.0
CLOCK_EDGE_NS = 0.975
COMMON_MODE_V = 1.25
SPICE_TIMEOUT_S = 3600

# The sample clock starts about 30 cycles before CAL rises, because nothing
# reads the comparator before then and every clocked ns costs CPU.
CLOCK_START_NS = 100.0
CLOCK_LEAD_NS = 65.0

# CLKDIV rises half a sample period after CLK, when THERM is steady. Under
# the 1010 line it also clocks the logic, so every vote reads the decision
# of the same symbol.
CLKDIV_PERIOD_NS = 16 * CLOCK_PERIOD_NS
CLKDIV_DELAY_NS = {"free": 1.2, "in_step": 1.975}

# Live lines, at the pins. Symbol edges sit on the falling edges of CLK, so
# every sample is taken in the middle of a symbol.
SYMBOL_NS = 2.0
LINE_EDGE_NS = 0.05
LINE_SWING_V = 0.4
PAM4_LEVELS_V = (-LINE_SWING_V, -LINE_SWING_V / 3, LINE_SWING_V / 3, LINE_SWING_V)
PAM4_SEED = 4
LINES = ("idle", "1010", "pam4")
PWL_POINTS_A_LINE = 16

# The latch threshold comes from a clocked ramp up and back down around the
# tap threshold, 0.2 mV of input a sample.
RAMP_SPAN_V = 10e-3
RAMP_CYCLES = 50
RAMP_SETTLE_NS = 20.0

# The trim step comes from the chain's zero crossing at codes c-1 and c+1, on
# slow ramps with the sample clock stopped, as in the trim bench.
STEP_SPAN_V = 16e-3
STEP_RAMP_NS = 80.0
STEP_SETTLE_NS = 20.0

# Largest time step of the run for each line, and the finer one of the
# convergence check. With the XSPICE bridges in the deck ngspice steps by
# breakpoints and this limit alone, so trtol changes nothing here. At 200 ps
# the 1010 line ended one code off the 20 ps run at tt and ff_hot; 100 ps
# gives the 20 ps codes and residuals at every corner.
TIME_STEPS = {"idle": 200e-12, "1010": 100e-12, "pam4": 100e-12, "finer": 20e-12}


def parse_figures(text):
    """Every 'name = number' line of a simulator log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError("not in the simulator output: " + ", ".join(missing))
    return [figures[name] for name in names]


def trim_code(levels, vdd):
    """Code from the five trim pin voltages, LSB first."""
    code = 0
    for weight, level in enumerate(levels):
        if level > 0.8 * vdd:
            code |= 1 << weight
        elif level >= 0.2 * vdd:
            raise ValueError(f"trim bit {weight} sits at {level:.3f} V, neither low nor high")
    return code


def residual(crossing_below, found, crossing_above, threshold):
    """Residual offset and trim step, in volts.

    found is the comparator's threshold at code c, the crossings are the chain's at c-1 and c+1.
    """
    step = (crossing_above - crossing_below) / 2
    if step <= 0:
        raise ValueError(f"a higher trim code must raise the threshold, the step is {step * 1e3:.3f} mV")
    offset = found - threshold
    return offset, step, abs(offset) / step


def latch_threshold(rising, falling, span):
    """Threshold from the inputs at which the output rose on the way up and fell on the way down."""
    if abs(rising - falling) > span:
        raise ValueError(f"the output flipped {abs(rising - falling) * 1e3:.2f} mV apart up and down")
    return (rising + falling) / 2


SETTLE_WAITS = ("bit_settle_cycles", "cal_settle_cycles", "done_settle_cycles")


def rtl_defaults(rtl_text):
    return {name.lower(): int(value) for name, value in PARAMETER.findall(rtl_text)}


def settle_waits(rtl_text, logic_period):
    """Settle waits in cycles of a slower logic clock that last at least as long as the product's at 100 MHz."""
    defaults = rtl_defaults(rtl_text)
    cycles = require(defaults, list(SETTLE_WAITS))
    if logic_period < LOGIC_PERIOD_NS:
        raise ValueError(f"a {logic_period:g} ns logic clock is faster than the product's 100 MHz")
    return {name: math.ceil(count * LOGIC_PERIOD_NS / logic_period - 1e-9) for name, count in zip(SETTLE_WAITS, cycles)}


def sequence_cycles(rtl_text, waits=None):
    """Logic cycles from reset release to done, with one comparator and the product's settle waits or the given ones."""
    parameters = rtl_defaults(rtl_text)
    parameters.update(waits or {})
    votes, bit_settle, cal_settle, done_settle = require(
        parameters, ["votes", "bit_settle_cycles", "cal_settle_cycles", "done_settle_cycles"])
    search = 5 * (bit_settle + votes + 1)
    return 2 + 1 + CLOCK_CHECK_CYCLES + BIAS_WAIT_CYCLES + cal_settle + search + 1 + done_settle + 1


def first_cal_edge(logic_period, logic_delay):
    """Time at which CAL rises, from the logic clock and the product's clock check and the bench's bias wait."""
    first = logic_delay + logic_period * math.floor((RESET_RELEASE_NS - logic_delay) / logic_period + 1)
    return first + logic_period * (2 + CLOCK_CHECK_CYCLES + BIAS_WAIT_CYCLES)


def clock_start(logic_period, logic_delay):
    """Start of the sample clock, on its own phase, some 30 cycles before CAL rises."""
    lead = first_cal_edge(logic_period, logic_delay) - CLOCK_LEAD_NS
    return CLOCK_PERIOD_NS * math.floor(lead / CLOCK_PERIOD_NS)


def line_symbols(line, count, seed=PAM4_SEED):
    """Differential pin level of each symbol of a live line."""
    if line == "1010":
        return [LINE_SWING_V if index % 2 == 0 else -LINE_SWING_V for index in range(count)]
    if line == "pam4":
        draw = random.Random(seed)
        return [draw.choice(PAM4_LEVELS_V) for _ in range(count)]
    raise ValueError(f"no live line called {line!r}")


def line_points(symbols, stop):
    """PWL corner points of a symbol stream from 0 up to stop, edges centred on the symbol boundaries."""
    if not symbols:
        raise ValueError("a live line needs at least one symbol")
    points = [(0.0, symbols[0])]
    for index in range(1, len(symbols)):
        boundary = index * SYMBOL_NS
        if boundary + LINE_EDGE_NS / 2 >= stop:
            break
        if symbols[index] != symbols[index - 1]:
            points += [(boundary - LINE_EDGE_NS / 2, symbols[index - 1]), (boundary + LINE_EDGE_NS / 2, symbols[index])]
    else:
        raise ValueError(f"{len(symbols)} symbols end before {stop:g} ns")
    points.append((stop, points[-1][1]))
    return points


class Timeline:
    """Input, clock and trim-offset waveforms of the one transient, in ns and pin volts."""

    def __init__(self, calibrated, center, start=CLOCK_START_NS, line=None):
        self.calibrated = calibrated
        self.center = center
        self.start = start
        self.line = line or [(0.0, 0.0), (calibrated, 0.0)]
        if self.line[-1][0] != calibrated:
            raise ValueError("the line must run until the calibration ends")
        self.ramp_start = calibrated + 1 + RAMP_SETTLE_NS
        self.ramp_top = self.ramp_start + RAMP_CYCLES * CLOCK_PERIOD_NS
        self.ramp_end = self.ramp_top + RAMP_CYCLES * CLOCK_PERIOD_NS
        self.below_start = self.ramp_end + 1 + STEP_SETTLE_NS
        self.below_end = self.below_start + STEP_RAMP_NS
        self.above_start = self.below_end + 1 + STEP_SETTLE_NS
        self.above_end = self.above_start + STEP_RAMP_NS
        self.stop = self.above_end

    def clock_cycles(self):
        """Sample clock pulses from its start to the end of the latch ramp."""
        return int((self.ramp_end - self.start) // CLOCK_PERIOD_NS)

    def pins(self):
        """Corner points of the differential input at the pins."""
        low, high = self.center - RAMP_SPAN_V / 2, self.center + RAMP_SPAN_V / 2
        step_low, step_high = self.center - STEP_SPAN_V / 2, self.center + STEP_SPAN_V / 2
        return self.line + [
            (self.calibrated + 1, low), (self.ramp_start, low), (self.ramp_top, high), (self.ramp_end, low),
            (self.ramp_end + 1, step_low), (self.below_start, step_low), (self.below_end, step_high),
            (self.below_end + 1, step_low), (self.above_start, step_low), (self.above_end, step_high),
        ]

    def sources(self, ratio):
        """PWL text of the two input sources, which reach the pins through the ratio of the source and termination."""
        points = self.pins()
        positive = " ".join(f"{time:.10g}n {COMMON_MODE_V + value / ratio / 2:.6f}" for time, value in points)
        negative = " ".join(f"{time:.10g}n {COMMON_MODE_V - value / ratio / 2:.6f}" for time, value in points)
        return positive, negative

    def trim_moves(self, vdd):
        """PWL text of the bench's requests for code c-1 and then c+1."""
        down = [(0, 0), (self.ramp_end, 0), (self.ramp_end + 0.1, vdd), (self.below_end, vdd),
                (self.below_end + 0.1, 0)]
        up = [(0, 0), (self.below_end, 0), (self.below_end + 0.1, vdd)]
        return (" ".join(f"{time:.10g}n {level}" for time, level in down),
                " ".join(f"{time:.10g}n {level}" for time, level in up))


def wrapped(points):
    """PWL pairs on continuation lines, which keeps a long pattern readable for ngspice."""
    pairs = points.split()
    pairs = [" ".join(pairs[index:index + 2]) for index in range(0, len(pairs), 2)]
    lines = [" ".join(pairs[index:index + PWL_POINTS_A_LINE]) for index in range(0, len(pairs), PWL_POINTS_A_LINE)]
    return "\n+ ".join(lines)


def run_spice(deck, folder):
    log = folder / (deck.stem + ".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, timeout=SPICE_TIMEOUT_S)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log}")
    return read_log(log.read_text(errors="replace"), log)


def read_log(text, log):
    """Figures of a simulator log that reports no error other than a failed measure."""
    # A measure that fails leaves its figure out, which require() reports.
    if re.search(r"^\s*(Error(?!: measure)|doAnalyses|simulation\(s\) aborted)|Unable to open|mismatched XSPICE",
                 text, re.M):
        raise RuntimeError(f"ngspice reported an error, see {log}")
    return parse_figures(text)


COSIM_TOP = """`timescale 1ns / 1ps
module calibrate_top (
    input  logic clk, rst_n, therm0, clkdiv, trim_down, trim_up,
    output logic cal, trim0, trim1, trim2, trim3, trim4, done, cal_error
);
  logic [74:0] trim;
  logic [4:0] applied;
  levcal4_cal #(.NUM_COMPARATORS(1), .BIAS_WAIT_CYCLES({bias_wait}), .BIT_SETTLE_CYCLES({bit_settle_cycles}),
                .CAL_SETTLE_CYCLES({cal_settle_cycles}), .DONE_SETTLE_CYCLES({done_settle_cycles})) logic_under_test (
      .clk(clk), .rst_n(rst_n), .therm({{14'b0, therm0}}), .clkdiv(clkdiv),
      .cal(cal), .trim(trim), .done(done), .cal_error(cal_error));
  assign applied = trim[4:0] + {{4'b0, trim_up}} - {{4'b0, trim_down}};
  assign {{trim4, trim3, trim2, trim1, trim0}} = applied;
endmodule
"""

CENTER_DECK = """levcal4 calibrate, tap threshold and input divider
.include {header}
.include {netlist}
Xterm inp inn vrt vrb 0 termination
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2
Vinp inp_src 0 {positive}
Rinp inp_src inp 50
Vinn inn_src 0 {negative}
Rinn inn_src inn 50
.control
op
let threshold = v(t1) - v(t15)
let ratio = (v(inp) - v(inn)) / {source}
echo "threshold_v = $&threshold"
echo "source_ratio = $&ratio"
.endc
.end
"""

DECK = """levcal4 calibration of comparator 1 through d_cosim, then its threshold in normal operation
.include {header}
.include {netlist}
.options klu

Xcmp inp inn t1 t15 cali calb clk trim0 trim1 trim2 trim3 trim4 nref nbias out vdd 0 comparator
Xterm inp inn vrt vrb 0 termination
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Xbias vdd 0 nbias bias
Xtrimref vdd 0 vrt vrb nbias nref trim_ref
Xtherm clk out 0 0 vdd vdd therm sky130_fd_sc_hd__dfxtp_1
Xcalinv cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_4
Xcalbuf calb 0 0 vdd vdd cali sky130_fd_sc_hd__inv_4
Ccali cali 0 60f
Ccalb calb 0 60f
Ctherm therm 0 10f

Vvdd vdd_src 0 {{vdd}}
Rvdd vdd_src vdd 0.05
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2

* {line_label} until done, then the ramps
Vinp inp_src 0 PWL({positive})
Rinp inp_src inp 50
Vinn inn_src 0 PWL({negative})
Rinn inn_src inn 50

* 500 MHz sample clock until the end of the latch ramp, CLKDIV at a sixteenth of it
Vclk clk_src 0 PULSE(0 {{vdd}} {clock_delay}n 50p 50p 0.95n 2n {pulses})
Rclk clk_src clk 25
Vclkdiv clkdiv 0 PULSE(0 {{vdd}} {clkdiv_delay}n 50p 50p 15.95n 32n)

* {logic_label} and reset
Vlogic logic_clk 0 {logic_clock}
Vreset reset_n 0 PWL(0 0 {reset}n 0 {reset_edge}n {{vdd}})

* codes c-1 and c+1 for the step
Vdown trim_down 0 PWL({down})
Vup trim_up 0 PWL({up})

* The bridges default to 1 ns of delay, so they are set here.
Ato [logic_clk reset_n therm clkdiv trim_down trim_up] [logic_clk_d reset_n_d therm_d clkdiv_d down_d up_d] to_logic
.model to_logic adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p
Alogic [logic_clk_d reset_n_d therm_d clkdiv_d down_d up_d] [cal_d trim0_d trim1_d trim2_d trim3_d trim4_d done_d error_d] levcal4_cal
.model levcal4_cal d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
Afrom [cal_d trim0_d trim1_d trim2_d trim3_d trim4_d done_d error_d] [cal_l trim0_l trim1_l trim2_l trim3_l trim4_l done cal_error] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise=100p t_fall=100p
Rcal cal_l cal 100
Rtrim0 trim0_l trim0 100
Rtrim1 trim1_l trim1 100
Rtrim2 trim2_l trim2 100
Rtrim3 trim3_l trim3 100
Rtrim4 trim4_l trim4 100

.control
set num_threads=1
save v(done) v(cal_error) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(inp) v(inn) v(out) v(t1) v(t15) v(xcmp.p3p) v(xcmp.p3n)
tran {step:g} {stop}n
rusage all
meas tran done_level find v(done) at={calibrated}n
meas tran error_level max v(cal_error) from={settled}n to={stop}n
meas tran cal_level max v(cal) from={calibrated}n to={stop}n
{trim_levels}
let pins = v(inp) - v(inn)
let taps = v(t1) - v(t15)
let chain = v(xcmp.p3p) - v(xcmp.p3n)
meas tran threshold avg taps from={ramp_start}n to={ramp_end}n
meas tran rising find pins when v(out)={half} rise=1 from={ramp_start}n to={ramp_top}n
meas tran falling find pins when v(out)={half} fall=1 from={ramp_top}n to={ramp_end}n
meas tran crossing_below find pins when chain=0 cross=1 from={below_start}n to={below_end}n
meas tran crossing_above find pins when chain=0 cross=1 from={above_start}n to={above_end}n
.endc
.end
"""

TRIM_LEVEL = "meas tran trim{bit}_{name} find v(trim{bit}) at={time}n"


LINE_LABELS = {
    "idle": "input idle at the common mode",
    "1010": "1010 at 500 MBd, in step with CLK,",
    "pam4": f"seeded PAM4 at 500 MBd (seed {PAM4_SEED}),",
}


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--finer", action="store_true", help="finer solver settings for the convergence check")
    parser.add_argument("--line", choices=LINES, default="idle", help="what the input carries during calibration")
    return parser.parse_args(argv)


def logic_clock(line):
    """Period, first edge and PULSE text of the logic clock, and the delay of CLKDIV."""
    if line == "1010":
        delay = CLKDIV_DELAY_NS["in_step"]
        pulse = f"PULSE(0 {{vdd}} {delay}n 50p 50p 15.95n {CLKDIV_PERIOD_NS:g}n)"
        return CLKDIV_PERIOD_NS, delay + 0.025, pulse, delay
    pulse = f"PULSE(0 {{vdd}} {LOGIC_DELAY_NS:g}n 100p 100p 4.9n {LOGIC_PERIOD_NS:g}n)"
    return LOGIC_PERIOD_NS, LOGIC_DELAY_NS, pulse, CLKDIV_DELAY_NS["free"]


def main():
    arguments = parse_arguments()
    time_step = TIME_STEPS["finer" if arguments.finer else arguments.line]

    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    rtl = root / "rtl" / "levcal4_cal.sv"
    rtl_text = rtl.read_text()

    # logic, on CLKDIV with waits no shorter than the product's at 100 MHz
    logic_period, logic_edge, logic_pulse, clkdiv_delay = logic_clock(arguments.line)
    waits = settle_waits(rtl_text, logic_period)
    build = folder / "cosim"
    build.mkdir(parents=True, exist_ok=True)
    top = build / "calibrate_top.sv"
    top.write_text(COSIM_TOP.format(bias_wait=BIAS_WAIT_CYCLES, **waits))
    vvp = build / "calibrate_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "calibrate_top", "-o", str(vvp), str(rtl), str(top)],
                   check=True, timeout=SPICE_TIMEOUT_S)

    # ramp centre
    source = -0.7
    deck = folder / "calibrate_center.sp"
    deck.write_text(CENTER_DECK.format(header=header, netlist=netlist, source=source,
                                       positive=COMMON_MODE_V + source / 2, negative=COMMON_MODE_V - source / 2))
    center, ratio = require(run_spice(deck, folder), ["threshold_v", "source_ratio"])

    # calibration, then the latch ramp and the step ramps in the same transient
    calibrated = RESET_RELEASE_NS + logic_period * (sequence_cycles(rtl_text, waits) + 3)
    line = None
    if arguments.line != "idle":
        line = line_points(line_symbols(arguments.line, int(calibrated // SYMBOL_NS) + 2), calibrated)
    start = clock_start(logic_period, logic_edge)
    timeline = Timeline(calibrated, center, start, line)
    positive, negative = timeline.sources(ratio)
    down, up = timeline.trim_moves(vdd)
    checkpoints = (("held", calibrated), ("below", timeline.below_start), ("above", timeline.above_start))
    trim_levels = "\n".join(TRIM_LEVEL.format(bit=bit, name=name, time=time)
                            for name, time in checkpoints for bit in range(5))
    deck = folder / "calibrate.sp"
    # ngspice lowercases the model line, so the logic is named relative to the run folder.
    deck.write_text(DECK.format(
        header=header, netlist=netlist, step=time_step,
        positive=wrapped(positive), negative=wrapped(negative), clock_delay=start + CLOCK_EDGE_NS,
        line_label=LINE_LABELS[arguments.line], clkdiv_delay=clkdiv_delay, logic_clock=logic_pulse,
        logic_label="logic clocked from CLKDIV" if arguments.line == "1010" else "100 MHz logic clock",
        pulses=timeline.clock_cycles(), down=down, up=up,
        vdd=vdd, half=vdd / 2, vvp=vvp.relative_to(folder), reset=RESET_RELEASE_NS,
        reset_edge=RESET_RELEASE_NS + 0.1, stop=timeline.stop, calibrated=calibrated,
        settled=RESET_RELEASE_NS + 3 * logic_period, trim_levels=trim_levels,
        ramp_start=timeline.ramp_start, ramp_top=timeline.ramp_top, ramp_end=timeline.ramp_end,
        below_start=timeline.below_start, below_end=timeline.below_end,
        above_start=timeline.above_start, above_end=timeline.above_end))
    figures = run_spice(deck, folder)

    done, error, cal = require(figures, ["done_level", "error_level", "cal_level"])
    if done < 0.8 * vdd:
        raise RuntimeError(f"done had not risen at {calibrated:.0f} ns")
    codes = {name: trim_code(require(figures, [f"trim{bit}_{name}" for bit in range(5)]), vdd)
             for name, _ in checkpoints}
    code = codes["held"]
    if error > 0.2 * vdd:
        print(f"trim_code = {code}")
        raise RuntimeError(f"cal_error rose, the search ended at code {code}")
    if cal > 0.2 * vdd:
        raise RuntimeError("cal rose again after done")
    if (codes["below"], codes["above"]) != (code - 1, code + 1):
        raise RuntimeError(f"the step ramps ran at codes {codes['below']} and {codes['above']}, not next to {code}")

    if "rising" not in figures or "falling" not in figures:
        raise RuntimeError(f"the comparator did not flip within {RAMP_SPAN_V * 500:.0f} mV of the taps' threshold")
    threshold, rising, falling, below, above = require(
        figures, ["threshold", "rising", "falling", "crossing_below", "crossing_above"])
    latched = latch_threshold(rising, falling, RAMP_SPAN_V)
    offset, step, steps = residual(below, latched, above, threshold)

    print(f"trim_code = {code}")
    print(f"residual_mv = {offset * 1e3:.4f}")
    print(f"hysteresis_mv = {(rising - falling) * 1e3:.4f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"residual_steps = {steps:.4f}")


def simulator_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.SubprocessError) as problem:
        # signoff quotes the last line, so the reason comes after the CPU
        print(f"calibrate: {simulator_cpu():.1f} CPU-s in the simulators", file=sys.stderr)
        print(f"calibrate: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {simulator_cpu():.1f}")
