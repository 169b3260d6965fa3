// ============================================================================
// block_noshifter.v: a block with no shifter and no 3.3 V net
// ============================================================================

module uxel_block (input wire a, input wire iso, output wire y);
    uxel_isoand_x1 lane_iso (.A(a), .ISO(iso), .Y(y));
endmodule
