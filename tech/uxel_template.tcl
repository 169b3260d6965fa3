# uxel row template: every number that the layouts share, in um, and nowhere else.
# Architecture section 2. Rule names are the kit's KLayout deck's
# ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc); kit cell figures were read
# from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds.

namespace eval uxel::t {
    # The only kit this template is for.
    variable kit ihp-sg13g2

    # Layout grid: the deck's grid, 5 nm.
    variable grid 0.005

    # Site uxel_dh: two kit CoreSite rows (0.48 x 3.78), SYMMETRY X Y (R1).
    variable site_name uxel_dh
    variable site_w 0.48
    variable site_h 7.56
    variable row_h 3.78

    # Rails: Metal1, 0.44 wide (the kit's), centred on y = 0 (VSS), 3.78 (VDD),
    # 7.56 (VSS), full cell width, so kit cells abut above and below.
    variable rail_w 0.44
    variable rail_y {VSS 0.0 VDD 3.78 VSS 7.56}

    # Rail ties: Activ 0.30 tall under each rail, as the kit's (Activ -0.15 to 0.15),
    # full width. Cont 0.16 on a 0.48 pitch, as the kit's (Cnt.a 0.16, Cnt.b 0.18).
    variable tie_h 0.30
    variable cont 0.16
    variable cont_pitch 0.48

    # VDD NWell band: the kit's NWell is y 1.75 to 4.17 in a row (GDS read);
    # mirrored about 3.78 it is 1.75 to 5.81. It reaches 0.24 past each side edge
    # that carries it (a K edge), as the kit's does.
    variable nw_band {1.75 5.81}
    variable nw_overhang 0.24

    # NWell rules used by the island and the keep-outs.
    variable nw_min 0.62        ;# NW.a width, NW.b same-net space
    variable nw_diffnet 1.80    ;# NW.b1: PWell between NWells of different nets
    variable nw_enc_p 0.31      ;# NW.c: NWell enclosure of P+Activ (thin)
    variable nw_enc_p_hv 0.62   ;# NW.c1: the same inside ThickGateOx
    variable nw_sp_n 0.31       ;# NW.d: NWell space to N+Activ (thin)
    variable nw_sp_n_hv 0.62    ;# NW.d1: the same inside ThickGateOx
    variable nw_enc_tie 0.24    ;# NW.e: NWell enclosure of an N+ tie (thin)
    variable nw_enc_tie_hv 0.62 ;# NW.e1: the same inside ThickGateOx
    variable nw_sp_ptie 0.24    ;# NW.f: NWell space to a P+ substrate tie

    # VDDH NWell island: >= 1.80 (NW.b1) from any VDD NWell, so >= 2.04 from an H
    # edge (1.80 + a neighbour's 0.24 overhang) at every height (R8), since a
    # neighbour's NWell corner at y = 1.75 is as close as its side.
    variable island_edge 2.04
    # y within 0.39 .. 7.17: NW.f (0.24) from the rail ties at 0.15 and 7.41.
    variable island_y {0.39 7.17}

    # pSD where it meets a side edge: the kit's bands (y -0.18..0.18, 1.76..3.60 and
    # mirrored, 0.07 past the edge); anywhere else >= 0.38 back from the edge
    # (pSD.b 0.31 + the neighbour's 0.07), else a notch between abutted cells.
    variable psd_back 0.38
    # Magic grows pSD by 0.18 around P+ device Activ and 0.30 around a PMOS gate
    # (ihp-sg13g2-cifout.tech, layer PSD), so device P+ Activ keeps this far
    # from a side edge to leave pSD 0.38 back.
    variable pact_edge 0.56
    # A PMOS gate grows pSD by 0.30 (lv) or 0.40 (hv) in Magic, so where a gate
    # reaches the end of its Activ (a turned device) the gate keeps 0.68 or 0.78.
    variable pgate_edge {lv 0.68 hv 0.78}

    # Shapes near a side edge keep half the same-layer space, so that any neighbour
    # that does the same (uxel cells in every flip) abuts cleanly: Metal1 M1.b 0.18,
    # Metal2 and Metal3 M2.b / M3.b 0.21, GatPoly Gat.b 0.18, Activ Act.b 0.21; a via
    # keeps its Metal2 pad's 0.105. Rails, the rail ties and the VDDH stripe are
    # drawn across the edge on purpose and are exempt.
    variable edge_keep {metal1 0.09 metal2 0.105 metal3 0.105 poly 0.09 via1 0.105
        via2 0.105 ndiff 0.105 pdiff 0.105 psd 0.105 nsd 0.105 hvnsd 0.105 hvpsd 0.105}

    # ThickGateOx: >= 0.43 from each side edge (two cells then hold TGO.e 0.86);
    # Magic grows it as hv Activ + 0.27 (TGO.a), gaps under 0.86 bridged (TGO.e),
    # and every lv Activ stays >= 0.27 (TGO.b) from it as grown (R5).
    variable tgo_grow 0.27
    variable tgo_bridge 0.86
    variable tgo_edge 0.43
    variable tgo_lv_space 0.27

    # N+ Activ near an edge without NWell (an H edge): NW.d to a neighbour's NWell
    # (0.24 overhang, corners at y 1.75 and 5.81): lv N+ >= 0.55 for y 1.43..6.13;
    # N+ in ThickGateOx >= 0.86 for y 1.13..6.43 (NW.d1 0.62 + 0.24). (R8)
    variable nplus_edge_lv {0.55 1.43 6.13}
    variable nplus_edge_hv {0.86 1.13 6.43}

    # VDDH pin: Metal3 stripe 0.44 wide centred on y = 5.04 (2.52 below the top
    # rail), full cell width; 1.26 clear of the VDD via stacks at y = 3.78 (R1).
    variable vddh_layer metal3
    variable vddh_y 5.04
    variable vddh_w 0.44

    # Signal pins: Metal1, each with Via1 access on the block's tracks
    # (MAKE_TRACKS: 0.48 in x, 0.42 in y on Metal1 to Metal5, R2).
    variable track_x 0.48
    variable track_y 0.42

    # Device rules the procedures enforce.
    variable lmin {lv 0.13 hv 0.45 hvp 0.40}
    variable wmin 0.15
    variable devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

    # Tap policy: every cell ties its own wells; uxel_tapdh at each end of a run
    # and at most every 36 um (LU.a, LU.b 20 um from any N+/P+ Activ to a tie).
    variable tap_pitch 36.0
}
