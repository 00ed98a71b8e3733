VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucan_ha_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucan_ha_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.21 0.5 0.47 2.86 ;
        RECT 0.21 2.86 0.53 3.02 ;
        RECT 0.21 3.02 0.47 3.21 ;
    END
  END CO
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.33 0.5 4.59 2.86 ;
        RECT 4.27 2.86 4.59 3.02 ;
        RECT 4.33 3.02 4.59 3.21 ;
    END
  END S
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3419 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 1.94 2.785 2.1 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3419 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.505 1.57 3.295 1.73 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.73 3.07 0.99 3.56 ;
        RECT 1.76 3.07 2.02 3.56 ;
        RECT 2.27 3.07 2.53 3.56 ;
        RECT 3.81 3.07 4.07 3.56 ;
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
        RECT 0.73 0.22 0.99 0.71 ;
        RECT 3.81 0.22 4.07 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.27 0.55 3.55 0.71 ;
      RECT 1.81 0.75 1.97 0.89 ;
      RECT 0.65 0.89 2.02 1.05 ;
      RECT 2.78 0.89 4.15 1.05 ;
      RECT 0.65 1.05 0.81 1.23 ;
      RECT 3.99 1.05 4.15 2.28 ;
      RECT 0.65 1.23 3.805 1.39 ;
      RECT 0.65 1.39 0.81 2.28 ;
      RECT 0.65 2.28 1.46 2.44 ;
      RECT 3.34 2.28 4.15 2.44 ;
      RECT 1.3 2.44 1.46 2.94 ;
      RECT 3.34 2.44 3.5 2.94 ;
  END
END ucan_ha_1

END LIBRARY
