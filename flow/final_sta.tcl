# One Liberty corner a session, so that port budgets take that corner's clock arrival.
read_db $::env(KURO_ODB)
read_liberty $::env(KURO_LIB)
read_spef $::env(KURO_SPEF)
set ::clock_tree_built 1
source $::env(KURO_SDC)

# The SDC's loads come after the first read, so the parasitics are read again.
read_spef $::env(KURO_SPEF)

check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
