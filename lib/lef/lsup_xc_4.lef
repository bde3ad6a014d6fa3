VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lsup_xc_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lsup_xc_4 0 0 ;
  SIZE 8.64 BY 7.56 ;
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
        RECT 0.385 1.6 0.63 1.845 ;
        RECT 0.37 1.845 0.63 2.135 ;
        RECT 0.37 2.805 0.63 3.095 ;
        RECT 2.945 2.805 3.235 3.095 ;
        RECT 3.235 2.845 3.3 3.055 ;
      LAYER Metal2 ;
        RECT 0.415 1.845 0.615 3.75 ;
        RECT 2.99 2.805 3.19 3.885 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.54 8.64 5.02 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0 7.34 8.64 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.56 LAYER Metal1 ;
    ANTENNADIFFAREA 1.56 LAYER Metal2 ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 6.27 4.4 6.56 ;
      LAYER Metal2 ;
        RECT 4.82 4.97 5.02 5.945 ;
        RECT 4.7 5.945 5.135 6.145 ;
        RECT 6.335 5.945 6.78 6.145 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.22 0.34 1.36 ;
      RECT 2.27 0.22 2.43 0.77 ;
      RECT 7.3 0.22 7.46 1.08 ;
      RECT 1.905 0.705 2.27 0.93 ;
      RECT 1.88 0.77 1.905 0.93 ;
      RECT 2.27 0.77 2.82 0.93 ;
      RECT 1.905 0.93 2.195 0.995 ;
      RECT 3.815 1.08 4.79 1.24 ;
      RECT 7.25 1.08 7.51 1.12 ;
      RECT 0.69 1.1 0.85 1.185 ;
      RECT 1.085 1.12 1.375 1.185 ;
      RECT 7.235 1.12 7.525 1.41 ;
      RECT 3.01 1.135 3.17 2.225 ;
      RECT 0.69 1.185 3.01 1.345 ;
      RECT 3.815 1.24 4.35 1.345 ;
      RECT 0.69 1.345 0.85 1.36 ;
      RECT 1.085 1.345 1.375 1.41 ;
      RECT 3.815 1.345 3.975 3.13 ;
      RECT 5.39 1.43 5.68 1.72 ;
      RECT 5.05 1.445 5.21 1.91 ;
      RECT 7.74 1.445 7.9 2.925 ;
      RECT 5.68 1.495 5.82 1.68 ;
      RECT 5.82 1.52 5.92 1.68 ;
      RECT 2.52 1.535 2.81 1.825 ;
      RECT 0.63 1.6 0.645 2.135 ;
      RECT 1.88 1.6 2.52 1.76 ;
      RECT 2.81 1.6 2.82 1.76 ;
      RECT 0.645 1.845 0.66 2.135 ;
      RECT 6.825 1.845 7.115 2.135 ;
      RECT 6.1 1.885 6.26 2.325 ;
      RECT 4.19 1.91 4.79 2.07 ;
      RECT 5.05 1.91 6.1 2.07 ;
      RECT 7.115 1.91 7.51 2.07 ;
      RECT 4.345 2.07 4.635 2.24 ;
      RECT 5.05 2.07 5.21 2.26 ;
      RECT 1.905 2.26 2.195 2.43 ;
      RECT 4.985 2.26 5.275 2.55 ;
      RECT 6.1 2.325 7.74 2.485 ;
      RECT 5.655 2.35 5.92 2.51 ;
      RECT 1.88 2.43 2.82 2.59 ;
      RECT 5.655 2.51 5.82 2.905 ;
      RECT 6.21 2.68 6.26 2.975 ;
      RECT 6.26 2.68 6.5 2.97 ;
      RECT 6.1 2.715 6.21 2.975 ;
      RECT 5.05 2.745 5.21 3.03 ;
      RECT 5.21 2.745 5.655 2.905 ;
      RECT 7.25 2.745 7.51 2.805 ;
      RECT 3.01 2.795 3.17 2.805 ;
      RECT 0.63 2.805 0.66 3.095 ;
      RECT 7.235 2.805 7.525 3.095 ;
      RECT 0.66 2.87 2.945 3.03 ;
      RECT 4.63 2.87 5.05 3.03 ;
      RECT 7.715 2.925 7.925 3.355 ;
      RECT 4.63 3.03 4.795 3.32 ;
      RECT 3.815 3.13 4.35 3.135 ;
      RECT 5.555 3.13 5.985 3.34 ;
      RECT 3.815 3.135 4.15 3.32 ;
      RECT 4.15 3.135 4.63 3.345 ;
      RECT 4.63 3.32 4.79 3.345 ;
      RECT 0.18 4 0.34 4.66 ;
      RECT 5.025 4.18 5.235 4.61 ;
      RECT 1.88 4.22 2.82 4.38 ;
      RECT 7.095 4.22 7.51 4.38 ;
      RECT 3.815 4.27 5.025 4.43 ;
      RECT 2.315 4.38 2.605 4.675 ;
      RECT 7.095 4.38 7.41 4.61 ;
      RECT 0.88 4.385 1.17 4.675 ;
      RECT 6.825 4.385 7.095 4.61 ;
      RECT 7.85 4.385 8.075 4.745 ;
      RECT 8.075 4.385 8.14 4.675 ;
      RECT 0.69 4.4 0.88 4.66 ;
      RECT 3.815 4.43 3.975 4.96 ;
      RECT 7.74 4.45 7.85 4.745 ;
      RECT 2.945 4.535 3.235 4.855 ;
      RECT 4.19 4.61 4.83 4.82 ;
      RECT 5.05 4.61 5.21 6.065 ;
      RECT 6.825 4.61 7.115 4.675 ;
      RECT 7.74 4.745 7.9 5.675 ;
      RECT 0.37 4.88 0.66 5.2 ;
      RECT 7.235 4.895 7.525 5.185 ;
      RECT 3.61 4.96 3.975 5.12 ;
      RECT 1.88 5.05 2.82 5.21 ;
      RECT 3.34 5.08 3.61 5.305 ;
      RECT 3.61 5.12 3.77 5.305 ;
      RECT 7.25 5.185 7.51 5.375 ;
      RECT 2.27 5.21 2.43 7.34 ;
      RECT 3.34 5.305 3.63 5.37 ;
      RECT 3.955 5.375 4.245 5.665 ;
      RECT 5.59 5.375 5.88 5.665 ;
      RECT 7.235 5.375 7.525 5.665 ;
      RECT 4.245 5.44 4.79 5.6 ;
      RECT 5.605 5.665 5.865 5.72 ;
      RECT 6.89 5.88 7.51 5.9 ;
      RECT 4.57 5.9 4.86 6.19 ;
      RECT 6.825 5.9 7.51 6.04 ;
      RECT 6.825 6.04 7.115 6.19 ;
      RECT 7.115 6.04 7.41 6.125 ;
      RECT 4.57 6.19 4.795 6.43 ;
      RECT 4.4 6.27 4.57 6.43 ;
      RECT 7.235 6.925 7.525 7.34 ;
    LAYER Metal2 ;
      RECT 1.95 0.705 2.15 2.55 ;
      RECT 1.13 1.12 1.33 4.25 ;
      RECT 7.28 1.12 7.48 7.215 ;
      RECT 3.59 1.165 5.435 1.365 ;
      RECT 5.435 1.165 5.635 2.09 ;
      RECT 3.59 1.365 3.79 1.675 ;
      RECT 3.385 1.475 3.59 1.675 ;
      RECT 2.52 1.58 3.385 1.78 ;
      RECT 3.385 1.675 3.585 1.78 ;
      RECT 6.87 1.845 7.07 6.19 ;
      RECT 5.635 1.89 5.835 2.305 ;
      RECT 4.345 1.995 4.815 2.195 ;
      RECT 4.615 2.195 4.815 4.57 ;
      RECT 5.03 2.26 5.23 3.11 ;
      RECT 5.635 2.305 6.28 2.41 ;
      RECT 5.635 2.41 6.455 2.505 ;
      RECT 6.08 2.505 6.455 2.61 ;
      RECT 6.255 2.61 6.455 2.97 ;
      RECT 7.72 3.065 7.92 4.43 ;
      RECT 5.62 3.09 5.91 3.38 ;
      RECT 4.195 3.095 4.395 3.28 ;
      RECT 5.03 3.11 5.62 3.31 ;
      RECT 4 3.28 4.395 3.48 ;
      RECT 5.03 3.31 5.23 4.47 ;
      RECT 4 3.48 4.2 4.67 ;
      RECT 0.415 3.75 0.615 5.185 ;
      RECT 2.99 3.885 3.19 4.835 ;
      RECT 0.925 4.25 1.33 4.45 ;
      RECT 2.36 4.385 2.56 4.94 ;
      RECT 7.72 4.43 8.14 4.63 ;
      RECT 0.925 4.45 1.125 4.675 ;
      RECT 4.54 4.57 4.83 4.715 ;
      RECT 3.955 4.67 4.245 4.96 ;
      RECT 5.59 4.67 5.88 4.96 ;
      RECT 4.54 4.715 5.02 4.915 ;
      RECT 4.82 4.915 5.02 4.97 ;
      RECT 2.36 4.94 2.565 5.14 ;
      RECT 2.565 4.94 2.765 5.325 ;
      RECT 4 4.96 4.2 5.665 ;
      RECT 5.635 4.96 5.835 5.665 ;
      RECT 2.765 5.125 3.63 5.325 ;
      RECT 4.57 5.945 4.7 6.145 ;
      RECT 5.135 5.945 6.335 6.145 ;
      RECT 6.78 5.945 6.87 6.145 ;
    LAYER Via1 ;
      RECT 1.955 0.755 2.145 0.945 ;
      RECT 1.135 1.17 1.325 1.36 ;
      RECT 7.285 1.17 7.475 1.36 ;
      RECT 5.44 1.48 5.63 1.67 ;
      RECT 2.57 1.585 2.76 1.775 ;
      RECT 0.42 1.895 0.61 2.085 ;
      RECT 6.875 1.895 7.065 2.085 ;
      RECT 4.395 2 4.585 2.19 ;
      RECT 1.955 2.31 2.145 2.5 ;
      RECT 5.035 2.31 5.225 2.5 ;
      RECT 6.26 2.73 6.45 2.92 ;
      RECT 0.42 2.855 0.61 3.045 ;
      RECT 2.995 2.855 3.185 3.045 ;
      RECT 7.285 2.855 7.475 3.045 ;
      RECT 7.725 3.115 7.915 3.305 ;
      RECT 5.67 3.14 5.86 3.33 ;
      RECT 4.2 3.145 4.39 3.335 ;
      RECT 5.035 4.23 5.225 4.42 ;
      RECT 0.93 4.435 1.12 4.625 ;
      RECT 2.365 4.435 2.555 4.625 ;
      RECT 6.875 4.435 7.065 4.625 ;
      RECT 7.9 4.435 8.09 4.625 ;
      RECT 2.995 4.595 3.185 4.785 ;
      RECT 4.59 4.62 4.78 4.81 ;
      RECT 0.42 4.945 0.61 5.135 ;
      RECT 7.285 4.945 7.475 5.135 ;
      RECT 3.39 5.13 3.58 5.32 ;
      RECT 4.005 5.425 4.195 5.615 ;
      RECT 5.64 5.425 5.83 5.615 ;
      RECT 7.285 5.425 7.475 5.615 ;
      RECT 4.62 5.95 4.81 6.14 ;
      RECT 6.875 5.95 7.065 6.14 ;
      RECT 7.285 6.975 7.475 7.165 ;
    LAYER Via2 ;
      RECT 4.005 4.72 4.195 4.91 ;
      RECT 5.64 4.72 5.83 4.91 ;
  END
END lsup_xc_4

END LIBRARY
