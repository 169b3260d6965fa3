# ============================================================================
# pins_off_grid.lef: a RECT off the 5 nm grid
# ============================================================================
VERSION 5.7 ;
MACRO off_grid
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3852 1.585 0.575 1.775 ;
    END
  END A
END off_grid
END LIBRARY
