# ----------------------------------------------------------------------------
# power.tcl  power of the routed logic from its switching record
# ----------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# The record is a gate-level run of this netlist, so every pin is annotated.
read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)
puts "section annotation"
report_activity_annotation

foreach corner {slow fast} {
    puts "section power $corner"
    report_power -corner $corner -digits 4
}
puts "section end"
