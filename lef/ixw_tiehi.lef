# ixw_tiehi.lef, written by ixw-cells; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ixw_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN ixw_tiehi 0 0 ;
  SIZE 1.92 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ixw_hvsite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 3.87 1.57 4.81 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.24 1.92 5.68 ;
        RECT 0.38 3.87 0.58 5.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.38 0 0.58 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
          RECT 1.34 0.5 1.54 1.69 ;
          RECT 0.83 1.43 1.54 1.69 ;
  END
END ixw_tiehi

END LIBRARY
