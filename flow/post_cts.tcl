set ::clock_tree_built 1
source $::env(KOBSAR_SDC)

# LATE0 AHEAD OF THE TREE
# late0 launches trk1, rst_amp, up1 and dn1 on the falling edge, and its clock-to-output through
# the gates leaves no room for the tree's 0.76 ns of falling-edge latency at the slow corner. It is
# clocked straight from the clk port instead. Its only input is a half-cycle path from the counter,
# which keeps 1.1 ns of slack with the early clock.
set late0 [sta::sta_to_db_inst [get_cells late0*]]
set clock_pin [$late0 findITerm CLK_N]
$clock_pin disconnect
$clock_pin connect [[ord::get_db_block] findNet clk]
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
