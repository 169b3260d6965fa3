// ============================================================================
// uxel_lsup_x1.v: model of the 1.2 V to 3.3 V up-shifter
// ============================================================================
`timescale 1ns / 1ps
`celldefine
module uxel_lsup_x1 (IN, OUT);
    input IN;
    output OUT;
    buf (OUT, IN);
endmodule
`endcelldefine
