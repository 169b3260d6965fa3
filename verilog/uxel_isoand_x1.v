// uxel_isoand_x1: isolation AND, Y = A & !ISO (ISO = 1 clamps Y to 0), on VDD.
// Functional model; specify delays come with characterisation (from the Liberty).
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
