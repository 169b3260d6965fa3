# ============================================================================
# pdn_post.tcl: every VDDH pin on the VDDH net and grid
# ============================================================================

source [file join [file dirname [file normalize [info script]]] vddh.tcl]

uxel::block::db_check_supply [ord::get_db_block] VDDH
check_power_grid -net VDDH
