// ============================================================================
// block_port.v: a 3.3 V net that reaches a block port
// ============================================================================

module uxel_block (input wire a, output wire high, output wire y);
    uxel_lsup_x1 lane_up   (.IN(a), .OUT(high));
    uxel_lsdn_x1 lane_down (.IN(high), .OUT(y));
endmodule
