# ============================================================================
# guard_two_lanes_buffer_a.def: a kit buffer on lane a of two
# ============================================================================
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN guard_two_lanes_buffer_a ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60480 15120 ) ;

ROW ROW_0 uxel_dh 0 0    N  DO 126 BY 1 STEP 480 0 ;
ROW ROW_1 uxel_dh 0 7560 FS DO 126 BY 1 STEP 480 0 ;

COMPONENTS 5 ;
- u_up_a uxel_lsup_x1 + PLACED ( 0 0 ) N ;
- u_dn_a uxel_lsdn_x1 + PLACED ( 8640 0 ) N ;
- u_up_b uxel_lsup_x1 + PLACED ( 0 7560 ) FS ;
- u_dn_b uxel_lsdn_x1 + PLACED ( 8640 7560 ) FS ;
- rebuffer1 sg13g2_buf_1 + PLACED ( 19200 0 ) N ;
END COMPONENTS

PINS 4 ;
- in_a  + NET in_a  + DIRECTION INPUT  + USE SIGNAL ;
- out_a + NET out_a + DIRECTION OUTPUT + USE SIGNAL ;
- in_b  + NET in_b  + DIRECTION INPUT  + USE SIGNAL ;
- out_b + NET out_b + DIRECTION OUTPUT + USE SIGNAL ;
END PINS

NETS 7 ;
- in_a  ( PIN in_a ) ( u_up_a IN ) + USE SIGNAL ;
- hv_a  ( u_up_a OUT ) ( rebuffer1 A ) + USE SIGNAL ;
- hv_a_buf ( rebuffer1 X ) ( u_dn_a IN ) + USE SIGNAL ;
- out_a ( u_dn_a OUT ) ( PIN out_a ) + USE SIGNAL ;
- in_b  ( PIN in_b ) ( u_up_b IN ) + USE SIGNAL ;
- hv_b  ( u_up_b OUT ) ( u_dn_b IN ) + USE SIGNAL ;
- out_b ( u_dn_b OUT ) ( PIN out_b ) + USE SIGNAL ;
END NETS

END DESIGN
