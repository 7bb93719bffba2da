# ixw_fill_1.lef, written by ixw-cells; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ixw_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ixw_fill_1 0 0 ;
  SIZE 0.48 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ixw_hvsite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.24 0.48 5.68 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END ixw_fill_1

END LIBRARY
