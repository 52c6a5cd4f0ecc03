VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fq_inv_t1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fq_inv_t1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.125 1.85 5.425 2.55 ;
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
        RECT 4.41 0.3 4.61 3.48 ;
    END
  END P2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 0.5 1.335 1.2 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.295 0.55 0.455 1.38 ;
      RECT 5.785 0.6 5.945 1.67 ;
      RECT 0.295 1.38 5.785 1.67 ;
      RECT 0.665 1.67 0.965 2.15 ;
      RECT 4.36 1.85 4.66 2.15 ;
  END
END fq_inv_t1

END LIBRARY
