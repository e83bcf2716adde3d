# Routed dll_ctrl at one Liberty corner: slacks, and the worst paths with and without the derate
# environment: LIBS, ODB, SPEF, SDC, OUT

foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

set out $::env(OUT)
check_setup -verbose > $out/check_setup.rpt
report_worst_slack -max -digits 4 > $out/setup_slack.rpt
report_worst_slack -min -digits 4 > $out/hold_slack.rpt

# pins of a path end, from its startpoint on
# The walk stops at the launching register's clock pin or at the input port, so the clock
# network stays out of -through.
proc data_pins { path_end } {
  set all [[$path_end path] pins]
  set pins [list [lindex $all 0]]
  foreach pin [lrange $all 1 end] {
    lappend pins $pin
    if { [string first / [get_full_name $pin]] < 0 || [get_property $pin is_register_clock] } {
      break
    }
  }
  return [lreverse $pins]
}

proc path_args { pins } {
  set args [list -from [lindex $pins 0] -to [lindex $pins end]]
  foreach pin [lrange $pins 1 end-1] {
    lappend args -through $pin
  }
  return $args
}

# worst paths, and the worst from register to register, whose launch clock tree holds nets
# long enough to read a derate from
set registers [list -from [all_registers -clock_pins] -to [all_registers -data_pins]]
set paths {}
foreach {name kind filter} [list setup max {} hold min {} \
                              setup_reg max $registers hold_reg min $registers] {
  set path_end [lindex [find_timing_paths -path_delay $kind {*}$filter -sort_by_slack \
                          -group_path_count 1] 0]
  lappend paths $name $kind [path_args [data_pins $path_end]]
}

set report {-digits 9 -fields {input_pin} -format full_clock_expanded}
foreach {name kind args} $paths {
  report_checks -path_delay $kind {*}$args {*}$report > $out/${name}_derated.rpt
}

# derate off, same paths
set_timing_derate -early 1.0
set_timing_derate -late 1.0
foreach {name kind args} $paths {
  report_checks -path_delay $kind {*}$args {*}$report > $out/${name}_plain.rpt
}
