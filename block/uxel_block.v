// ===========================================================================
// uxel_block.v: routed test block of the uxel row cells
// ===========================================================================

module uxel_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       iso,
    input  wire [7:0] din,
    output wire [7:0] dout
);

    // ---- Isolation enable -------------------------------------------------
    wire iso_q;

    sg13g2_dfrbpq_1 iso_flop (.CLK(clk), .RESET_B(rst_n), .D(iso), .Q(iso_q));

    // ---- Lane 0 -----------------------------------------------------------
    // lane*_high swings to VDDH (3.3 V), every other net to VDD.
    wire lane0_q, lane0_a, lane0_high, lane0_low;

    sg13g2_dfrbpq_1 lane0_launch  (.CLK(clk), .RESET_B(rst_n), .D(din[0]), .Q(lane0_q));
    uxel_isoand_x1  lane0_iso     (.A(lane0_q), .ISO(iso_q), .Y(lane0_a));
    uxel_lsup_x1    lane0_up      (.IN(lane0_a), .OUT(lane0_high));
    uxel_lsdn_x1    lane0_down    (.IN(lane0_high), .OUT(lane0_low));
    sg13g2_dfrbpq_1 lane0_capture (.CLK(clk), .RESET_B(rst_n), .D(lane0_low), .Q(dout[0]));

    // ---- Lane 1 -----------------------------------------------------------
    wire lane1_q, lane1_a, lane1_high, lane1_low;

    sg13g2_dfrbpq_1 lane1_launch  (.CLK(clk), .RESET_B(rst_n), .D(din[1]), .Q(lane1_q));
    uxel_isoand_x1  lane1_iso     (.A(lane1_q), .ISO(iso_q), .Y(lane1_a));
    uxel_lsup_x1    lane1_up      (.IN(lane1_a), .OUT(lane1_high));
    uxel_lsdn_x1    lane1_down    (.IN(lane1_high), .OUT(lane1_low));
    sg13g2_dfrbpq_1 lane1_capture (.CLK(clk), .RESET_B(rst_n), .D(lane1_low), .Q(dout[1]));

    // ---- Lane 2 -----------------------------------------------------------
    wire lane2_q, lane2_a, lane2_high, lane2_low;

    sg13g2_dfrbpq_1 lane2_launch  (.CLK(clk), .RESET_B(rst_n), .D(din[2]), .Q(lane2_q));
    uxel_isoand_x1  lane2_iso     (.A(lane2_q), .ISO(iso_q), .Y(lane2_a));
    uxel_lsup_x1    lane2_up      (.IN(lane2_a), .OUT(lane2_high));
    uxel_lsdn_x1    lane2_down    (.IN(lane2_high), .OUT(lane2_low));
    sg13g2_dfrbpq_1 lane2_capture (.CLK(clk), .RESET_B(rst_n), .D(lane2_low), .Q(dout[2]));

    // ---- Lane 3 -----------------------------------------------------------
    wire lane3_q, lane3_a, lane3_high, lane3_low;

    sg13g2_dfrbpq_1 lane3_launch  (.CLK(clk), .RESET_B(rst_n), .D(din[3]), .Q(lane3_q));
    uxel_isoand_x1  lane3_iso     (.A(lane3_q), .ISO(iso_q), .Y(lane3_a));
    uxel_lsup_x1    lane3_up      (.IN(lane3_a), .OUT(lane3_high));
    uxel_lsdn_x1    lane3_down    (.IN(lane3_high), .OUT(lane3_low));
    sg13g2_dfrbpq_1 lane3_capture (.CLK(clk), .RESET_B(rst_n), .D(lane3_low), .Q(dout[3]));

    // ---- Lane 4 -----------------------------------------------------------
    wire lane4_q, lane4_a, lane4_high, lane4_low;

    sg13g2_dfrbpq_1 lane4_launch  (.CLK(clk), .RESET_B(rst_n), .D(din[4]), .Q(lane4_q));
    uxel_isoand_x1  lane4_iso     (.A(lane4_q), .ISO(iso_q), .Y(lane4_a));
    uxel_lsup_x1    lane4_up      (.IN(lane4_a), .OUT(lane4_high));
    uxel_lsdn_x1    lane4_down    (.IN(lane4_high), .OUT(lane4_low));
    sg13g2_dfrbpq_1 lane4_capture (.CLK(clk), .RESET_B(rst_n), .D(lane4_low), .Q(dout[4]));

    // ---- Lane 5 -----------------------------------------------------------
    wire lane5_q, lane5_a, lane5_high, lane5_low;

    sg13g2_dfrbpq_1 lane5_launch  (.CLK(clk), .RESET_B(rst_n), .D(din[5]), .Q(lane5_q));
    uxel_isoand_x1  lane5_iso     (.A(lane5_q), .ISO(iso_q), .Y(lane5_a));
    uxel_lsup_x1    lane5_up      (.IN(lane5_a), .OUT(lane5_high));
    uxel_lsdn_x1    lane5_down    (.IN(lane5_high), .OUT(lane5_low));
    sg13g2_dfrbpq_1 lane5_capture (.CLK(clk), .RESET_B(rst_n), .D(lane5_low), .Q(dout[5]));

    // ---- Lane 6 -----------------------------------------------------------
    wire lane6_q, lane6_a, lane6_high, lane6_low;

    sg13g2_dfrbpq_1 lane6_launch  (.CLK(clk), .RESET_B(rst_n), .D(din[6]), .Q(lane6_q));
    uxel_isoand_x1  lane6_iso     (.A(lane6_q), .ISO(iso_q), .Y(lane6_a));
    uxel_lsup_x1    lane6_up      (.IN(lane6_a), .OUT(lane6_high));
    uxel_lsdn_x1    lane6_down    (.IN(lane6_high), .OUT(lane6_low));
    sg13g2_dfrbpq_1 lane6_capture (.CLK(clk), .RESET_B(rst_n), .D(lane6_low), .Q(dout[6]));

    // ---- Lane 7 -----------------------------------------------------------
    wire lane7_q, lane7_a, lane7_high, lane7_low;

    sg13g2_dfrbpq_1 lane7_launch  (.CLK(clk), .RESET_B(rst_n), .D(din[7]), .Q(lane7_q));
    uxel_isoand_x1  lane7_iso     (.A(lane7_q), .ISO(iso_q), .Y(lane7_a));
    uxel_lsup_x1    lane7_up      (.IN(lane7_a), .OUT(lane7_high));
    uxel_lsdn_x1    lane7_down    (.IN(lane7_high), .OUT(lane7_low));
    sg13g2_dfrbpq_1 lane7_capture (.CLK(clk), .RESET_B(rst_n), .D(lane7_low), .Q(dout[7]));

endmodule
