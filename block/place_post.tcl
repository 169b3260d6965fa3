# ============================================================================
# place_post.tcl: placed VDDH pins reach the VDDH grid
# ============================================================================

# check_power_grid sees instance pins only once they are placed, so the check
# after the power grid step cannot find a VDDH pin that no strap reaches.
check_power_grid -net VDDH
