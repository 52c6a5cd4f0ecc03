VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fq_nand3_t2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fq_nand3_t2 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.825 1.9 6.125 2.6 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.305 1.9 6.605 2.6 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.785 1.9 7.085 2.6 ;
    END
  END C
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 0.3 0.58 3.48 ;
    END
  END P2
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.35 0.3 7.55 3.48 ;
    END
  END P3
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.55 1.215 1.25 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 0.55 0.535 1.43 ;
      RECT 7.625 0.66 7.785 1.72 ;
      RECT 0.375 1.43 7.625 1.72 ;
      RECT 0.645 1.72 0.945 2.2 ;
      RECT 7.3 1.9 7.6 2.2 ;
  END
END fq_nand3_t2

END LIBRARY
