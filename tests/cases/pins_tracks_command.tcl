# ============================================================================
# pins_tracks_command.tcl: a pitch table that runs a command
# ============================================================================

set uxel_track_pitch [list Metal1 0.48 0.42 Metal2 0.48 [exec echo 0.42]]
