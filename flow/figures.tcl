read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_spef $::env(FINAL_SPEF)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]

set figures [open $::env(FIGURES_FILE) w]

# slack
foreach {name min_max} {setup_slack -max hold_slack -min} {
  set slack [worst_slack $min_max]
  if { abs($slack) > 1e6 } {
    error "no $name path is constrained"
  }
  puts $figures "$name [format %.4f $slack]"
}

# clock
set clocks [all_clocks]
if { [llength $clocks] != 1 } {
  error "expected one clock, found [llength $clocks]"
}
puts $figures "period [get_property [lindex $clocks 0] period]"

# derate, as the timer holds it
# write_sdc can list cell, net and data or clock derates apart, so the mildest of each kind is kept.
set constraints $::env(FIGURES_FILE).sdc
write_sdc -no_timestamp $constraints
set stream [open $constraints r]
set derates {early {} late {}}
foreach line [split [read $stream] "\n"] {
  if { [regexp {^set_timing_derate\s.*-(early|late)\s+([0-9.]+)} $line -> kind value] } {
    dict lappend derates $kind $value
  }
}
close $stream
foreach {kind mildest} {early max late min} {
  set values [dict get $derates $kind]
  if { $values == {} } {
    error "no $kind derate"
  }
  puts $figures "derate_$kind [tcl::mathfunc::$mildest {*}$values]"
}

# routing
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $figures "unrouted_nets $unrouted"
puts $figures "antenna_nets [check_antennas]"

close $figures
