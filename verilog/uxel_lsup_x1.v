// uxel_lsup_x1: 1.2 V to 3.3 V up-shifter, OUT = IN (IN on VDD, OUT on VDDH).
// Functional model; specify delays come with characterisation (from the Liberty).
`timescale 1ns / 1ps
`celldefine
module uxel_lsup_x1 (IN, OUT);
    input IN;
    output OUT;
    buf (OUT, IN);
endmodule
`endcelldefine
