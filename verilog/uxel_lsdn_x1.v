// uxel_lsdn_x1: 3.3 V to 1.2 V down-shifter, OUT = IN (IN up to VDDH, OUT on VDD).
// Functional model; specify delays come with characterisation (from the Liberty).
`timescale 1ns / 1ps
`celldefine
module uxel_lsdn_x1 (IN, OUT);
    input IN;
    output OUT;
    buf (OUT, IN);
endmodule
`endcelldefine
