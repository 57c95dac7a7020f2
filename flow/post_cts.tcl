# ==============================================================================
#  post_cts.tcl  bounded timing repair after the clock tree
# ==============================================================================

# Setup repair is capped, since the trim unit's single-cycle arithmetic misses
# the slow corner by over 3 ns, and the flow's own repair after the tree had
# gained 0.04 ns in seven minutes when it was stopped. Hold is repaired in full.
estimate_parasitics -placement
repair_timing -setup -setup_margin $::env(SETUP_SLACK_MARGIN) \
  -max_iterations 100 -skip_last_gasp -verbose
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose
detailed_placement
check_placement -verbose
