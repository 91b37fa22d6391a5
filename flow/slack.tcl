# ----------------------------------------------------------------------------
# slack.tcl  setup and hold slack of the routed logic at one corner
# ----------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# ---- slack by path group ----
puts "section setup"
report_checks -path_delay max -scenes $corner -format slack_only -digits 3
puts "section hold"
report_checks -path_delay min -scenes $corner -format slack_only -digits 3
puts "section end"
