// uxel_filldh: fill, double height; no logic.
`timescale 1ns / 1ps
`celldefine
module uxel_filldh ();
endmodule
`endcelldefine
