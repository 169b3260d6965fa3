# ============================================================================
# pins_bad_number.lef: a RECT with a garbled number
# ============================================================================
VERSION 5.7 ;
MACRO bad_number
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.5,85 0.575 1.775 ;
    END
  END A
END bad_number
END LIBRARY
