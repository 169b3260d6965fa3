// ============================================================================
// uxel_tapdh.v: model of the double-height tap cell
// ============================================================================
`timescale 1ns / 1ps
`celldefine
module uxel_tapdh ();
endmodule
`endcelldefine
