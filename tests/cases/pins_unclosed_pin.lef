# ============================================================================
# pins_unclosed_pin.lef: a PIN without its END
# ============================================================================
VERSION 5.7 ;
MACRO unclosed_pin
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.575 1.775 ;
    END
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.865 1.585 1.055 1.775 ;
    END
  END Y
END unclosed_pin
END LIBRARY
