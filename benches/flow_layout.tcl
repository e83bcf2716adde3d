# Routed dll_ctrl: antenna check and unrouted signal nets
# environment: ODB, OUT

read_db $::env(ODB)
check_antennas -report_file $::env(OUT)/antennas.rpt

# a signal net with two or more pins and no wire is unrouted
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
