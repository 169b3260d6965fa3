# ============================================================================
# pins_cells.lef: small cells for the pin check
# ============================================================================
# The Via1 cut on the crossing (0.48, 1.68) spans x 0.385 to 0.575, y 1.585 to 1.775.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO on_track
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.575 1.775 ;
    END
  END A
END on_track

MACRO short_x
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.570 1.775 ;
    END
  END A
END short_x

MACRO short_y
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.590 0.575 1.775 ;
    END
  END A
END short_y

MACRO abut_x
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.480 1.775 ;
        RECT 0.480 1.585 0.575 1.775 ;
    END
  END A
END abut_x

MACRO abut_y
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.680 0.575 1.775 ;
        RECT 0.385 1.585 0.575 1.680 ;
    END
  END A
END abut_y

MACRO gap_x
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.480 1.775 ;
        RECT 0.485 1.585 0.575 1.775 ;
    END
  END A
END gap_x

MACRO flip_x
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.20 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.575 1.775 ;
    END
  END A
END flip_x

MACRO flip_y
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.57 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.575 1.775 ;
    END
  END A
END flip_y

MACRO least_ab
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.565 1.775 ;
        RECT 0.865 1.585 1.050 1.775 ;
    END
  END A
END least_ab

MACRO least_ba
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.570 1.775 ;
        RECT 0.865 1.585 1.045 1.775 ;
    END
  END A
END least_ba

MACRO two_ports
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.480 1.775 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.480 1.585 0.575 1.775 ;
    END
  END A
END two_ports

MACRO least_ports_ab
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.565 1.775 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.865 1.585 1.050 1.775 ;
    END
  END A
END least_ports_ab

MACRO least_ports_ba
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.865 1.585 1.050 1.775 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.565 1.775 ;
    END
  END A
END least_ports_ba

MACRO supplies
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.575 1.775 ;
    END
  END A
END supplies

MACRO no_use
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.570 1.775 ;
    END
  END A
END no_use

MACRO clock
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.585 0.570 1.775 ;
    END
  END CLK
END clock

MACRO shifted
  CLASS CORE ;
  ORIGIN 0.1 -0.05 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.285 1.635 0.475 1.825 ;
    END
  END A
END shifted

MACRO metal2_only
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.385 1.585 0.575 1.775 ;
    END
  END A
END metal2_only

MACRO obstructed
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
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 1.440 3.780 ;
  END
END obstructed

END LIBRARY
