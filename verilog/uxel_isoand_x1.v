// ============================================================================
// uxel_isoand_x1.v: model of the isolation AND
// ============================================================================
`timescale 1ns / 1ps
`celldefine
module uxel_isoand_x1 (A, ISO, Y);
    input A;
    input ISO;
    output Y;
    wire ison;
    not (ison, ISO);
    and (Y, A, ison);
endmodule
`endcelldefine
