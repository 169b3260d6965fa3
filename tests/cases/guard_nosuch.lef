# ============================================================================
# guard_nosuch.lef: a uxel macro that is not in the registry
# ============================================================================
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO uxel_nosuch_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY X Y ;
  SITE uxel_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 3.000 0.720 3.500 ;
    END
  END A
END uxel_nosuch_x1

END LIBRARY
