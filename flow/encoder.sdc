# Encoder constraints, 500 MS/s sample clock

# The clock is defined at the output of the tree's encoder driver (Xencdrv,
# held in the timed netlist so that the Liberty gives the CKE edge its slew).
# Its edge there is the reference for the latch outputs below, as in the
# clock tree bench, so the driver's own delay is left out. The flops share
# one lumped CKE node in the netlist, so the encoder adds no skew of its own.
create_clock -name cke -period 2.0 [get_pins Xencdrv/X]
set_propagated_clock [all_clocks]
set_input_transition 0.05 [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Latch decisions, counted from the CKE edge, with the clock tree bench's
# figures for the analog corner next to each Liberty corner (ss_cold beside
# ss_n40C_1v60, ff_hot beside ff_n40C_1v95). The latch clocks lag CKE by 303
# or 128 ps, plus 1 ps of skew between them, and the latest decision is valid
# 0.9 ns after its latch clock (the specified decision time, used at both).
# The earliest latch output moved 551 or 271 ps after CKE.
set latch_lag [dict create slow 0.303 fast 0.128]
set latch_hold [dict create slow 0.551 fast 0.271]
set corner $::env(ENCODER_CORNER)
set latch_inputs [get_ports {Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15}]
set_input_delay -max [expr {[dict get $latch_lag $corner] + 0.001 + 0.9}] -clock cke $latch_inputs
set_input_delay -min [dict get $latch_hold $corner] -clock cke $latch_inputs

# The SR latch has no Liberty view. We take a 150 ps edge at its output.
set_input_transition 0.15 $latch_inputs

# pin loads of the macro's outputs
set_load 0.010 [get_ports {THERM* D* CLKDIV}]

# D is sampled on the next sample clock edge at the pin, with no hold demand.
set_output_delay -max 0.0 -clock cke [get_ports {D0 D1 D2 D3}]
set_output_delay -min 0.0 -clock cke [get_ports {D0 D1 D2 D3}]
