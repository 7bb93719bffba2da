# ixw_dff_fb.lef, written by ixw-cells; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ixw_dff_fb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ixw_dff_fb 0 0 ;
  SIZE 36.48 BY 5.46 ;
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
        RECT 17.15 1.35 17.41 1.71 ;
        RECT 18.11 1.35 18.37 1.71 ;
        RECT 17.16 0.455 17.4 2.185 ;
        RECT 18.12 0.455 18.36 2.185 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 35.88 0.44 36.12 4.705 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.24 36.48 5.68 ;
        RECT 0.36 2.6 0.6 5.46 ;
        RECT 5.16 2.6 5.4 5.46 ;
        RECT 9 2.6 9.24 5.46 ;
        RECT 14.76 2.6 15 5.46 ;
        RECT 16.68 2.6 16.92 5.46 ;
        RECT 18.6 2.6 18.84 5.46 ;
        RECT 20.52 2.6 20.76 5.46 ;
        RECT 24.36 2.6 24.6 5.46 ;
        RECT 28.2 2.6 28.44 5.46 ;
        RECT 34.92 2.6 35.16 5.46 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 36.48 0.22 ;
        RECT 0.36 0 0.6 1.32 ;
        RECT 5.16 0 5.4 1.32 ;
        RECT 9 0 9.24 1.32 ;
        RECT 14.76 0 15 1.32 ;
        RECT 16.68 0 16.92 1.32 ;
        RECT 18.6 0 18.84 1.32 ;
        RECT 20.52 0 20.76 1.32 ;
        RECT 24.36 0 24.6 1.32 ;
        RECT 28.2 0 28.44 1.32 ;
        RECT 34.92 0 35.16 1.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
          RECT 17.64 0.44 17.88 4.705 ;
          RECT 2.75 1.35 3.01 1.71 ;
          RECT 6.59 1.35 6.85 1.71 ;
          RECT 10.43 1.35 10.69 1.71 ;
          RECT 12.35 1.35 12.61 1.71 ;
          RECT 19.07 1.35 19.33 1.71 ;
          RECT 20.03 1.35 20.29 1.71 ;
          RECT 21.95 1.89 22.21 2.25 ;
          RECT 25.79 1.89 26.05 2.25 ;
          RECT 29.63 1.89 29.89 2.25 ;
          RECT 31.55 1.89 31.81 2.25 ;
          RECT 2.76 0.875 3 1.56 ;
          RECT 6.6 0.875 6.84 1.56 ;
          RECT 10.44 0.875 10.68 1.56 ;
          RECT 12.36 0.875 12.6 1.705 ;
          RECT 19.08 1.415 19.32 1.705 ;
          RECT 20.04 1.415 20.28 2.605 ;
          RECT 21.96 1.895 22.2 2.605 ;
          RECT 25.8 1.895 26.04 2.185 ;
          RECT 29.64 1.895 29.88 2.185 ;
          RECT 31.56 1.895 31.8 2.185 ;
          RECT 19.56 0.44 19.8 4.705 ;
          RECT 2.75 1.89 3.01 2.25 ;
          RECT 6.59 1.89 6.85 2.25 ;
          RECT 10.43 1.89 10.69 2.25 ;
          RECT 12.35 1.89 12.61 2.25 ;
          RECT 21.95 1.35 22.21 1.71 ;
          RECT 25.79 1.35 26.05 1.71 ;
          RECT 29.63 1.35 29.89 1.71 ;
          RECT 31.55 1.35 31.81 1.71 ;
          RECT 2.76 1.895 3 2.185 ;
          RECT 6.6 1.895 6.84 2.185 ;
          RECT 10.44 1.895 10.68 2.185 ;
          RECT 12.36 1.895 12.6 2.185 ;
          RECT 21.96 0.875 22.2 1.56 ;
          RECT 25.8 0.875 26.04 1.56 ;
          RECT 29.64 0.875 29.88 1.56 ;
          RECT 31.56 0.875 31.8 1.56 ;
          RECT 1.32 0.44 1.56 4.705 ;
          RECT 7.08 0.44 7.32 4.705 ;
          RECT 10.92 0.44 11.16 4.705 ;
          RECT 4.2 0.44 4.44 4.705 ;
          RECT 5.63 1.35 5.89 1.71 ;
          RECT 9.47 1.89 9.73 2.25 ;
          RECT 5.64 0.875 5.88 1.56 ;
          RECT 9.48 2.04 9.72 3.445 ;
          RECT 9.96 0.44 10.2 4.705 ;
          RECT 12.84 0.44 13.08 4.705 ;
          RECT 15.23 1.35 15.49 1.71 ;
          RECT 15.24 1.56 15.48 3.025 ;
          RECT 11.88 2.315 12.12 4.705 ;
          RECT 4.67 1.89 4.93 2.25 ;
          RECT 4.68 2.04 4.92 2.605 ;
          RECT 11.88 0.44 12.12 1.32 ;
          RECT 8.51 1.35 8.77 1.71 ;
          RECT 8.52 0.455 8.76 1.56 ;
          RECT 8.04 0.44 8.28 4.705 ;
          RECT 5.63 1.89 5.89 2.25 ;
          RECT 9.47 1.35 9.73 1.71 ;
          RECT 5.64 2.04 5.88 3.865 ;
          RECT 9.48 0.875 9.72 1.56 ;
          RECT 2.28 0.44 2.52 4.705 ;
          RECT 6.12 0.44 6.36 4.705 ;
          RECT 14.27 1.35 14.53 1.71 ;
          RECT 14.28 1.56 14.52 4.285 ;
          RECT 3.24 2.315 3.48 4.705 ;
          RECT 8.51 1.89 8.77 2.25 ;
          RECT 8.52 2.04 8.76 3.025 ;
          RECT 3.24 0.44 3.48 1.32 ;
          RECT 4.67 1.35 4.93 1.71 ;
          RECT 4.68 0.455 4.92 1.56 ;
          RECT 33.96 0.44 34.2 1.32 ;
          RECT 33.96 2.315 34.2 4.705 ;
          RECT 33 0.44 33.24 4.705 ;
          RECT 35.39 1.35 35.65 1.71 ;
          RECT 35.4 0.875 35.64 1.56 ;
          RECT 23.4 0.44 23.64 4.705 ;
          RECT 24.83 1.35 25.09 1.71 ;
          RECT 28.67 1.89 28.93 2.25 ;
          RECT 24.84 0.875 25.08 1.56 ;
          RECT 28.68 2.04 28.92 3.445 ;
          RECT 29.16 0.44 29.4 4.705 ;
          RECT 32.04 0.44 32.28 4.705 ;
          RECT 34.43 1.35 34.69 1.71 ;
          RECT 34.44 1.56 34.68 3.025 ;
          RECT 31.08 2.315 31.32 4.705 ;
          RECT 23.87 1.89 24.13 2.25 ;
          RECT 23.88 2.04 24.12 2.605 ;
          RECT 31.08 0.44 31.32 1.32 ;
          RECT 27.71 1.35 27.97 1.71 ;
          RECT 27.72 0.455 27.96 1.56 ;
          RECT 27.24 0.44 27.48 4.705 ;
          RECT 24.83 1.89 25.09 2.25 ;
          RECT 28.67 1.35 28.93 1.71 ;
          RECT 24.84 2.04 25.08 3.865 ;
          RECT 28.68 0.875 28.92 1.56 ;
          RECT 21.48 0.44 21.72 4.705 ;
          RECT 25.32 0.44 25.56 4.705 ;
          RECT 33.47 1.35 33.73 1.71 ;
          RECT 33.48 1.415 33.72 1.705 ;
          RECT 22.44 2.315 22.68 4.705 ;
          RECT 27.71 1.89 27.97 2.25 ;
          RECT 27.72 2.04 27.96 3.025 ;
          RECT 22.44 0.44 22.68 1.32 ;
          RECT 23.87 1.35 24.13 1.71 ;
          RECT 23.88 0.455 24.12 1.56 ;
          RECT 15.72 0.44 15.96 4.705 ;
          RECT 30.12 0.44 30.36 4.705 ;
          RECT 13.8 0.44 14.04 4.705 ;
          RECT 26.28 0.44 26.52 4.705 ;
    LAYER Metal2 ;
          RECT 17.135 1.94 18.385 2.14 ;
          RECT 2.52 0.92 3.24 1.12 ;
          RECT 6.36 0.92 7.08 1.12 ;
          RECT 10.2 0.92 10.92 1.12 ;
          RECT 12.12 0.92 12.84 1.12 ;
          RECT 12.12 1.46 12.84 1.66 ;
          RECT 17.4 1.46 18.12 1.66 ;
          RECT 18.84 1.46 19.56 1.66 ;
          RECT 19.8 1.46 20.52 1.66 ;
          RECT 19.8 2.36 20.52 2.56 ;
          RECT 21.72 2.36 22.44 2.56 ;
          RECT 21.72 1.94 22.44 2.14 ;
          RECT 25.56 1.94 26.28 2.14 ;
          RECT 29.4 1.94 30.12 2.14 ;
          RECT 31.32 1.94 32.04 2.14 ;
          RECT 19.32 0.92 20.04 1.12 ;
          RECT 21.72 0.92 22.44 1.12 ;
          RECT 25.56 0.92 26.28 1.12 ;
          RECT 29.4 0.92 30.12 1.12 ;
          RECT 31.32 0.92 32.04 1.12 ;
          RECT 2.52 1.94 3.24 2.14 ;
          RECT 6.36 1.94 7.08 2.14 ;
          RECT 10.2 1.94 10.92 2.14 ;
          RECT 12.12 1.94 12.84 2.14 ;
          RECT 19.32 1.94 20.04 2.14 ;
          RECT 1.295 4.46 7.345 4.66 ;
          RECT 7.055 4.46 11.185 4.66 ;
          RECT 4.175 0.92 5.905 1.12 ;
          RECT 4.175 3.2 9.745 3.4 ;
          RECT 9.935 2.78 13.105 2.98 ;
          RECT 12.815 2.78 15.505 2.98 ;
          RECT 4.655 2.36 12.145 2.56 ;
          RECT 8.495 0.5 12.145 0.7 ;
          RECT 8.015 0.92 9.745 1.12 ;
          RECT 5.615 3.62 8.305 3.82 ;
          RECT 2.255 1.46 6.385 1.66 ;
          RECT 6.095 4.04 14.545 4.24 ;
          RECT 3.215 2.78 8.785 2.98 ;
          RECT 3.215 0.5 4.945 0.7 ;
          RECT 32.975 0.92 35.665 1.12 ;
          RECT 23.375 0.92 25.105 1.12 ;
          RECT 23.375 3.2 28.945 3.4 ;
          RECT 29.135 2.78 32.305 2.98 ;
          RECT 32.015 2.78 34.705 2.98 ;
          RECT 23.855 2.36 31.345 2.56 ;
          RECT 27.695 0.5 31.345 0.7 ;
          RECT 27.215 0.92 28.945 1.12 ;
          RECT 24.815 3.62 27.505 3.82 ;
          RECT 21.455 1.46 25.585 1.66 ;
          RECT 25.295 1.46 33.745 1.66 ;
          RECT 22.415 2.78 27.985 2.98 ;
          RECT 22.415 0.5 24.145 0.7 ;
          RECT 15.695 4.04 30.385 4.24 ;
          RECT 13.775 4.46 26.545 4.66 ;
    LAYER Metal3 ;
          RECT 2.735 0.92 6.865 1.12 ;
          RECT 6.575 0.92 10.705 1.12 ;
          RECT 10.415 0.92 12.625 1.12 ;
          RECT 12.335 1.46 17.905 1.66 ;
          RECT 17.615 1.46 19.345 1.66 ;
          RECT 19.055 1.46 20.305 1.66 ;
          RECT 20.015 2.36 22.225 2.56 ;
          RECT 21.935 1.94 26.065 2.14 ;
          RECT 25.775 1.94 29.905 2.14 ;
          RECT 29.615 1.94 31.825 2.14 ;
          RECT 19.535 0.92 22.225 1.12 ;
          RECT 21.935 0.92 26.065 1.12 ;
          RECT 25.775 0.92 29.905 1.12 ;
          RECT 29.615 0.92 31.825 1.12 ;
          RECT 2.735 1.94 6.865 2.14 ;
          RECT 6.575 1.94 10.705 2.14 ;
          RECT 10.415 1.94 12.625 2.14 ;
          RECT 12.335 1.94 19.825 2.14 ;
  END
END ixw_dff_fb

END LIBRARY
