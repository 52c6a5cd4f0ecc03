VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fq_inv_t1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fq_inv_t1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.655 1.85 3.955 2.55 ;
    END
  END A
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 0.3 0.58 3.48 ;
    END
  END P1
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.94 0.3 3.14 3.48 ;
    END
  END P2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.205 0.5 1.365 1.2 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.325 0.58 0.485 1.38 ;
      RECT 4.315 0.6 4.475 1.67 ;
      RECT 0.325 1.38 4.315 1.67 ;
      RECT 0.695 1.67 0.995 2.15 ;
      RECT 2.89 1.85 3.19 2.15 ;
  END
END fq_inv_t1

END LIBRARY
