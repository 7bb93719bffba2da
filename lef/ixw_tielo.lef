# ixw_tielo.lef, written by ixw-cells; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ixw_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN ixw_tielo 0 0 ;
  SIZE 1.92 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ixw_hvsite ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 0.58 1.57 1.18 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.24 1.92 5.68 ;
        RECT 0.38 4.27 0.58 5.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.38 0 0.58 1.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
          RECT 1.34 1.91 1.54 4.72 ;
          RECT 0.83 1.91 1.54 2.17 ;
  END
END ixw_tielo

END LIBRARY
