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
        RECT 2.96 2.78 3.25 3.07 ;
        RECT 3.25 2.845 3.315 3.055 ;
      LAYER Metal2 ;
        RECT 0.41 1.29 0.61 3.75 ;
        RECT 3.005 2.78 3.205 3.885 ;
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
        RECT 4.135 2.69 4.425 2.9 ;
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
      RECT 1.905 0.93 2.195 1.21 ;
      RECT 4.925 0.985 6.07 1.08 ;
      RECT 6.07 0.985 6.23 2.325 ;
      RECT 0.38 1.06 0.64 1.12 ;
      RECT 4.825 1.08 6.07 1.145 ;
      RECT 0.365 1.12 0.655 1.41 ;
      RECT 2.96 1.12 3.25 1.41 ;
      RECT 4.825 1.145 5.425 1.24 ;
      RECT 3.025 1.41 3.185 2.225 ;
      RECT 4.135 1.43 4.425 1.495 ;
      RECT 5.595 1.43 5.885 1.72 ;
      RECT 5.265 1.445 5.595 1.705 ;
      RECT 4.135 1.495 5.265 1.655 ;
      RECT 2.52 1.535 2.81 1.825 ;
      RECT 1.895 1.6 2.52 1.76 ;
      RECT 2.81 1.6 2.835 1.76 ;
      RECT 4.135 1.655 4.425 1.72 ;
      RECT 4.755 1.845 5.045 2.135 ;
      RECT 5.045 1.91 5.085 2.07 ;
      RECT 6.465 1.91 6.725 2.07 ;
      RECT 5.39 1.95 5.68 2.325 ;
      RECT 5.265 2.015 5.39 2.325 ;
      RECT 1.905 2.26 2.195 2.43 ;
      RECT 7.005 2.275 7.165 2.535 ;
      RECT 5.265 2.325 7.005 2.485 ;
      RECT 1.895 2.43 2.835 2.59 ;
      RECT 5.265 2.485 5.425 2.535 ;
      RECT 4.915 2.715 6.625 2.74 ;
      RECT 4.425 2.74 6.07 2.875 ;
      RECT 6.07 2.74 6.725 2.9 ;
      RECT 0.47 2.78 0.76 3.07 ;
      RECT 0.76 2.845 2.96 3.005 ;
      RECT 4.425 2.875 5.425 2.9 ;
      RECT 5.17 3.08 5.52 3.34 ;
      RECT 0.18 4 0.34 4.66 ;
      RECT 1.895 4.22 2.835 4.38 ;
      RECT 4.82 4.22 4.985 4.45 ;
      RECT 4.985 4.22 5.085 4.38 ;
      RECT 7.005 4.22 7.165 4.48 ;
      RECT 6.07 4.27 7.005 4.43 ;
      RECT 2.52 4.38 2.81 4.675 ;
      RECT 0.88 4.385 1.17 4.675 ;
      RECT 5.39 4.385 5.68 4.45 ;
      RECT 0.69 4.4 0.88 4.66 ;
      RECT 6.07 4.43 6.23 4.61 ;
      RECT 4.635 4.45 4.985 4.545 ;
      RECT 5.265 4.45 5.68 4.675 ;
      RECT 5.68 4.45 6.07 4.61 ;
      RECT 3 4.5 3.21 4.93 ;
      RECT 4.57 4.545 4.985 4.61 ;
      RECT 4.57 4.61 4.86 4.835 ;
      RECT 6.465 4.61 6.725 4.77 ;
      RECT 1.905 4.67 2.195 5.05 ;
      RECT 5.265 4.675 5.615 4.745 ;
      RECT 5.265 4.745 5.425 4.845 ;
      RECT 6.515 4.77 6.675 7.34 ;
      RECT 0.365 4.88 0.655 5.2 ;
      RECT 1.895 5.05 2.835 5.21 ;
      RECT 4.825 5.05 5.425 5.08 ;
      RECT 4.825 5.08 5.49 5.21 ;
      RECT 2.285 5.21 2.445 7.34 ;
      RECT 4.925 5.21 5.2 5.305 ;
      RECT 5.2 5.21 5.49 5.37 ;
      RECT 4.46 5.495 4.75 5.785 ;
      RECT 4.75 5.56 5.03 5.72 ;
    LAYER Metal2 ;
      RECT 1.54 0.395 2.765 0.59 ;
      RECT 0.88 0.59 2.765 0.595 ;
      RECT 0.88 0.595 1.74 0.79 ;
      RECT 2.565 0.595 2.765 1.165 ;
      RECT 1.13 0.79 1.33 4.25 ;
      RECT 1.95 0.92 2.15 4.96 ;
      RECT 4.8 0.965 6.455 1.165 ;
      RECT 0.41 1.12 0.61 1.29 ;
      RECT 2.565 1.165 3.25 1.365 ;
      RECT 4.8 1.165 5 2.135 ;
      RECT 6.255 1.165 6.695 1.365 ;
      RECT 6.495 1.365 6.695 1.58 ;
      RECT 3.59 1.475 3.79 1.78 ;
      RECT 3.79 1.475 4.425 1.675 ;
      RECT 5.595 1.475 5.845 1.675 ;
      RECT 5.845 1.475 6.045 1.78 ;
      RECT 2.52 1.58 3.59 1.78 ;
      RECT 6.045 1.58 6.25 1.78 ;
      RECT 6.495 1.58 6.865 1.78 ;
      RECT 6.05 1.78 6.25 1.995 ;
      RECT 6.665 1.78 6.865 2.195 ;
      RECT 5.435 1.95 5.445 4.25 ;
      RECT 5.445 1.95 5.635 2.895 ;
      RECT 6.05 1.995 6.455 2.195 ;
      RECT 6.865 1.995 7.185 2.195 ;
      RECT 6.255 2.195 6.455 2.895 ;
      RECT 6.985 2.195 7.185 2.505 ;
      RECT 7.185 2.305 7.48 2.505 ;
      RECT 7.28 2.505 7.48 4.67 ;
      RECT 5.245 2.695 5.435 4.45 ;
      RECT 6.455 2.695 6.865 2.895 ;
      RECT 0.61 2.825 0.76 3.025 ;
      RECT 6.665 2.895 6.865 5.125 ;
      RECT 0.41 3.75 0.61 5.185 ;
      RECT 3.005 3.885 3.205 4.86 ;
      RECT 4.18 4.1 5.025 4.25 ;
      RECT 5.025 4.1 5.245 4.45 ;
      RECT 0.925 4.25 1.33 4.45 ;
      RECT 4 4.25 5.025 4.3 ;
      RECT 5.435 4.25 5.635 4.675 ;
      RECT 4 4.3 4.38 4.45 ;
      RECT 2.565 4.385 2.765 5.125 ;
      RECT 0.925 4.45 1.125 4.675 ;
      RECT 4 4.45 4.2 4.79 ;
      RECT 4.615 4.545 4.75 4.96 ;
      RECT 4.75 4.545 4.815 4.915 ;
      RECT 3.59 4.59 4 4.79 ;
      RECT 4.46 4.67 4.615 4.96 ;
      RECT 7.235 4.67 7.525 4.96 ;
      RECT 3.59 4.79 3.79 5.325 ;
      RECT 4.505 4.96 4.615 5.785 ;
      RECT 4.615 4.96 4.705 5.785 ;
      RECT 2.565 5.125 3.59 5.325 ;
      RECT 5.2 5.125 5.64 5.325 ;
      RECT 5.64 5.125 5.84 5.33 ;
      RECT 6.495 5.125 6.865 5.325 ;
      RECT 6.495 5.325 6.695 5.53 ;
      RECT 5.64 5.33 6.495 5.53 ;
    LAYER Via1 ;
      RECT 0.93 0.595 1.12 0.785 ;
      RECT 1.955 0.97 2.145 1.16 ;
      RECT 0.415 1.17 0.605 1.36 ;
      RECT 3.01 1.17 3.2 1.36 ;
      RECT 4.185 1.48 4.375 1.67 ;
      RECT 5.645 1.48 5.835 1.67 ;
      RECT 2.57 1.585 2.76 1.775 ;
      RECT 4.805 1.895 4.995 2.085 ;
      RECT 5.44 2 5.63 2.19 ;
      RECT 1.955 2.31 2.145 2.5 ;
      RECT 0.52 2.83 0.71 3.02 ;
      RECT 3.01 2.83 3.2 3.02 ;
      RECT 5.25 3.14 5.44 3.33 ;
      RECT 0.93 4.435 1.12 4.625 ;
      RECT 2.57 4.435 2.76 4.625 ;
      RECT 5.44 4.435 5.63 4.625 ;
      RECT 4.62 4.595 4.81 4.785 ;
      RECT 3.01 4.62 3.2 4.81 ;
      RECT 1.955 4.72 2.145 4.91 ;
      RECT 0.415 4.945 0.605 5.135 ;
      RECT 5.25 5.13 5.44 5.32 ;
      RECT 4.51 5.545 4.7 5.735 ;
    LAYER Via2 ;
      RECT 4.51 4.72 4.7 4.91 ;
      RECT 7.285 4.72 7.475 4.91 ;
  END
END lsup_xc_2

END LIBRARY
