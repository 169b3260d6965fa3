# ============================================================================
# pins_three_numbers.lef: a RECT with three numbers
# ============================================================================
VERSION 5.7 ;
MACRO three_numbers
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.575 ;
    END
  END A
END three_numbers
END LIBRARY
