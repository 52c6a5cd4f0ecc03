VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fq_ss
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fq_ss 0 0 ;
  SIZE 31.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.285 2.125 1.005 2.325 ;
    END
  END CLK
  PIN REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.65 1.285 21.39 1.485 ;
    END
  END REF
  PIN SS1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.38 2.125 2.1 2.325 ;
    END
  END SS1
  PIN SS2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.83 1.285 30.55 1.485 ;
    END
  END SS2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 31.2 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 31.2 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.93 0.22 1.09 1.15 ;
      RECT 2.9 0.22 3.06 1.15 ;
      RECT 4.14 0.22 4.3 1.15 ;
      RECT 5.52 0.22 5.68 1.15 ;
      RECT 6.76 0.22 6.92 1.15 ;
      RECT 8.14 0.22 8.3 1.15 ;
      RECT 9.38 0.22 9.54 1.15 ;
      RECT 10.76 0.22 10.92 1.15 ;
      RECT 12 0.22 12.16 1.15 ;
      RECT 13.38 0.22 13.54 1.15 ;
      RECT 14.62 0.22 14.78 1.26 ;
      RECT 16.59 0.22 16.75 1.15 ;
      RECT 17.65 0.22 17.81 1.26 ;
      RECT 19.11 0.22 19.27 1.26 ;
      RECT 22.04 0.22 22.2 1.15 ;
      RECT 23.3 0.22 23.46 1.26 ;
      RECT 24.76 0.22 24.92 1.26 ;
      RECT 26.17 0.22 26.33 0.86 ;
      RECT 27.63 0.22 27.79 0.86 ;
      RECT 28.14 0.22 28.3 0.86 ;
      RECT 29.6 0.22 29.76 0.86 ;
      RECT 30.84 0.22 31 1.15 ;
      RECT 0.2 0.55 0.36 1.66 ;
      RECT 1.66 0.55 1.82 2.08 ;
      RECT 2.17 0.55 2.33 1.24 ;
      RECT 3.41 0.55 3.57 2.08 ;
      RECT 6.03 0.55 6.19 1.66 ;
      RECT 8.65 0.55 8.81 2.08 ;
      RECT 11.27 0.55 11.43 1.66 ;
      RECT 14.11 0.55 14.27 2.5 ;
      RECT 30.11 0.55 30.27 1.24 ;
      RECT 16.08 0.58 16.24 2.92 ;
      RECT 21.53 0.58 21.69 2.08 ;
      RECT 26.9 0.6 27.06 2.08 ;
      RECT 28.87 0.6 29.03 1.66 ;
      RECT 18.38 0.66 18.54 1.66 ;
      RECT 24.03 0.66 24.19 2.5 ;
      RECT 2.145 1.24 2.355 1.53 ;
      RECT 3.75 1.24 3.96 1.53 ;
      RECT 15.69 1.24 15.9 1.53 ;
      RECT 20.18 1.24 20.39 1.53 ;
      RECT 20.66 1.24 20.87 1.53 ;
      RECT 21.14 1.24 21.35 1.53 ;
      RECT 30.085 1.24 30.295 1.53 ;
      RECT 2.17 1.53 2.33 3.21 ;
      RECT 3.775 1.53 3.935 1.94 ;
      RECT 15.715 1.53 15.875 1.94 ;
      RECT 20.205 1.53 20.365 1.94 ;
      RECT 20.685 1.53 20.845 1.94 ;
      RECT 21.165 1.53 21.325 1.94 ;
      RECT 30.11 1.53 30.27 3.21 ;
      RECT 0.175 1.66 0.385 1.95 ;
      RECT 1.27 1.66 1.48 1.95 ;
      RECT 2.51 1.66 2.72 1.95 ;
      RECT 6.005 1.66 6.215 1.95 ;
      RECT 7.425 1.66 7.635 1.95 ;
      RECT 8.99 1.66 9.2 1.95 ;
      RECT 11.245 1.66 11.455 1.95 ;
      RECT 12.665 1.66 12.875 1.95 ;
      RECT 13.72 1.66 13.93 1.95 ;
      RECT 14.96 1.66 15.17 1.95 ;
      RECT 18.355 1.66 18.565 1.95 ;
      RECT 26.51 1.66 26.72 1.95 ;
      RECT 27.24 1.66 27.45 1.95 ;
      RECT 28.845 1.66 29.055 1.95 ;
      RECT 29.575 1.66 29.785 1.95 ;
      RECT 0.565 1.68 0.725 2.08 ;
      RECT 4.83 1.68 4.99 2.08 ;
      RECT 6.395 1.68 6.555 2.08 ;
      RECT 10.07 1.68 10.23 2.08 ;
      RECT 11.635 1.68 11.795 2.08 ;
      RECT 17.105 1.68 17.265 2.92 ;
      RECT 18.015 1.68 18.175 2.92 ;
      RECT 18.745 1.68 18.905 2.92 ;
      RECT 19.475 1.68 19.635 2.5 ;
      RECT 22.655 1.68 22.815 2.08 ;
      RECT 23.665 1.68 23.825 2.08 ;
      RECT 24.395 1.68 24.555 2.08 ;
      RECT 25.45 1.68 25.61 2.08 ;
      RECT 28.505 1.68 28.665 2.5 ;
      RECT 29.235 1.68 29.395 2.08 ;
      RECT 30.475 1.68 30.635 2.08 ;
      RECT 0.2 1.95 0.36 3.21 ;
      RECT 1.295 1.95 1.455 2.26 ;
      RECT 2.535 1.95 2.695 2.26 ;
      RECT 6.03 1.95 6.19 3.21 ;
      RECT 7.45 1.95 7.61 2.26 ;
      RECT 9.015 1.95 9.175 2.26 ;
      RECT 11.27 1.95 11.43 3.21 ;
      RECT 12.69 1.95 12.85 2.26 ;
      RECT 13.745 1.95 13.905 2.26 ;
      RECT 14.985 1.95 15.145 2.26 ;
      RECT 18.38 1.95 18.54 3.28 ;
      RECT 26.535 1.95 26.695 2.26 ;
      RECT 27.265 1.95 27.425 2.26 ;
      RECT 29.6 1.95 29.76 3.2 ;
      RECT 0.54 2.08 0.75 2.37 ;
      RECT 1.635 2.08 1.845 2.37 ;
      RECT 3.385 2.08 3.595 2.37 ;
      RECT 4.805 2.08 5.015 2.37 ;
      RECT 6.37 2.08 6.58 2.37 ;
      RECT 8.625 2.08 8.835 2.37 ;
      RECT 10.045 2.08 10.255 2.37 ;
      RECT 11.61 2.08 11.82 2.37 ;
      RECT 19.085 2.08 19.295 2.37 ;
      RECT 21.505 2.08 21.715 2.37 ;
      RECT 22.63 2.08 22.84 2.37 ;
      RECT 23.64 2.08 23.85 2.37 ;
      RECT 24.37 2.08 24.58 2.37 ;
      RECT 25.425 2.08 25.635 2.37 ;
      RECT 26.875 2.08 27.085 2.37 ;
      RECT 27.605 2.08 27.815 2.37 ;
      RECT 29.21 2.08 29.42 2.37 ;
      RECT 30.45 2.08 30.66 2.37 ;
      RECT 0.93 2.27 1.09 3.56 ;
      RECT 2.9 2.27 3.06 3.56 ;
      RECT 4.14 2.27 4.3 3.56 ;
      RECT 5.52 2.27 5.68 3.56 ;
      RECT 6.76 2.27 6.92 3.56 ;
      RECT 8.14 2.27 8.3 3.56 ;
      RECT 9.38 2.27 9.54 3.56 ;
      RECT 10.76 2.27 10.92 3.56 ;
      RECT 12 2.27 12.16 3.56 ;
      RECT 13.38 2.27 13.54 3.56 ;
      RECT 16.59 2.27 16.75 3.56 ;
      RECT 17.65 2.27 17.81 3.56 ;
      RECT 22.04 2.27 22.2 3.56 ;
      RECT 23.3 2.27 23.46 3.56 ;
      RECT 30.84 2.27 31 3.56 ;
      RECT 0.565 2.37 0.725 2.38 ;
      RECT 1.66 2.37 1.82 3.21 ;
      RECT 3.41 2.37 3.57 3.21 ;
      RECT 8.65 2.37 8.81 3.21 ;
      RECT 19.11 2.37 19.27 3.18 ;
      RECT 27.63 2.37 27.79 3.2 ;
      RECT 14.085 2.5 14.295 2.79 ;
      RECT 19.45 2.5 19.66 2.79 ;
      RECT 24.005 2.5 24.215 2.79 ;
      RECT 24.735 2.5 24.945 2.79 ;
      RECT 28.48 2.5 28.69 2.79 ;
      RECT 26.17 2.6 26.33 3.56 ;
      RECT 28.14 2.6 28.3 3.56 ;
      RECT 14.62 2.78 14.78 2.92 ;
      RECT 14.11 2.79 14.27 3.21 ;
      RECT 24.76 2.79 24.92 3.28 ;
      RECT 14.595 2.92 14.805 3.21 ;
      RECT 15.35 2.92 15.51 3.56 ;
      RECT 16.055 2.92 16.265 3.21 ;
      RECT 17.08 2.92 17.29 3.21 ;
      RECT 17.99 2.92 18.2 3.21 ;
      RECT 18.72 2.92 18.93 3.21 ;
      RECT 19.84 2.92 20 3.56 ;
      RECT 14.62 3.21 14.78 3.38 ;
    LAYER Metal2 ;
      RECT 2.1 1.285 4 1.485 ;
      RECT 0.13 1.705 2.76 1.905 ;
      RECT 5.96 1.705 9.24 1.905 ;
      RECT 11.2 1.705 15.21 1.905 ;
      RECT 18.31 1.705 26.76 1.905 ;
      RECT 27.195 1.705 29.825 1.905 ;
      RECT 3.34 2.125 6.62 2.325 ;
      RECT 8.585 2.125 11.86 2.325 ;
      RECT 19.04 2.125 25.675 2.325 ;
      RECT 26.83 2.125 30.7 2.325 ;
      RECT 14.04 2.545 19.7 2.745 ;
      RECT 23.96 2.545 28.73 2.745 ;
      RECT 14.55 2.965 18.97 3.165 ;
  END
END fq_ss

END LIBRARY
