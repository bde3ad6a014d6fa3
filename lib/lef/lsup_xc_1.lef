VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsup_xc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lsup_xc_1 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE pinchSite2H ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.0248 LAYER Metal1 ;
      ANTENNAGATEAREA 1.0248 LAYER Metal2 ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.635 1.01 1.185 ;
        RECT 1.01 0.735 1.13 1.12 ;
        RECT 1.01 1.12 1.195 1.185 ;
        RECT 2.335 1.12 2.625 1.41 ;
        RECT 0.85 1.185 2.335 1.345 ;
        RECT 0.905 1.345 1.195 1.41 ;
        RECT 2.335 1.965 2.685 2.225 ;
        RECT 0.945 2.23 1.155 2.66 ;
        RECT 2.375 2.69 2.585 3.12 ;
        RECT 2.375 4.57 2.585 5 ;
      LAYER Metal2 ;
        RECT 0.905 1.12 1.195 1.41 ;
        RECT 2.335 1.12 2.625 1.41 ;
        RECT 0.95 1.41 1.15 2.585 ;
        RECT 2.38 1.41 2.58 4.86 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.2 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.26 7.2 2.74 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0 7.34 7.2 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.51 LAYER Metal1 ;
    ANTENNADIFFAREA 0.51 LAYER Metal2 ;
    PORT
      LAYER Metal1 ;
        RECT 3.57 1.055 4.55 1.265 ;
        RECT 4.635 5.45 4.925 5.74 ;
        RECT 4.635 5.74 4.86 6.04 ;
        RECT 1.86 5.88 4.635 6.04 ;
      LAYER Metal2 ;
        RECT 4.26 1.06 4.88 1.26 ;
        RECT 4.68 1.26 4.88 5.45 ;
        RECT 4.635 5.45 4.925 5.74 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.22 0.61 0.59 ;
      RECT 1.72 0.22 5.255 0.59 ;
      RECT 5.255 0.22 5.545 0.655 ;
      RECT 1.72 0.59 2.12 0.93 ;
      RECT 5.9 0.77 6.16 0.93 ;
      RECT 0.195 0.915 0.625 1.125 ;
      RECT 5.95 0.93 6.11 1.12 ;
      RECT 5.885 1.12 6.175 1.41 ;
      RECT 6.44 1.135 6.6 1.535 ;
      RECT 4.7 1.445 4.86 1.6 ;
      RECT 3.16 1.495 4.7 1.6 ;
      RECT 5.255 1.535 5.545 1.825 ;
      RECT 6.375 1.535 6.665 1.825 ;
      RECT 1.775 1.575 2.205 1.6 ;
      RECT 1.775 1.6 4.7 1.655 ;
      RECT 4.7 1.6 4.86 1.705 ;
      RECT 5.545 1.6 6.16 1.76 ;
      RECT 1.775 1.655 2.205 1.785 ;
      RECT 2.205 1.655 3.32 1.76 ;
      RECT 1.845 1.785 2.135 2.24 ;
      RECT 6.44 1.825 6.6 2.225 ;
      RECT 3.57 1.91 3.835 1.95 ;
      RECT 3.835 1.91 4.51 2.07 ;
      RECT 3.545 1.95 3.835 2.24 ;
      RECT 0.325 2.105 0.755 2.315 ;
      RECT 3.61 2.24 3.77 2.42 ;
      RECT 5.815 2.405 6.245 2.615 ;
      RECT 3.57 2.42 4.51 2.58 ;
      RECT 1.72 2.43 2.12 2.59 ;
      RECT 1.72 2.59 2.02 2.93 ;
      RECT 5.885 2.615 6.175 3.07 ;
      RECT 0.28 2.64 0.67 2.8 ;
      RECT 6.415 2.69 6.625 3.12 ;
      RECT 4.055 2.78 4.345 2.845 ;
      RECT 0.28 2.8 0.57 3.09 ;
      RECT 3.66 2.845 5.885 2.93 ;
      RECT 1.175 2.865 1.465 2.93 ;
      RECT 1.175 2.93 2.02 3.005 ;
      RECT 3.56 2.93 5.885 3.005 ;
      RECT 1.175 3.005 1.465 3.155 ;
      RECT 1.465 3.005 1.88 3.09 ;
      RECT 3.56 3.005 4.345 3.07 ;
      RECT 3.56 3.07 4.28 3.09 ;
      RECT 0.28 3.09 0.44 3.56 ;
      RECT 1.86 4.22 4 4.38 ;
      RECT 4 4.22 4.16 4.48 ;
      RECT 5.8 4.22 6.16 4.38 ;
      RECT 1.91 4.38 2.07 4.57 ;
      RECT 5.8 4.38 6.06 4.635 ;
      RECT 6.415 4.5 6.625 4.93 ;
      RECT 1.845 4.57 2.135 4.86 ;
      RECT 5.255 4.57 5.545 4.635 ;
      RECT 5.255 4.635 5.545 4.86 ;
      RECT 5.545 4.635 6.06 4.795 ;
      RECT 3.475 4.66 3.905 4.87 ;
      RECT 1.175 4.985 1.465 5.275 ;
      RECT 5.815 5.025 6.245 5.235 ;
      RECT 1.465 5.05 2.12 5.21 ;
      RECT 3.905 5.05 4.255 5.31 ;
      RECT 1.845 5.4 2.135 5.465 ;
      RECT 2.4 5.415 2.56 5.465 ;
      RECT 1.845 5.465 3.72 5.515 ;
      RECT 1.845 5.515 3.16 5.625 ;
      RECT 3.16 5.515 3.82 5.675 ;
      RECT 1.845 5.625 2.135 5.69 ;
      RECT 2.4 5.625 2.56 5.675 ;
      RECT 0.395 6.215 0.685 6.28 ;
      RECT 6.375 6.215 6.665 6.505 ;
      RECT 0.395 6.28 6.375 6.44 ;
      RECT 0.395 6.44 0.685 6.505 ;
      RECT 1.175 6.935 1.465 7 ;
      RECT 5.255 6.935 5.545 7.34 ;
      RECT 1.175 7 5.255 7.34 ;
    LAYER Metal2 ;
      RECT 5.255 0.365 5.545 0.655 ;
      RECT 5.3 0.655 5.5 1.535 ;
      RECT 0.38 0.875 0.58 1.365 ;
      RECT 5.885 1.12 6.175 1.41 ;
      RECT 0.58 1.165 0.64 6.215 ;
      RECT 0.44 1.365 0.58 6.215 ;
      RECT 5.93 1.41 6.13 2.78 ;
      RECT 1.89 1.535 2.09 1.95 ;
      RECT 5.255 1.535 5.545 1.825 ;
      RECT 6.375 1.535 6.665 1.825 ;
      RECT 5.3 1.825 5.5 4.57 ;
      RECT 6.42 1.825 6.62 6.215 ;
      RECT 1.845 1.95 2.135 2.24 ;
      RECT 3.545 1.95 3.835 2.645 ;
      RECT 1.89 2.24 2.09 4.57 ;
      RECT 3.59 2.645 3.79 4.91 ;
      RECT 4.055 2.78 4.345 3.07 ;
      RECT 5.885 2.78 6.175 3.07 ;
      RECT 1.175 2.865 1.465 3.155 ;
      RECT 4.1 3.07 4.3 5.08 ;
      RECT 5.93 3.07 6.13 5.275 ;
      RECT 1.22 3.155 1.42 4.985 ;
      RECT 1.845 4.57 2.135 4.86 ;
      RECT 5.255 4.57 5.545 4.86 ;
      RECT 1.89 4.86 2.09 5.4 ;
      RECT 5.3 4.86 5.5 6.935 ;
      RECT 1.175 4.985 1.465 5.275 ;
      RECT 3.935 5.08 4.3 5.28 ;
      RECT 1.22 5.275 1.42 6.935 ;
      RECT 1.845 5.4 2.135 5.69 ;
      RECT 0.395 6.215 0.58 6.505 ;
      RECT 0.58 6.215 0.685 6.505 ;
      RECT 6.375 6.215 6.665 6.505 ;
      RECT 1.175 6.935 1.465 7.225 ;
      RECT 5.255 6.935 5.545 7.225 ;
  END
END lsup_xc_1

END LIBRARY
