// ============================================================================
// uxel_filldh.v: model of the double-height fill cell
// ============================================================================
`timescale 1ns / 1ps
`celldefine
module uxel_filldh ();
endmodule
`endcelldefine
