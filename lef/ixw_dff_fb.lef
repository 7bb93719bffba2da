# ixw_dff_fb.lef, written by ixw-cells; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ixw_dff_fb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixw_dff_fb 0 0 ;
  SIZE 31.68 BY 5.46 ;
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
        RECT 16.19 1.35 16.45 1.71 ;
        RECT 16.2 0.455 16.44 1.56 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 31.08 0.44 31.32 4.705 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.24 31.68 5.68 ;
        RECT 0.36 2.6 0.6 5.46 ;
        RECT 5.16 2.6 5.4 5.46 ;
        RECT 9 2.6 9.24 5.46 ;
        RECT 13.8 2.6 14.04 5.46 ;
        RECT 16.68 2.6 16.92 5.46 ;
        RECT 21.48 2.6 21.72 5.46 ;
        RECT 26.28 2.6 26.52 5.46 ;
        RECT 30.12 2.6 30.36 5.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 31.68 0.22 ;
        RECT 0.36 0 0.6 1.32 ;
        RECT 5.16 0 5.4 1.32 ;
        RECT 9 0 9.24 1.32 ;
        RECT 13.8 0 14.04 1.32 ;
        RECT 16.68 0 16.92 1.32 ;
        RECT 21.48 0 21.72 1.32 ;
        RECT 26.28 0 26.52 1.32 ;
        RECT 30.12 0 30.36 1.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
          RECT 15.72 0.44 15.96 4.705 ;
          RECT 2.75 1.35 3.01 1.71 ;
          RECT 6.59 1.35 6.85 1.71 ;
          RECT 7.55 1.35 7.81 1.71 ;
          RECT 11.39 1.35 11.65 1.71 ;
          RECT 17.15 1.35 17.41 1.71 ;
          RECT 19.07 1.89 19.33 2.25 ;
          RECT 22.91 1.89 23.17 2.25 ;
          RECT 24.83 1.89 25.09 2.25 ;
          RECT 28.67 1.89 28.93 2.25 ;
          RECT 2.76 0.875 3 1.56 ;
          RECT 6.6 0.875 6.84 1.56 ;
          RECT 7.56 0.875 7.8 1.56 ;
          RECT 11.4 0.875 11.64 1.56 ;
          RECT 17.16 1.415 17.4 3.025 ;
          RECT 19.08 1.895 19.32 3.025 ;
          RECT 22.92 1.895 23.16 2.185 ;
          RECT 24.84 1.895 25.08 2.185 ;
          RECT 28.68 1.895 28.92 2.185 ;
          RECT 17.64 0.44 17.88 4.705 ;
          RECT 2.75 1.89 3.01 2.25 ;
          RECT 6.59 1.89 6.85 2.25 ;
          RECT 7.55 1.89 7.81 2.25 ;
          RECT 11.39 1.89 11.65 2.25 ;
          RECT 19.07 1.35 19.33 1.71 ;
          RECT 22.91 1.35 23.17 1.71 ;
          RECT 24.83 1.35 25.09 1.71 ;
          RECT 28.67 1.35 28.93 1.71 ;
          RECT 2.76 1.895 3 2.185 ;
          RECT 6.6 1.895 6.84 2.185 ;
          RECT 7.56 1.895 7.8 2.185 ;
          RECT 11.4 1.895 11.64 2.185 ;
          RECT 19.08 0.875 19.32 1.56 ;
          RECT 22.92 0.875 23.16 1.56 ;
          RECT 24.84 0.875 25.08 1.56 ;
          RECT 28.68 0.875 28.92 1.56 ;
          RECT 1.32 0.44 1.56 4.705 ;
          RECT 7.08 0.44 7.32 4.705 ;
          RECT 9.96 0.44 10.2 4.705 ;
          RECT 5.63 1.89 5.89 2.25 ;
          RECT 8.51 1.35 8.77 1.71 ;
          RECT 5.64 2.04 5.88 3.445 ;
          RECT 8.52 0.875 8.76 1.56 ;
          RECT 3.24 0.44 3.48 4.705 ;
          RECT 6.12 0.44 6.36 4.705 ;
          RECT 13.31 1.35 13.57 1.71 ;
          RECT 13.32 1.415 13.56 1.705 ;
          RECT 2.28 2.315 2.52 4.705 ;
          RECT 9.47 1.89 9.73 2.25 ;
          RECT 9.48 2.04 9.72 2.605 ;
          RECT 2.28 0.44 2.52 1.32 ;
          RECT 4.67 1.35 4.93 1.71 ;
          RECT 4.68 0.455 4.92 1.56 ;
          RECT 4.2 0.44 4.44 4.705 ;
          RECT 5.63 1.35 5.89 1.71 ;
          RECT 8.51 1.89 8.77 2.25 ;
          RECT 5.64 0.875 5.88 1.56 ;
          RECT 8.52 2.04 8.76 3.865 ;
          RECT 8.04 0.44 8.28 4.705 ;
          RECT 10.92 0.44 11.16 4.705 ;
          RECT 14.27 1.35 14.53 1.71 ;
          RECT 14.28 1.56 14.52 2.605 ;
          RECT 11.88 2.315 12.12 4.705 ;
          RECT 4.67 1.89 4.93 2.25 ;
          RECT 4.68 2.04 4.92 3.025 ;
          RECT 11.88 0.44 12.12 1.32 ;
          RECT 9.47 1.35 9.73 1.71 ;
          RECT 9.48 0.455 9.72 1.56 ;
          RECT 27.24 0.44 27.48 4.705 ;
          RECT 21.95 1.89 22.21 2.25 ;
          RECT 25.79 1.35 26.05 1.71 ;
          RECT 30.59 1.35 30.85 1.71 ;
          RECT 21.96 2.04 22.2 3.445 ;
          RECT 25.8 0.875 26.04 1.56 ;
          RECT 30.6 1.415 30.84 1.705 ;
          RECT 19.56 0.44 19.8 4.705 ;
          RECT 22.44 0.44 22.68 4.705 ;
          RECT 18.6 2.315 18.84 4.705 ;
          RECT 26.75 1.89 27.01 2.25 ;
          RECT 26.76 2.04 27 2.605 ;
          RECT 18.6 0.44 18.84 1.32 ;
          RECT 20.99 1.35 21.25 1.71 ;
          RECT 21 0.455 21.24 1.56 ;
          RECT 20.52 0.44 20.76 4.705 ;
          RECT 21.95 1.35 22.21 1.71 ;
          RECT 25.79 1.89 26.05 2.25 ;
          RECT 21.96 0.875 22.2 1.56 ;
          RECT 25.8 2.04 26.04 3.865 ;
          RECT 25.32 0.44 25.56 4.705 ;
          RECT 28.2 0.44 28.44 4.705 ;
          RECT 29.16 2.315 29.4 4.705 ;
          RECT 20.99 1.89 21.25 2.25 ;
          RECT 21 2.04 21.24 3.025 ;
          RECT 29.16 0.44 29.4 1.32 ;
          RECT 26.75 1.35 27.01 1.71 ;
          RECT 26.76 0.455 27 1.56 ;
          RECT 12.84 0.44 13.08 4.705 ;
          RECT 23.4 0.44 23.64 4.705 ;
          RECT 14.76 0.44 15 4.705 ;
          RECT 24.36 0.44 24.6 4.705 ;
    LAYER Metal2 ;
          RECT 2.52 0.92 3.24 1.12 ;
          RECT 6.36 0.92 7.08 1.12 ;
          RECT 7.32 0.92 8.04 1.12 ;
          RECT 11.16 0.92 11.88 1.12 ;
          RECT 15.48 0.92 16.2 1.12 ;
          RECT 15.48 1.46 16.2 1.66 ;
          RECT 16.92 1.46 17.64 1.66 ;
          RECT 16.92 2.78 17.64 2.98 ;
          RECT 18.84 2.78 19.56 2.98 ;
          RECT 18.84 1.94 19.56 2.14 ;
          RECT 22.68 1.94 23.4 2.14 ;
          RECT 24.6 1.94 25.32 2.14 ;
          RECT 28.44 1.94 29.16 2.14 ;
          RECT 17.4 0.92 18.12 1.12 ;
          RECT 18.84 0.92 19.56 1.12 ;
          RECT 22.68 0.92 23.4 1.12 ;
          RECT 24.6 0.92 25.32 1.12 ;
          RECT 28.44 0.92 29.16 1.12 ;
          RECT 2.52 1.94 3.24 2.14 ;
          RECT 6.36 1.94 7.08 2.14 ;
          RECT 7.32 1.94 8.04 2.14 ;
          RECT 11.16 1.94 11.88 2.14 ;
          RECT 17.4 1.94 18.12 2.14 ;
          RECT 1.295 4.04 7.345 4.24 ;
          RECT 8.495 0.92 10.225 1.12 ;
          RECT 5.615 3.2 10.225 3.4 ;
          RECT 3.215 1.46 6.385 1.66 ;
          RECT 6.095 1.46 13.585 1.66 ;
          RECT 2.255 2.36 9.745 2.56 ;
          RECT 2.255 0.5 4.945 0.7 ;
          RECT 4.175 0.92 5.905 1.12 ;
          RECT 4.175 3.62 8.785 3.82 ;
          RECT 8.015 4.04 11.185 4.24 ;
          RECT 10.895 2.36 14.545 2.56 ;
          RECT 4.655 2.78 12.145 2.98 ;
          RECT 9.455 0.5 12.145 0.7 ;
          RECT 25.775 0.92 27.505 1.12 ;
          RECT 27.215 1.46 30.865 1.66 ;
          RECT 21.935 3.2 27.505 3.4 ;
          RECT 19.535 1.46 22.705 1.66 ;
          RECT 18.575 2.36 27.025 2.56 ;
          RECT 18.575 0.5 21.265 0.7 ;
          RECT 20.495 0.92 22.225 1.12 ;
          RECT 20.495 3.62 26.065 3.82 ;
          RECT 25.295 4.04 28.465 4.24 ;
          RECT 20.975 2.78 29.425 2.98 ;
          RECT 26.735 0.5 29.425 0.7 ;
          RECT 12.815 4.04 23.665 4.24 ;
          RECT 14.735 4.46 24.625 4.66 ;
    LAYER Metal3 ;
          RECT 2.735 0.92 6.865 1.12 ;
          RECT 6.575 0.92 7.825 1.12 ;
          RECT 7.535 0.92 11.665 1.12 ;
          RECT 11.375 0.92 15.985 1.12 ;
          RECT 15.695 1.46 17.425 1.66 ;
          RECT 17.135 2.78 19.345 2.98 ;
          RECT 19.055 1.94 23.185 2.14 ;
          RECT 22.895 1.94 25.105 2.14 ;
          RECT 24.815 1.94 28.945 2.14 ;
          RECT 17.615 0.92 19.345 1.12 ;
          RECT 19.055 0.92 23.185 1.12 ;
          RECT 22.895 0.92 25.105 1.12 ;
          RECT 24.815 0.92 28.945 1.12 ;
          RECT 2.735 1.94 6.865 2.14 ;
          RECT 6.575 1.94 7.825 2.14 ;
          RECT 7.535 1.94 11.665 2.14 ;
          RECT 11.375 1.94 17.905 2.14 ;
  END
END ixw_dff_fb

END LIBRARY
