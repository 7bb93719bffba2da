# ixw_clkdrv_x4.lef, written by ixw-cells; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ixw_clkdrv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixw_clkdrv_x4 0 0 ;
  SIZE 5.76 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ixw_hvsite ;
  PIN A
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.1 1.09 1.71 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 0.55 2.5 4.69 ;
        RECT 4.22 0.55 4.42 4.69 ;
        RECT 2.3 1.91 4.42 2.17 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.24 5.76 5.68 ;
        RECT 1.34 2.73 1.54 5.46 ;
        RECT 3.26 2.73 3.46 5.46 ;
        RECT 5.18 2.73 5.38 5.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.34 0 1.54 1.11 ;
        RECT 3.26 0 3.46 1.11 ;
        RECT 5.18 0 5.38 1.11 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
          RECT 0.38 0.55 0.58 4.69 ;
          RECT 0.38 1.91 2.05 2.17 ;
  END
END ixw_clkdrv_x4

END LIBRARY
