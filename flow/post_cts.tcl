# dll_ctrl: timing repair after clock tree synthesis (ORFS POST_CTS_TCL; flow/config.mk sets
# SKIP_CTS_REPAIR_TIMING = 1, so this is the only repair between the tree and global routing).
# The constraints are read again with the tree built, the clock propagated, then setup and hold
# are repaired at both corners (CORNERS = slow fast) and the moved cells legalised.
# dec's input delay counts from the clock port (flow/dll_ctrl.sdc), so its hold is checked
# against the tree's insertion delay; the repair pads the path from dec where it fails (in the
# development run of benches/flow.py on the tree of commit aed42b9 the flow's port buffer on dec,
# a kit clkdlybuf4s15_1, held it without padding: 0.237 ns of slack at fast).
set ::clock_tree_built 1
source $::env(DLL_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
