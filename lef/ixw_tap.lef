# ixw_tap.lef, written by ixw-cells; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ixw_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ixw_tap 0 0 ;
  SIZE 1.92 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ixw_hvsite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.24 1.92 5.68 ;
        RECT 0.69 4.22 1.23 5.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.69 0 1.23 0.96 ;
    END
  END VSS
END ixw_tap

END LIBRARY
