# Worst slack of the routed levcal4_cal at each Liberty corner
define_corners slow fast
foreach lib $env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $env(FINAL_ODB)
read_sdc $env(FINAL_SDC)
read_spef $env(FINAL_SPEF)

foreach corner {slow fast} {
  foreach {kind check} {setup max hold min} {
    set paths [find_timing_paths -path_delay $check -corner $corner -sort_by_slack -group_path_count 1]
    if {[llength $paths] == 0} { error "no $kind paths at the $corner corner" }
    set worst [get_property [lindex $paths 0] slack]
    puts "timing $corner $kind [format %.4f $worst]"
  }
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
