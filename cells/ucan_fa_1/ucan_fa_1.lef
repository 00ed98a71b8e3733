VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucan_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucan_fa_1 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 0.5 0.5 3.21 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.66 0.5 7.92 3.21 ;
    END
  END S
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6604 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.02 1.23 7.14 1.39 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6604 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.5 1.57 6.18 1.73 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4953 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.01 1.94 6.66 2.1 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 2.73 1.06 3.56 ;
        RECT 2.69 3.07 2.95 3.56 ;
        RECT 3.71 3.07 3.97 3.56 ;
        RECT 4.73 3.07 4.99 3.56 ;
        RECT 7.1 3.07 7.36 3.56 ;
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
        RECT 0.8 0.22 1.06 0.71 ;
        RECT 2.69 0.22 2.95 0.71 ;
        RECT 3.71 0.22 3.97 0.71 ;
        RECT 4.73 0.22 4.99 0.71 ;
        RECT 7.1 0.22 7.36 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.72 0.75 1.88 0.89 ;
      RECT 2.23 0.75 2.39 0.89 ;
      RECT 3.25 0.75 3.41 0.89 ;
      RECT 4.27 0.75 4.43 0.89 ;
      RECT 5.29 0.75 5.45 0.89 ;
      RECT 5.8 0.75 5.96 0.89 ;
      RECT 0.68 0.89 1.93 1.05 ;
      RECT 2.18 0.89 3.46 1.05 ;
      RECT 4.22 0.89 5.5 1.05 ;
      RECT 5.75 0.89 7.48 1.05 ;
      RECT 0.68 1.05 0.84 2.28 ;
      RECT 7.32 1.05 7.48 2.73 ;
      RECT 0.68 2.28 5.755 2.44 ;
      RECT 1.72 2.44 1.88 2.94 ;
      RECT 2.18 2.73 3.46 2.89 ;
      RECT 4.22 2.73 5.5 2.89 ;
      RECT 5.75 2.73 7.48 2.89 ;
  END
END ucan_fa_1

END LIBRARY
