read_db $::env(RESULTS)/6_final.odb

check_antennas -verbose

puts "die_um [ord::get_die_area]"
report_cell_usage
