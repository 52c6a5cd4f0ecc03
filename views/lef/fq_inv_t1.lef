VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fq_inv_t1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fq_inv_t1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.605 1.85 1.905 2.55 ;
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
        RECT 1.14 0.3 1.34 3.48 ;
    END
  END P2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.905 0.5 1.065 1.2 ;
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
      RECT 0.225 0.55 0.385 1.38 ;
      RECT 2.015 0.6 2.175 1.67 ;
      RECT 0.225 1.38 2.015 1.67 ;
      RECT 0.495 1.67 0.795 2.15 ;
      RECT 1.09 1.85 1.39 2.15 ;
  END
END fq_inv_t1

END LIBRARY
