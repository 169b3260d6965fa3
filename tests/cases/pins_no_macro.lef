# ============================================================================
# pins_no_macro.lef: a LEF without any cell
# ============================================================================
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
END LIBRARY
