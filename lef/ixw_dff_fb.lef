# ixw_dff_fb.lef, written by ixw-cells; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ixw_dff_fb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixw_dff_fb 0 0 ;
  SIZE 34.56 BY 5.46 ;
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
        RECT 17.15 1.35 17.41 1.71 ;
        RECT 16.2 0.455 16.44 2.185 ;
        RECT 17.16 0.455 17.4 2.185 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 33.96 0.44 34.2 4.705 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.24 34.56 5.68 ;
        RECT 0.36 2.6 0.6 5.46 ;
        RECT 5.16 2.6 5.4 5.46 ;
        RECT 9 2.6 9.24 5.46 ;
        RECT 13.8 2.6 14.04 5.46 ;
        RECT 15.72 2.6 15.96 5.46 ;
        RECT 17.64 2.6 17.88 5.46 ;
        RECT 19.56 2.6 19.8 5.46 ;
        RECT 23.4 2.6 23.64 5.46 ;
        RECT 28.2 2.6 28.44 5.46 ;
        RECT 33 2.6 33.24 5.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 34.56 0.22 ;
        RECT 0.36 0 0.6 1.32 ;
        RECT 5.16 0 5.4 1.32 ;
        RECT 9 0 9.24 1.32 ;
        RECT 13.8 0 14.04 1.32 ;
        RECT 15.72 0 15.96 1.32 ;
        RECT 17.64 0 17.88 1.32 ;
        RECT 19.56 0 19.8 1.32 ;
        RECT 23.4 0 23.64 1.32 ;
        RECT 28.2 0 28.44 1.32 ;
        RECT 33 0 33.24 1.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
          RECT 16.68 0.44 16.92 4.705 ;
          RECT 2.75 1.35 3.01 1.71 ;
          RECT 6.59 1.35 6.85 1.71 ;
          RECT 7.55 1.35 7.81 1.71 ;
          RECT 11.39 1.35 11.65 1.71 ;
          RECT 18.11 1.35 18.37 1.71 ;
          RECT 19.07 1.35 19.33 1.71 ;
          RECT 20.99 1.89 21.25 2.25 ;
          RECT 24.83 1.89 25.09 2.25 ;
          RECT 26.75 1.89 27.01 2.25 ;
          RECT 30.59 1.89 30.85 2.25 ;
          RECT 2.76 0.875 3 1.56 ;
          RECT 6.6 0.875 6.84 1.56 ;
          RECT 7.56 0.875 7.8 1.56 ;
          RECT 11.4 0.875 11.64 1.56 ;
          RECT 18.12 1.415 18.36 1.705 ;
          RECT 19.08 1.415 19.32 3.025 ;
          RECT 21 1.895 21.24 3.025 ;
          RECT 24.84 1.895 25.08 2.185 ;
          RECT 26.76 1.895 27 2.185 ;
          RECT 30.6 1.895 30.84 2.185 ;
          RECT 18.6 0.44 18.84 4.705 ;
          RECT 2.75 1.89 3.01 2.25 ;
          RECT 6.59 1.89 6.85 2.25 ;
          RECT 7.55 1.89 7.81 2.25 ;
          RECT 11.39 1.89 11.65 2.25 ;
          RECT 20.99 1.35 21.25 1.71 ;
          RECT 24.83 1.35 25.09 1.71 ;
          RECT 26.75 1.35 27.01 1.71 ;
          RECT 30.59 1.35 30.85 1.71 ;
          RECT 2.76 1.895 3 2.185 ;
          RECT 6.6 1.895 6.84 2.185 ;
          RECT 7.56 1.895 7.8 2.185 ;
          RECT 11.4 1.895 11.64 2.185 ;
          RECT 21 0.875 21.24 1.56 ;
          RECT 24.84 0.875 25.08 1.56 ;
          RECT 26.76 0.875 27 1.56 ;
          RECT 30.6 0.875 30.84 1.56 ;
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
          RECT 32.04 0.44 32.28 4.705 ;
          RECT 33.47 1.35 33.73 1.71 ;
          RECT 33.48 0.875 33.72 1.56 ;
          RECT 29.16 0.44 29.4 4.705 ;
          RECT 23.87 1.89 24.13 2.25 ;
          RECT 27.71 1.35 27.97 1.71 ;
          RECT 23.88 2.04 24.12 3.445 ;
          RECT 27.72 0.875 27.96 1.56 ;
          RECT 21.48 0.44 21.72 4.705 ;
          RECT 24.36 0.44 24.6 4.705 ;
          RECT 20.52 2.315 20.76 4.705 ;
          RECT 28.67 1.89 28.93 2.25 ;
          RECT 28.68 2.04 28.92 2.605 ;
          RECT 20.52 0.44 20.76 1.32 ;
          RECT 22.91 1.35 23.17 1.71 ;
          RECT 22.92 0.455 23.16 1.56 ;
          RECT 22.44 0.44 22.68 4.705 ;
          RECT 23.87 1.35 24.13 1.71 ;
          RECT 27.71 1.89 27.97 2.25 ;
          RECT 23.88 0.875 24.12 1.56 ;
          RECT 27.72 2.04 27.96 3.865 ;
          RECT 27.24 0.44 27.48 4.705 ;
          RECT 30.12 0.44 30.36 4.705 ;
          RECT 32.51 1.35 32.77 1.71 ;
          RECT 32.52 1.415 32.76 1.705 ;
          RECT 31.08 2.315 31.32 4.705 ;
          RECT 22.91 1.89 23.17 2.25 ;
          RECT 22.92 2.04 23.16 3.025 ;
          RECT 31.08 0.44 31.32 1.32 ;
          RECT 28.67 1.35 28.93 1.71 ;
          RECT 28.68 0.455 28.92 1.56 ;
          RECT 12.84 0.44 13.08 4.705 ;
          RECT 25.32 0.44 25.56 4.705 ;
          RECT 14.76 0.44 15 4.705 ;
          RECT 26.28 0.44 26.52 4.705 ;
    LAYER Metal2 ;
          RECT 16.175 1.94 17.425 2.14 ;
          RECT 2.52 0.92 3.24 1.12 ;
          RECT 6.36 0.92 7.08 1.12 ;
          RECT 7.32 0.92 8.04 1.12 ;
          RECT 11.16 0.92 11.88 1.12 ;
          RECT 16.44 0.92 17.16 1.12 ;
          RECT 16.44 1.46 17.16 1.66 ;
          RECT 17.88 1.46 18.6 1.66 ;
          RECT 18.84 1.46 19.56 1.66 ;
          RECT 18.84 2.78 19.56 2.98 ;
          RECT 20.76 2.78 21.48 2.98 ;
          RECT 20.76 1.94 21.48 2.14 ;
          RECT 24.6 1.94 25.32 2.14 ;
          RECT 26.52 1.94 27.24 2.14 ;
          RECT 30.36 1.94 31.08 2.14 ;
          RECT 18.36 0.92 19.08 1.12 ;
          RECT 20.76 0.92 21.48 1.12 ;
          RECT 24.6 0.92 25.32 1.12 ;
          RECT 26.52 0.92 27.24 1.12 ;
          RECT 30.36 0.92 31.08 1.12 ;
          RECT 2.52 1.94 3.24 2.14 ;
          RECT 6.36 1.94 7.08 2.14 ;
          RECT 7.32 1.94 8.04 2.14 ;
          RECT 11.16 1.94 11.88 2.14 ;
          RECT 18.36 1.94 19.08 2.14 ;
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
          RECT 32.015 0.92 33.745 1.12 ;
          RECT 27.695 0.92 29.425 1.12 ;
          RECT 23.855 3.2 29.425 3.4 ;
          RECT 21.455 1.46 24.625 1.66 ;
          RECT 20.495 2.36 28.945 2.56 ;
          RECT 20.495 0.5 23.185 0.7 ;
          RECT 22.415 0.92 24.145 1.12 ;
          RECT 22.415 3.62 27.985 3.82 ;
          RECT 27.215 1.46 30.385 1.66 ;
          RECT 30.095 1.46 32.785 1.66 ;
          RECT 22.895 2.78 31.345 2.98 ;
          RECT 28.655 0.5 31.345 0.7 ;
          RECT 12.815 4.04 25.585 4.24 ;
          RECT 14.735 4.46 26.545 4.66 ;
    LAYER Metal3 ;
          RECT 2.735 0.92 6.865 1.12 ;
          RECT 6.575 0.92 7.825 1.12 ;
          RECT 7.535 0.92 11.665 1.12 ;
          RECT 11.375 0.92 16.945 1.12 ;
          RECT 16.655 1.46 18.385 1.66 ;
          RECT 18.095 1.46 19.345 1.66 ;
          RECT 19.055 2.78 21.265 2.98 ;
          RECT 20.975 1.94 25.105 2.14 ;
          RECT 24.815 1.94 27.025 2.14 ;
          RECT 26.735 1.94 30.865 2.14 ;
          RECT 18.575 0.92 21.265 1.12 ;
          RECT 20.975 0.92 25.105 1.12 ;
          RECT 24.815 0.92 27.025 1.12 ;
          RECT 26.735 0.92 30.865 1.12 ;
          RECT 2.735 1.94 6.865 2.14 ;
          RECT 6.575 1.94 7.825 2.14 ;
          RECT 7.535 1.94 11.665 2.14 ;
          RECT 11.375 1.94 18.865 2.14 ;
  END
END ixw_dff_fb

END LIBRARY
