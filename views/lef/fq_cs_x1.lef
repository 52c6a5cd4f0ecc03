VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fq_cs_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fq_cs_x1 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SS1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.85 0.445 10.87 0.645 ;
    END
  END SS1
  PIN SS2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.445 1.705 15.03 1.905 ;
    END
  END SS2
  PIN P1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.66 2.125 1.38 2.325 ;
    END
  END P1
  PIN P2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.48 2.125 11.6 2.325 ;
    END
  END P2
  PIN P3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.855 1.705 17.58 1.905 ;
    END
  END P3
  PIN P4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.88 1.285 15.76 1.485 ;
    END
  END P4
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.21 0.22 0.37 1.15 ;
      RECT 1.67 0.22 1.83 1.15 ;
      RECT 3.64 0.22 3.8 1.15 ;
      RECT 4.88 0.22 5.04 1.15 ;
      RECT 6.34 0.22 6.5 1.15 ;
      RECT 7.58 0.22 7.74 1.15 ;
      RECT 9.04 0.22 9.2 1.15 ;
      RECT 10.28 0.22 10.44 1.15 ;
      RECT 11.74 0.22 11.9 1.15 ;
      RECT 12.98 0.22 13.14 1.15 ;
      RECT 14.44 0.22 14.6 1.15 ;
      RECT 16.41 0.22 16.57 1.15 ;
      RECT 17.87 0.22 18.03 1.15 ;
      RECT 9.89 0.4 10.1 0.69 ;
      RECT 10.62 0.4 10.83 0.69 ;
      RECT 0.94 0.55 1.1 2.08 ;
      RECT 2.18 0.55 2.34 1.66 ;
      RECT 4.15 0.55 4.31 1.24 ;
      RECT 5.61 0.55 5.77 2.08 ;
      RECT 7.07 0.55 7.23 1.24 ;
      RECT 8.31 0.55 8.47 2.5 ;
      RECT 9.55 0.55 9.71 0.82 ;
      RECT 11.01 0.55 11.17 2.5 ;
      RECT 12.25 0.55 12.41 2.08 ;
      RECT 13.71 0.55 13.87 1.24 ;
      RECT 15.9 0.55 16.06 0.82 ;
      RECT 17.14 0.55 17.3 1.66 ;
      RECT 9.915 0.69 10.075 1.83 ;
      RECT 10.645 0.69 10.805 1.83 ;
      RECT 8.65 0.82 8.86 1.11 ;
      RECT 9.525 0.82 9.735 1.11 ;
      RECT 15.145 0.82 15.355 1.11 ;
      RECT 15.875 0.82 16.085 1.11 ;
      RECT 16.75 0.82 16.96 1.11 ;
      RECT 17.48 0.82 17.69 1.11 ;
      RECT 8.675 1.11 8.835 1.83 ;
      RECT 9.55 1.11 9.71 3.21 ;
      RECT 15.17 1.11 15.33 3.21 ;
      RECT 15.9 1.11 16.06 1.15 ;
      RECT 16.775 1.11 16.935 1.83 ;
      RECT 17.505 1.11 17.665 1.83 ;
      RECT 3.25 1.24 3.46 1.53 ;
      RECT 4.125 1.24 4.335 1.53 ;
      RECT 5.22 1.24 5.43 1.53 ;
      RECT 5.95 1.24 6.16 1.53 ;
      RECT 7.045 1.24 7.255 1.53 ;
      RECT 7.92 1.24 8.13 1.53 ;
      RECT 13.685 1.24 13.895 1.53 ;
      RECT 15.51 1.24 15.72 1.53 ;
      RECT 3.275 1.53 3.435 1.84 ;
      RECT 4.15 1.53 4.31 3.21 ;
      RECT 5.245 1.53 5.405 1.84 ;
      RECT 5.975 1.53 6.135 1.84 ;
      RECT 7.07 1.53 7.23 3.21 ;
      RECT 7.945 1.53 8.105 1.94 ;
      RECT 13.71 1.53 13.87 3.21 ;
      RECT 15.535 1.53 15.695 1.94 ;
      RECT 0.575 1.57 0.735 1.66 ;
      RECT 1.305 1.57 1.465 1.66 ;
      RECT 2.545 1.57 2.705 2.08 ;
      RECT 4.515 1.57 4.675 1.66 ;
      RECT 6.705 1.57 6.865 2.5 ;
      RECT 11.375 1.57 11.535 2.08 ;
      RECT 12.615 1.57 12.775 2.5 ;
      RECT 13.345 1.57 13.505 2.08 ;
      RECT 14.075 1.57 14.235 2.08 ;
      RECT 14.805 1.57 14.965 1.66 ;
      RECT 0.55 1.66 0.76 1.95 ;
      RECT 1.28 1.66 1.49 1.95 ;
      RECT 2.155 1.66 2.365 1.95 ;
      RECT 2.885 1.66 3.095 1.95 ;
      RECT 4.49 1.66 4.7 1.95 ;
      RECT 14.78 1.66 14.99 1.95 ;
      RECT 17.115 1.66 17.325 1.95 ;
      RECT 0.575 1.95 0.735 2.17 ;
      RECT 1.305 1.95 1.465 2.17 ;
      RECT 2.91 1.95 3.07 3.21 ;
      RECT 4.515 1.95 4.675 2.27 ;
      RECT 14.805 1.95 14.965 2.27 ;
      RECT 17.14 1.95 17.3 3.21 ;
      RECT 0.915 2.08 1.125 2.37 ;
      RECT 2.52 2.08 2.73 2.37 ;
      RECT 5.585 2.08 5.795 2.37 ;
      RECT 11.35 2.08 11.56 2.37 ;
      RECT 12.225 2.08 12.435 2.37 ;
      RECT 13.32 2.08 13.53 2.37 ;
      RECT 14.05 2.08 14.26 2.37 ;
      RECT 0.21 2.27 0.37 3.56 ;
      RECT 1.67 2.27 1.83 3.56 ;
      RECT 2.18 2.27 2.34 3.56 ;
      RECT 3.64 2.27 3.8 3.56 ;
      RECT 4.88 2.27 5.04 3.56 ;
      RECT 6.34 2.27 6.5 3.56 ;
      RECT 7.58 2.27 7.74 2.5 ;
      RECT 9.04 2.27 9.2 3.56 ;
      RECT 10.28 2.27 10.44 3.56 ;
      RECT 11.74 2.27 11.9 2.5 ;
      RECT 12.98 2.27 13.14 3.56 ;
      RECT 14.44 2.27 14.6 3.56 ;
      RECT 15.9 2.27 16.06 3.56 ;
      RECT 16.41 2.27 16.57 3.56 ;
      RECT 17.87 2.27 18.03 3.56 ;
      RECT 0.94 2.37 1.1 3.21 ;
      RECT 5.61 2.37 5.77 3.21 ;
      RECT 12.25 2.37 12.41 3.21 ;
      RECT 6.68 2.5 6.89 2.79 ;
      RECT 7.555 2.5 7.765 2.79 ;
      RECT 8.285 2.5 8.495 2.79 ;
      RECT 10.985 2.5 11.195 2.79 ;
      RECT 11.715 2.5 11.925 2.79 ;
      RECT 12.59 2.5 12.8 2.79 ;
      RECT 7.58 2.79 7.74 3.21 ;
      RECT 11.74 2.79 11.9 3.21 ;
    LAYER Metal2 ;
      RECT 8.61 0.865 9.775 1.065 ;
      RECT 15.1 0.865 17.73 1.065 ;
      RECT 3.21 1.285 4.375 1.485 ;
      RECT 5.175 1.285 7.295 1.485 ;
      RECT 0.51 1.705 3.135 1.905 ;
      RECT 12.18 2.125 14.3 2.325 ;
      RECT 6.64 2.545 8.535 2.745 ;
      RECT 10.94 2.545 12.84 2.745 ;
  END
END fq_cs_x1

END LIBRARY
