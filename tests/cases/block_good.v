// ============================================================================
// block_good.v: one lane, its 3.3 V net inside the block
// ============================================================================

module uxel_block (input wire a, input wire iso, output wire y);
    wire a_iso, high;

    uxel_isoand_x1 lane_iso  (.A(a), .ISO(iso), .Y(a_iso));
    uxel_lsup_x1   lane_up   (.IN(a_iso), .OUT(high));
    uxel_lsdn_x1   lane_down (.IN(high), .OUT(y));
endmodule
