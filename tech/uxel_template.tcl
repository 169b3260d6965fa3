# ============================================================================
# uxel_template.tcl: row template, every number the layouts share
# ============================================================================

# Values in um. Rule names are the kit deck's
# ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc); kit cell figures were read
# from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds.
namespace eval uxel::t {

    # ---- Kit and grid --------------------------------------------------------

    variable kit  ihp-sg13g2
    variable grid 0.005

    # ---- Site and rails ------------------------------------------------------

    # uxel_dh: two kit CoreSite rows (0.48 x 3.78), SYMMETRY X Y (R1)
    variable site_name uxel_dh
    variable site_w    0.48
    variable site_h    7.56
    variable row_h     3.78

    # Metal1 rails, the kit's width, full cell width, so kit cells abut above and below
    variable rail_w 0.44
    variable rail_y {VSS 0.0 VDD 3.78 VSS 7.56}

    # Rail ties: Activ as the kit's (y -0.15 to 0.15), Cont on the kit's pitch
    # (Cnt.a 0.16, Cnt.b 0.18)
    variable tie_h      0.30
    variable cont       0.16
    variable cont_pitch 0.48

    # ---- Wells ---------------------------------------------------------------

    # The kit's NWell is y 1.75 to 4.17 in a row (GDS read); mirrored about 3.78 it
    # is 1.75 to 5.81. A K edge carries it 0.24 past the edge, as the kit's cells do.
    variable nw_band     {1.75 5.81}
    variable nw_overhang 0.24

    variable nw_min        0.62   ;# NW.a width, NW.b same-net space
    variable nw_diffnet    1.80   ;# NW.b1 between NWells of different nets
    variable nw_enc_p      0.31   ;# NW.c P+ Activ enclosure, thin
    variable nw_enc_p_hv   0.62   ;# NW.c1 the same in ThickGateOx
    variable nw_sp_n       0.31   ;# NW.d N+ Activ space, thin
    variable nw_sp_n_hv    0.62   ;# NW.d1 the same in ThickGateOx
    variable nw_enc_tie    0.24   ;# NW.e N+ tie enclosure, thin
    variable nw_enc_tie_hv 0.62   ;# NW.e1 the same in ThickGateOx
    variable nw_sp_ptie    0.24   ;# NW.f P+ substrate tie space

    # ---- Kit neighbours ------------------------------------------------------

    # The widest reach of the kit's cells past a side edge, from the edge survey
    # of every kit cell (tech/kit_edges.txt, written by tech/edge_survey.py and
    # held against these numbers by tests/survey.test). NWell 0.30 (sg13g2_slgcp_1,
    # sg13g2_dlhq_1). pSD 0.16 in the PMOS band (sg13g2_buf_2, sg13g2_buf_8,
    # sg13g2_decap_4) and 0.30 in the VSS rail band (sg13g2_slgcp_1,
    # sg13g2_ebufn_2), where every uxel cell's rail tie pSD meets the edge and
    # merges with it (D2).
    variable kit_nw_reach  0.30
    variable kit_psd_reach 0.16

    # VDDH island: NW.b1 from any VDD NWell, so 1.80 + a neighbour's NWell reach
    # from an H edge at every height, since a neighbour's NWell corner at
    # y = 1.75 is as close as its side (R8). y within NW.f of the rail ties at
    # 0.15 and 7.41.
    variable island_edge [format %g [expr {$nw_diffnet + $kit_nw_reach}]]
    variable island_y    {0.39 7.17}

    # ---- pSD near the side edges ---------------------------------------------

    # Where pSD meets a side edge it takes the kit's bands (y -0.18..0.18,
    # 1.76..3.60 and mirrored, 0.07 past the edge); anywhere else it stays psd_back
    # from the edge (pSD.b 0.31 + the kit's pSD reach in the PMOS band), else
    # abutted cells leave a notch.
    variable psd_space 0.31   ;# pSD.b
    variable psd_back  [format %g [expr {$psd_space + $kit_psd_reach}]]

    # The kit's PMOS bands, mirrored about 3.78, and its pSD GDS layer. Magic
    # derives pSD from P+ Activ only, so a cell without P+ Activ there gets the
    # bands as GDS boxes (uxel::psd_band), 0.07 past each edge as the kit's
    # fillers carry them.
    variable psd_bands      {1.76 3.60 3.96 5.80}
    variable psd_band_reach 0.07
    variable psd_gds        {14 0}

    # Magic grows pSD by 0.18 around P+ device Activ, 0.30 around an lv PMOS gate
    # and 0.40 around an hv one (ihp-sg13g2-cifout.tech, layer PSD), so device P+
    # Activ and a PMOS gate that reaches its Activ's end (a turned device) keep
    # psd_back plus that growth from a side edge.
    variable psd_grow_act  0.18
    variable psd_grow_gate {lv 0.30 hv 0.40}
    variable pact_edge     [format %g [expr {$psd_back + $psd_grow_act}]]
    variable pgate_edge    [dict create \
        lv [format %g [expr {$psd_back + [dict get $psd_grow_gate lv]}]] \
        hv [format %g [expr {$psd_back + [dict get $psd_grow_gate hv]}]]]

    # ---- Other shapes near the side edges ------------------------------------

    # Half the same-layer space, so that any neighbour that does the same (uxel
    # cells in every flip) abuts cleanly: M1.b 0.18, M2.b and M3.b 0.21, Gat.b
    # 0.18, Act.b 0.21; a via keeps its Metal2 pad's 0.105. Rails, rail ties and
    # the VDDH stripe cross the edge on purpose and are exempt.
    variable edge_keep {
        metal1 0.09   metal2 0.105  metal3 0.105  poly   0.09
        via1   0.105  via2   0.105  ndiff  0.105  pdiff  0.105
        psd    0.105  nsd    0.105  hvnsd  0.105  hvpsd  0.105
    }

    # ---- ThickGateOx ---------------------------------------------------------

    # Magic grows it as hv Activ + 0.27 (TGO.a), at least 0.86 wide (grow-min),
    # and bridges gaps up to 0.86 (TGO.e; a Magic probe bridged a gap of exactly
    # 0.86 and left one of 0.865). Every lv Activ stays 0.27 (TGO.b) from it as
    # grown (R5), and every grown shape 0.43 from each side edge, so two abutted
    # cells hold TGO.e.
    variable tgo_grow     0.27
    variable tgo_min      0.86
    variable tgo_bridge   0.86
    variable tgo_edge     0.43
    variable tgo_lv_space 0.27

    # ---- N+ Activ by an H edge -----------------------------------------------

    # NW.d to a neighbour's NWell (its reach past the edge, corners at y 1.75
    # and 5.81): lv N+ 0.61 for y 1.43..6.13; N+ in ThickGateOx 0.92 for
    # y 1.13..6.43 (NW.d1 0.62 + the reach). (R8, D2)
    variable nplus_edge_lv [list [format %g [expr {$nw_sp_n + $kit_nw_reach}]] 1.43 6.13]
    variable nplus_edge_hv [list [format %g [expr {$nw_sp_n_hv + $kit_nw_reach}]] 1.13 6.43]

    # ---- Rail band -----------------------------------------------------------

    # The block's power grid drops a Metal1-to-TopMetal1 via stack wherever a
    # rail crosses a TopMetal1 strap, before placement, so a stack can land
    # anywhere along any of the three rails (D1). Its Metal2 is 0.29 high
    # (via1_2_2200_440 in the routed DEF: cut 0.19, enclosure 0.05) and its
    # Metal3 0.20, so no Metal2, Via1 or Via2 comes within 0.145 + M2.b 0.21 of a
    # rail's centre line, and no Metal3 within 0.10 + M3.b 0.21. Nets cross a
    # rail below Metal1 (uxel::jumper, GatPoly where the rail tie is broken).
    variable rail_keep {metal2 0.355 via1 0.355 via2 0.355 metal3 0.31}

    # ---- Pins ----------------------------------------------------------------

    # VDDH: Metal3 stripe 2.52 below the top rail, full width, 1.26 clear of the
    # VDD via stacks at y = 3.78 (R1)
    variable vddh_layer metal3
    variable vddh_y     5.04
    variable vddh_w     0.44

    # Signal pins are Metal1, each holding a Via1 cut on a crossing of the block's
    # tracks, whose pitches live in block/make_tracks.tcl only (uxel::pin_check
    # reads them there). 7.56 = 18 x 0.42 and the width is whole sites, so a
    # crossing stays one in N, FN, FS and S.

    # ---- Devices and taps ----------------------------------------------------

    variable lmin    {lv 0.13 hv 0.45 hvp 0.40}
    variable wmin    0.15
    variable devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

    # No tap pitch: every cell ties its own wells, so the block places uxel_tapdh
    # at both ends of each uxel_dh row only (block/tapcell.tcl).
}
