# Timing of the routed calibration logic at one corner
# Run by run.sh with KLOVCO_CORNER, _LIB, _ODB, _SPEF, _SDC, _CAP_SCALE and _OUT set.
# Writes the corner's slacks and the layout's routing counts to KLOVCO_OUT.

set corner $::env(KLOVCO_CORNER)
puts stderr "flow: timing the $corner corner"

# Load the corner's cells and the final layout
read_liberty $::env(KLOVCO_LIB)
read_db $::env(KLOVCO_ODB)

# Spread the nominal extraction's capacitance as sign-off does
set spef [file rootname $::env(KLOVCO_OUT)].spef
set in [open $::env(KLOVCO_SPEF)]
set text [read $in]
close $in
if {[string first "*C_UNIT 1 PF" $text] < 0} {
    error "no '*C_UNIT 1 PF' line in $::env(KLOVCO_SPEF)"
}
set out [open $spef w]
puts -nonewline $out [string map [list "*C_UNIT 1 PF" "*C_UNIT $::env(KLOVCO_CAP_SCALE) PF"] $text]
close $out
read_spef $spef

# Constrain with the built tree, then annotate again after the SDC's loads
set ::clock_tree_built 1
source $::env(KLOVCO_SDC)
read_spef $spef
sta::set_recovery_removal_checks_enabled 1

# Count antenna violations and unrouted nets
set antennas [check_antennas]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}

# Report annotation, the worst paths and electrical violators
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Refuse figures with an unclocked register or an unconstrained port
if {![check_setup -verbose]} {
    error "check_setup found unconstrained timing at the $corner corner"
}

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "no $name path timed at the $corner corner (worst slack $value)"
    }
}

set out [open $::env(KLOVCO_OUT) w]
puts $out [format "setup_slack_ns = %.4f" $setup]
puts $out [format "hold_slack_ns = %.4f" $hold]
puts $out "antenna_violations = $antennas"
puts $out "unrouted_nets = $unrouted"
close $out
puts stderr [format "flow: %s corner, setup %.4f ns, hold %.4f ns, %d antenna violations, %d unrouted nets" \
    $corner $setup $hold $antennas $unrouted]
