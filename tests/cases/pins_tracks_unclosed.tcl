# ============================================================================
# pins_tracks_unclosed.tcl: a pitch table without its closing brace
# ============================================================================

set uxel_track_pitch {
    Metal1    0.48  0.42
    Metal2    0.48  0.42

make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
