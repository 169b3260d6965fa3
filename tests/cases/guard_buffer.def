# ============================================================================
# guard_buffer.def: a kit buffer inserted on the 3.3 V lane
# ============================================================================
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN guard_buffer ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60480 15120 ) ;

ROW ROW_0 uxel_dh  0 0     N  DO 126 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 7560  N  DO 126 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 11340 FS DO 126 BY 1 STEP 480 0 ;

COMPONENTS 8 ;
- u_tap     uxel_tapdh      + PLACED ( 0 0 ) N ;
- u_iso     uxel_isoand_x1  + PLACED ( 960 0 ) N ;
- u_up      uxel_lsup_x1    + PLACED ( 3360 0 ) N ;
- u_dn      uxel_lsdn_x1    + PLACED ( 12000 0 ) N ;
- u_fill    uxel_filldh     + PLACED ( 16320 0 ) N ;
- u_launch  sg13g2_dfrbpq_1 + PLACED ( 0 7560 ) N ;
- u_capture sg13g2_dfrbpq_1 + PLACED ( 14400 7560 ) N ;
- rebuffer1 sg13g2_buf_1     + PLACED ( 28800 7560 ) N ;
END COMPONENTS

PINS 5 ;
- clk   + NET clk   + DIRECTION INPUT  + USE SIGNAL ;
- rst_n + NET rst_n + DIRECTION INPUT  + USE SIGNAL ;
- d     + NET d     + DIRECTION INPUT  + USE SIGNAL ;
- iso   + NET iso   + DIRECTION INPUT  + USE SIGNAL ;
- q     + NET q     + DIRECTION OUTPUT + USE SIGNAL ;
END PINS

SPECIALNETS 3 ;
- VDD  ( * VDD )  + USE POWER ;
- VDDH ( * VDDH ) + USE POWER ;
- VSS  ( * VSS )  + USE GROUND ;
END SPECIALNETS

NETS 10 ;
- clk      ( PIN clk ) ( u_launch CLK ) ( u_capture CLK ) + USE SIGNAL ;
- rst_n    ( PIN rst_n ) ( u_launch RESET_B ) ( u_capture RESET_B ) + USE SIGNAL ;
- d        ( PIN d ) ( u_launch D ) + USE SIGNAL ;
- iso      ( PIN iso ) ( u_iso ISO ) + USE SIGNAL ;
- launch_q ( u_launch Q ) ( u_iso A ) + USE SIGNAL ;
- iso_y    ( u_iso Y ) ( u_up IN ) + USE SIGNAL ;
- hv       ( u_up OUT ) ( rebuffer1 A ) + USE SIGNAL ;
- hv_buf   ( rebuffer1 X ) ( u_dn IN ) + USE SIGNAL ;
- dn_out   ( u_dn OUT ) ( u_capture D ) + USE SIGNAL ;
- q        ( u_capture Q ) ( PIN q ) + USE SIGNAL ;
END NETS

END DESIGN
