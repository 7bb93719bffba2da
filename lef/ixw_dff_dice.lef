# ixw_dff_dice.lef, written by ixw-cells; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ixw_dff_dice
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixw_dff_dice 0 0 ;
  SIZE 27.84 BY 5.46 ;
  SYMMETRY X Y ;
  SITE ixw_hvsite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.35 1.09 1.71 ;
        RECT 0.84 0.455 1.08 1.56 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 12.35 1.35 12.61 1.71 ;
        RECT 13.31 1.35 13.57 1.71 ;
        RECT 12.36 0.455 12.6 2.605 ;
        RECT 13.32 0.455 13.56 2.605 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.24 0.44 27.48 4.705 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.24 27.84 5.68 ;
        RECT 0.36 2.6 0.6 5.46 ;
        RECT 3.24 2.6 3.48 5.46 ;
        RECT 7.08 2.6 7.32 5.46 ;
        RECT 9.96 2.6 10.2 5.46 ;
        RECT 11.88 2.6 12.12 5.46 ;
        RECT 13.8 2.6 14.04 5.46 ;
        RECT 15.72 2.6 15.96 5.46 ;
        RECT 18.6 2.6 18.84 5.46 ;
        RECT 22.44 2.6 22.68 5.46 ;
        RECT 26.28 2.6 26.52 5.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 27.84 0.22 ;
        RECT 0.36 0 0.6 1.32 ;
        RECT 3.24 0 3.48 1.32 ;
        RECT 7.08 0 7.32 1.32 ;
        RECT 9.96 0 10.2 1.32 ;
        RECT 11.88 0 12.12 1.32 ;
        RECT 13.8 0 14.04 1.32 ;
        RECT 15.72 0 15.96 1.32 ;
        RECT 18.6 0 18.84 1.32 ;
        RECT 22.44 0 22.68 1.32 ;
        RECT 26.28 0 26.52 1.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
          RECT 12.84 0.44 13.08 4.705 ;
          RECT 1.79 1.35 2.05 1.71 ;
          RECT 5.63 1.35 5.89 1.71 ;
          RECT 14.27 1.35 14.53 1.71 ;
          RECT 15.23 1.35 15.49 1.71 ;
          RECT 17.15 1.89 17.41 2.25 ;
          RECT 20.99 1.89 21.25 2.25 ;
          RECT 1.8 0.455 2.04 1.56 ;
          RECT 5.64 0.455 5.88 1.705 ;
          RECT 14.28 0.875 14.52 1.56 ;
          RECT 15.24 0.875 15.48 2.605 ;
          RECT 17.16 2.04 17.4 2.605 ;
          RECT 21 2.04 21.24 2.605 ;
          RECT 14.76 0.44 15 4.705 ;
          RECT 1.79 1.89 2.05 2.25 ;
          RECT 5.63 1.89 5.89 2.25 ;
          RECT 17.15 1.35 17.41 1.71 ;
          RECT 20.99 1.35 21.25 1.71 ;
          RECT 1.8 1.895 2.04 2.185 ;
          RECT 5.64 1.895 5.88 2.185 ;
          RECT 17.16 0.455 17.4 1.56 ;
          RECT 21 0.455 21.24 1.56 ;
          RECT 1.32 0.44 1.56 4.705 ;
          RECT 5.16 0.44 5.4 4.705 ;
          RECT 8.04 0.44 8.28 4.705 ;
          RECT 2.75 1.89 3.01 2.25 ;
          RECT 6.59 1.35 6.85 1.71 ;
          RECT 2.76 2.04 3 3.025 ;
          RECT 6.6 0.455 6.84 1.56 ;
          RECT 2.28 0.44 2.52 4.705 ;
          RECT 3.71 1.35 3.97 1.71 ;
          RECT 7.55 1.89 7.81 2.25 ;
          RECT 10.43 1.35 10.69 1.71 ;
          RECT 3.72 0.875 3.96 1.56 ;
          RECT 7.56 2.04 7.8 2.605 ;
          RECT 10.44 1.56 10.68 2.605 ;
          RECT 4.2 0.44 4.44 4.705 ;
          RECT 2.75 1.35 3.01 1.71 ;
          RECT 6.59 1.89 6.85 2.25 ;
          RECT 2.76 1.415 3 1.705 ;
          RECT 6.6 2.04 6.84 3.445 ;
          RECT 6.12 0.44 6.36 4.705 ;
          RECT 3.71 1.89 3.97 2.25 ;
          RECT 7.55 1.35 7.81 1.71 ;
          RECT 9.47 1.35 9.73 1.71 ;
          RECT 3.72 2.04 3.96 3.865 ;
          RECT 7.56 0.875 7.8 1.56 ;
          RECT 9.48 0.875 9.72 1.56 ;
          RECT 25.32 0.44 25.56 1.32 ;
          RECT 25.32 2.315 25.56 4.705 ;
          RECT 24.36 0.44 24.6 4.705 ;
          RECT 26.75 1.35 27.01 1.71 ;
          RECT 26.76 1.415 27 1.705 ;
          RECT 23.4 0.44 23.64 4.705 ;
          RECT 18.11 1.89 18.37 2.25 ;
          RECT 21.95 1.35 22.21 1.71 ;
          RECT 18.12 2.04 18.36 3.025 ;
          RECT 21.96 0.455 22.2 1.56 ;
          RECT 17.64 0.44 17.88 4.705 ;
          RECT 19.07 1.35 19.33 1.71 ;
          RECT 22.91 1.89 23.17 2.25 ;
          RECT 25.79 1.35 26.05 1.71 ;
          RECT 19.08 0.875 19.32 1.56 ;
          RECT 22.92 1.895 23.16 2.185 ;
          RECT 25.8 1.56 26.04 2.185 ;
          RECT 19.56 0.44 19.8 4.705 ;
          RECT 18.11 1.35 18.37 1.71 ;
          RECT 21.95 1.89 22.21 2.25 ;
          RECT 18.12 1.415 18.36 1.705 ;
          RECT 21.96 2.04 22.2 3.445 ;
          RECT 21.48 0.44 21.72 4.705 ;
          RECT 19.07 1.89 19.33 2.25 ;
          RECT 22.91 1.35 23.17 1.71 ;
          RECT 24.83 1.35 25.09 1.71 ;
          RECT 19.08 2.04 19.32 3.865 ;
          RECT 22.92 0.875 23.16 1.56 ;
          RECT 24.84 0.875 25.08 1.56 ;
          RECT 10.92 0.44 11.16 4.705 ;
          RECT 16.68 0.44 16.92 4.705 ;
          RECT 9 0.44 9.24 4.705 ;
          RECT 20.52 0.44 20.76 4.705 ;
    LAYER Metal2 ;
          RECT 12.335 2.36 13.585 2.56 ;
          RECT 1.775 0.5 5.905 0.7 ;
          RECT 5.615 1.46 13.105 1.66 ;
          RECT 12.815 0.92 14.545 1.12 ;
          RECT 14.255 0.92 15.505 1.12 ;
          RECT 15.215 2.36 17.425 2.56 ;
          RECT 17.135 2.36 21.265 2.56 ;
          RECT 14.735 0.5 17.425 0.7 ;
          RECT 17.135 0.5 21.265 0.7 ;
          RECT 1.775 1.94 5.905 2.14 ;
          RECT 5.615 1.94 15.025 2.14 ;
          RECT 1.295 4.04 5.425 4.24 ;
          RECT 6.575 0.5 8.305 0.7 ;
          RECT 2.735 2.78 8.305 2.98 ;
          RECT 2.255 0.92 3.985 1.12 ;
          RECT 2.255 2.36 7.825 2.56 ;
          RECT 7.535 2.36 10.705 2.56 ;
          RECT 2.735 1.46 4.465 1.66 ;
          RECT 4.175 3.2 6.865 3.4 ;
          RECT 6.095 0.92 7.825 1.12 ;
          RECT 7.535 0.92 9.745 1.12 ;
          RECT 3.695 3.62 6.385 3.82 ;
          RECT 24.335 1.46 27.025 1.66 ;
          RECT 21.935 0.5 23.665 0.7 ;
          RECT 18.095 2.78 23.665 2.98 ;
          RECT 17.615 0.92 19.345 1.12 ;
          RECT 17.615 1.94 23.185 2.14 ;
          RECT 22.895 1.94 26.065 2.14 ;
          RECT 18.095 1.46 19.825 1.66 ;
          RECT 19.535 3.2 22.225 3.4 ;
          RECT 21.455 0.92 23.185 1.12 ;
          RECT 22.895 0.92 25.105 1.12 ;
          RECT 19.055 3.62 21.745 3.82 ;
          RECT 10.895 2.78 16.945 2.98 ;
          RECT 8.975 4.04 20.785 4.24 ;
  END
END ixw_dff_dice

END LIBRARY
