// uxel_tapdh: substrate and NWell ties, double height; no logic.
`timescale 1ns / 1ps
`celldefine
module uxel_tapdh ();
endmodule
`endcelldefine
