read_db $::env(RESULTS)/6_final.odb
foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}

# the SDC picks its reference register from the extracted tree, and a port load
# that it sets is timed right only once the SPEF is read again
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
