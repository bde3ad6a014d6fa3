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
        RECT 1.245 1.28 1.505 1.63 ;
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
    ANTENNADIFFAREA 0.5984 LAYER Metal2 ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 0.5 0.69 1.1 ;
        RECT 0.265 0.775 0.53 1.065 ;
        RECT 0.265 2.005 0.33 2.295 ;
        RECT 0.33 2.005 0.555 2.33 ;
        RECT 0.555 2.07 0.69 2.33 ;
        RECT 0.53 2.33 0.69 3.11 ;
      LAYER Metal2 ;
        RECT 0.31 0.775 0.51 2.295 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 1.04 0.22 1.2 1.1 ;
      RECT 2.06 0.5 2.22 1.1 ;
      RECT 1.74 0.775 2.06 1.065 ;
      RECT 0.735 1.28 0.995 1.595 ;
      RECT 0.72 1.595 1.01 1.885 ;
      RECT 1.485 2.005 1.775 2.295 ;
      RECT 1.04 2.2 1.2 3.56 ;
      RECT 2.06 2.2 2.22 3.56 ;
      RECT 1.55 2.295 1.71 2.8 ;
    LAYER Metal2 ;
      RECT 1.53 0.82 2.03 1.02 ;
      RECT 1.53 1.02 1.73 2.295 ;
      RECT 0.72 1.64 1.53 1.84 ;
    LAYER Via1 ;
      RECT 0.315 0.825 0.505 1.015 ;
      RECT 1.79 0.825 1.98 1.015 ;
      RECT 0.77 1.645 0.96 1.835 ;
      RECT 0.315 2.055 0.505 2.245 ;
      RECT 1.535 2.055 1.725 2.245 ;
  END
END iso_and_1

END LIBRARY
