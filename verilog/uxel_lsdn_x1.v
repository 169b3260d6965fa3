// ============================================================================
// uxel_lsdn_x1.v: model of the 3.3 V to 1.2 V down-shifter
// ============================================================================
`timescale 1ns / 1ps
`celldefine
module uxel_lsdn_x1 (IN, OUT);
    input IN;
    output OUT;
    buf (OUT, IN);
endmodule
`endcelldefine
