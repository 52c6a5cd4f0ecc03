VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fq_inv_t3
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fq_inv_t3 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.63 1.95 1.93 2.65 ;
    END
  END A
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 0.3 0.58 3.48 ;
    END
  END P3
  PIN P4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.2 0.3 1.4 3.48 ;
    END
  END P4
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.6 1.04 1.3 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.6 0.36 1.48 ;
      RECT 2.04 0.6 2.2 1.77 ;
      RECT 0.2 1.48 2.04 1.77 ;
      RECT 0.47 1.77 0.77 2.25 ;
      RECT 1.15 1.95 1.45 2.25 ;
  END
END fq_inv_t3

END LIBRARY
