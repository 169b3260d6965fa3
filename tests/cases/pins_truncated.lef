# ============================================================================
# pins_truncated.lef: a file that ends inside a cell
# ============================================================================
VERSION 5.7 ;
MACRO truncated
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.575 1.775 ;
    END
  END A
