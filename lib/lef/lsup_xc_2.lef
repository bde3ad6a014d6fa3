VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsup_xc_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lsup_xc_2 0 0 ;
  SIZE 8.16 BY 7.56 ;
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
        RECT 0.38 1.06 0.64 1.12 ;
        RECT 0.365 1.12 0.655 1.41 ;
        RECT 0.47 2.78 0.76 2.845 ;
        RECT 2.96 2.78 3.25 3.07 ;
        RECT 0.47 2.845 2.96 3.005 ;
        RECT 0.47 3.005 0.76 3.07 ;
        RECT 3 4.48 3.21 4.91 ;
        RECT 0.365 4.88 0.655 5.2 ;
      LAYER Metal2 ;
        RECT 0.41 1.12 0.61 5.185 ;
        RECT 0.61 2.78 0.715 3.07 ;
        RECT 3.005 2.78 3.205 4.835 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.54 8.16 5.02 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0 7.34 8.16 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.09 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.135 2.74 6.725 2.9 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.22 0.335 0.82 ;
      RECT 2.285 0.22 2.445 0.77 ;
      RECT 6.515 0.22 6.675 1.91 ;
      RECT 0.88 0.545 1.17 0.835 ;
      RECT 0.685 0.56 0.88 0.82 ;
      RECT 1.895 0.77 2.835 0.93 ;
      RECT 4.98 0.92 5.27 0.985 ;
      RECT 1.905 0.93 2.195 1.21 ;
      RECT 4.925 0.985 5.27 1.08 ;
      RECT 4.825 1.08 5.27 1.21 ;
      RECT 2.96 1.12 3.25 1.41 ;
      RECT 4.825 1.21 5.205 1.24 ;
      RECT 3.025 1.41 3.185 2.225 ;
      RECT 4.57 1.43 4.86 1.495 ;
      RECT 5.265 1.445 5.425 1.705 ;
      RECT 4.57 1.495 5.265 1.655 ;
      RECT 2.52 1.535 2.81 1.825 ;
      RECT 1.895 1.6 2.52 1.76 ;
      RECT 2.81 1.6 2.835 1.76 ;
      RECT 4.57 1.655 4.86 1.72 ;
      RECT 5.595 1.845 5.885 2.135 ;
      RECT 4.825 1.91 5.595 2.07 ;
      RECT 6.465 1.91 6.725 2.07 ;
      RECT 1.905 2.26 2.195 2.43 ;
      RECT 4.16 2.26 4.45 2.325 ;
      RECT 4.98 2.26 5.27 2.325 ;
      RECT 5.27 2.275 5.425 2.325 ;
      RECT 7.005 2.275 7.165 2.675 ;
      RECT 4.16 2.325 7.005 2.485 ;
      RECT 1.895 2.43 2.835 2.59 ;
      RECT 4.16 2.485 4.45 2.55 ;
      RECT 4.98 2.485 5.27 2.55 ;
      RECT 5.27 2.485 5.425 2.535 ;
      RECT 6.94 2.675 7.23 2.965 ;
      RECT 5.145 3.08 5.495 3.34 ;
      RECT 0.18 4 0.34 4.66 ;
      RECT 6.98 4.18 7.19 4.61 ;
      RECT 1.895 4.195 2.835 4.405 ;
      RECT 4.82 4.22 4.985 4.45 ;
      RECT 4.985 4.22 5.085 4.38 ;
      RECT 5.66 4.27 6.98 4.43 ;
      RECT 0.88 4.385 1.17 4.675 ;
      RECT 0.69 4.4 0.88 4.66 ;
      RECT 5.66 4.43 5.82 4.745 ;
      RECT 4.635 4.45 4.985 4.545 ;
      RECT 5.265 4.45 5.425 4.845 ;
      RECT 5.425 4.45 5.66 4.745 ;
      RECT 4.57 4.545 4.985 4.61 ;
      RECT 4.57 4.61 4.86 4.835 ;
      RECT 6.465 4.61 6.725 4.77 ;
      RECT 1.905 4.67 2.195 5.05 ;
      RECT 6.515 4.77 6.675 7.34 ;
      RECT 1.895 5.05 2.835 5.21 ;
      RECT 4.525 5.05 5.085 5.145 ;
      RECT 3.955 5.08 4.245 5.145 ;
      RECT 3.955 5.145 5.085 5.21 ;
      RECT 2.285 5.21 2.445 7.34 ;
      RECT 3.955 5.21 4.245 5.37 ;
      RECT 4.245 5.21 4.985 5.305 ;
      RECT 4.98 5.495 5.27 5.785 ;
      RECT 4.77 5.56 4.98 5.72 ;
    LAYER Metal2 ;
      RECT 1.54 0.395 2.765 0.59 ;
      RECT 0.88 0.59 2.765 0.595 ;
      RECT 0.88 0.595 1.74 0.79 ;
      RECT 2.565 0.595 2.765 1.165 ;
      RECT 1.13 0.79 1.33 4.25 ;
      RECT 1.95 0.92 2.15 4.96 ;
      RECT 5.025 0.92 5.225 3.11 ;
      RECT 2.565 1.165 3.25 1.365 ;
      RECT 4.615 1.43 4.815 1.58 ;
      RECT 3.59 1.475 4.615 1.58 ;
      RECT 2.52 1.58 4.815 1.675 ;
      RECT 2.52 1.675 3.79 1.78 ;
      RECT 4.615 1.675 4.815 2.825 ;
      RECT 5.64 1.845 5.84 2.72 ;
      RECT 4.205 2.26 4.405 2.55 ;
      RECT 2.565 2.305 4.205 2.505 ;
      RECT 2.565 2.505 2.765 4.445 ;
      RECT 6.985 2.675 7.185 4.47 ;
      RECT 5.64 2.72 6.045 2.92 ;
      RECT 4.505 2.825 4.815 3.025 ;
      RECT 5.845 2.92 6.045 4.67 ;
      RECT 4.505 3.025 4.705 4.3 ;
      RECT 5.025 3.11 5.465 3.31 ;
      RECT 4 4.1 4.505 4.3 ;
      RECT 0.925 4.25 1.33 4.45 ;
      RECT 4 4.3 4.2 5.37 ;
      RECT 0.925 4.45 1.125 4.675 ;
      RECT 4.615 4.545 4.815 4.67 ;
      RECT 4.46 4.67 5.27 4.915 ;
      RECT 5.8 4.67 6.09 4.96 ;
      RECT 4.46 4.915 4.75 4.96 ;
      RECT 4.98 4.915 5.27 4.96 ;
      RECT 5.025 4.96 5.225 5.785 ;
    LAYER Via1 ;
      RECT 0.93 0.595 1.12 0.785 ;
      RECT 1.955 0.97 2.145 1.16 ;
      RECT 5.03 0.97 5.22 1.16 ;
      RECT 0.415 1.17 0.605 1.36 ;
      RECT 3.01 1.17 3.2 1.36 ;
      RECT 4.62 1.48 4.81 1.67 ;
      RECT 2.57 1.585 2.76 1.775 ;
      RECT 5.645 1.895 5.835 2.085 ;
      RECT 1.955 2.31 2.145 2.5 ;
      RECT 4.21 2.31 4.4 2.5 ;
      RECT 5.03 2.31 5.22 2.5 ;
      RECT 6.99 2.725 7.18 2.915 ;
      RECT 0.52 2.83 0.71 3.02 ;
      RECT 3.01 2.83 3.2 3.02 ;
      RECT 5.225 3.115 5.415 3.305 ;
      RECT 2.57 4.205 2.76 4.395 ;
      RECT 6.99 4.23 7.18 4.42 ;
      RECT 0.93 4.435 1.12 4.625 ;
      RECT 3.01 4.595 3.2 4.785 ;
      RECT 4.62 4.595 4.81 4.785 ;
      RECT 1.955 4.72 2.145 4.91 ;
      RECT 0.415 4.945 0.605 5.135 ;
      RECT 4.005 5.13 4.195 5.32 ;
      RECT 5.03 5.545 5.22 5.735 ;
    LAYER Via2 ;
      RECT 4.51 4.72 4.7 4.91 ;
      RECT 5.03 4.72 5.22 4.91 ;
      RECT 5.85 4.72 6.04 4.91 ;
  END
END lsup_xc_2

END LIBRARY
