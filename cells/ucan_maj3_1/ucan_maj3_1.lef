VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucan_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucan_maj3_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 0.5 0.52 3.09 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4264 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.56 1.23 2.755 1.49 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4264 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.96 1.67 3.36 1.93 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2132 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.92 1.67 2.29 1.93 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.84 2.49 1.1 3.56 ;
        RECT 2.75 2.49 3.01 3.56 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.84 0.22 1.1 0.71 ;
        RECT 2.75 0.22 3.01 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.82 0.89 1.99 1.05 ;
      RECT 2.24 0.89 3.52 1.05 ;
      RECT 0.82 1.05 0.98 2.13 ;
      RECT 0.82 2.13 1.99 2.29 ;
      RECT 2.24 2.13 3.52 2.29 ;
  END
END ucan_maj3_1

END LIBRARY
