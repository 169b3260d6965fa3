# ============================================================================
# pins_no_size.lef: a cell without SIZE
# ============================================================================
VERSION 5.7 ;
MACRO no_size
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.575 1.775 ;
    END
  END A
END no_size
END LIBRARY
