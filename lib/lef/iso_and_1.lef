VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iso_and_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iso_and_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.755 1.28 2.015 1.63 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 1.28 1.505 1.68 ;
    END
  END EN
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5984 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 0.55 0.69 0.76 ;
        RECT 0.33 2.555 0.56 2.92 ;
        RECT 0.33 2.92 0.69 3.105 ;
        RECT 0.4 3.105 0.69 3.155 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 1.04 0.22 1.2 0.76 ;
      RECT 0.53 0.5 0.69 0.55 ;
      RECT 2.06 0.5 2.22 1.1 ;
      RECT 0.33 0.76 0.49 2.555 ;
      RECT 0.785 0.94 0.945 1.28 ;
      RECT 0.945 0.94 2.06 1.1 ;
      RECT 0.735 1.28 0.995 1.44 ;
      RECT 0.785 1.44 0.945 2.3 ;
      RECT 1.755 1.63 1.955 1.68 ;
      RECT 0.785 2.3 1.55 2.46 ;
      RECT 1.55 2.3 1.71 2.9 ;
      RECT 1.04 2.64 1.2 3.56 ;
      RECT 2.06 2.64 2.22 3.56 ;
      RECT 0.53 3.155 0.69 3.18 ;
  END
END iso_and_1

END LIBRARY
