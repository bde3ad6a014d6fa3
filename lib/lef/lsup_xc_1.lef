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
        RECT 5.955 2.825 6.295 3.055 ;
        RECT 6.005 3.055 6.295 3.115 ;
        RECT 0.375 4.88 0.63 5.2 ;
        RECT 6.005 4.895 6.295 5.185 ;
        RECT 6.005 5.185 6.245 5.335 ;
        RECT 5.955 5.335 6.245 5.545 ;
      LAYER Metal2 ;
        RECT 1.625 0.56 2.885 0.76 ;
        RECT 4.29 0.56 4.995 0.76 ;
        RECT 6.05 2.825 6.25 5.185 ;
        RECT 0.42 3.57 0.62 5.185 ;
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
        RECT 0 4.54 7.2 5.02 ;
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
    ANTENNADIFFAREA 0.36 LAYER Metal1 ;
    ANTENNADIFFAREA 0.36 LAYER Metal2 ;
    PORT
      LAYER Metal1 ;
        RECT 2.035 1.39 2.605 1.68 ;
      LAYER Metal2 ;
        RECT 2.36 1.39 2.56 1.78 ;
        RECT 2.56 1.58 2.885 1.78 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.185 0.22 0.345 1.36 ;
      RECT 1.56 0.22 1.72 1.935 ;
      RECT 5.515 0.22 5.675 0.77 ;
      RECT 6.005 0.705 6.295 0.77 ;
      RECT 5.465 0.77 5.725 1.065 ;
      RECT 5.955 0.77 6.295 0.995 ;
      RECT 5.955 0.995 6.23 1.295 ;
      RECT 3.545 1.065 3.835 1.355 ;
      RECT 5.45 1.065 5.74 1.355 ;
      RECT 0.695 1.1 0.855 1.41 ;
      RECT 3.835 1.13 4.135 1.29 ;
      RECT 0.855 1.185 1.17 1.41 ;
      RECT 5.955 1.295 6.115 2.825 ;
      RECT 0.88 1.41 1.17 1.475 ;
      RECT 4.315 1.495 4.475 2.925 ;
      RECT 4.02 1.595 4.315 1.76 ;
      RECT 4.475 1.595 4.795 1.76 ;
      RECT 0.39 1.6 0.65 1.87 ;
      RECT 2.79 1.6 4.02 1.76 ;
      RECT 4.795 1.6 5.725 1.76 ;
      RECT 2.79 1.76 2.95 1.885 ;
      RECT 0.375 1.87 0.665 2.16 ;
      RECT 2.575 1.885 2.735 2.145 ;
      RECT 2.735 1.885 2.95 2.095 ;
      RECT 1.56 1.935 1.925 2.07 ;
      RECT 3.825 1.96 4.135 2.12 ;
      RECT 5.45 2.005 5.74 2.295 ;
      RECT 1.15 2.07 2.035 2.23 ;
      RECT 2.035 2.07 2.22 2.35 ;
      RECT 3.825 2.12 4.05 2.285 ;
      RECT 1.15 2.23 1.31 2.825 ;
      RECT 2.93 2.285 3.22 2.575 ;
      RECT 3.76 2.285 4.05 2.575 ;
      RECT 5.465 2.295 5.725 2.59 ;
      RECT 2.035 2.35 2.295 2.51 ;
      RECT 2.995 2.575 3.155 2.925 ;
      RECT 2.51 2.7 2.8 3.02 ;
      RECT 3.155 2.765 3.935 2.79 ;
      RECT 3.155 2.79 3.405 2.925 ;
      RECT 3.405 2.79 4.035 2.95 ;
      RECT 1.085 2.825 1.375 3.115 ;
      RECT 4.315 2.925 4.525 3.355 ;
      RECT 1.93 3.13 2.36 3.34 ;
      RECT 0.185 4 0.345 4.66 ;
      RECT 2.55 4.18 2.76 4.61 ;
      RECT 3.77 4.195 4.2 4.405 ;
      RECT 5.25 4.22 5.475 4.385 ;
      RECT 5.475 4.22 5.625 4.43 ;
      RECT 5.625 4.22 5.725 4.38 ;
      RECT 0.695 4.27 2.55 4.43 ;
      RECT 5.185 4.385 5.475 4.675 ;
      RECT 0.695 4.43 0.855 4.66 ;
      RECT 0.855 4.43 1.105 4.56 ;
      RECT 3.135 4.545 3.425 4.61 ;
      RECT 4.315 4.585 4.475 4.845 ;
      RECT 1.765 4.61 2.195 4.895 ;
      RECT 2.195 4.61 2.295 4.77 ;
      RECT 2.575 4.61 2.735 6.065 ;
      RECT 3.135 4.61 4.315 4.77 ;
      RECT 1.29 4.67 1.58 4.735 ;
      RECT 1.29 4.735 1.58 4.96 ;
      RECT 1.58 4.735 1.765 4.895 ;
      RECT 3.135 4.77 3.425 4.835 ;
      RECT 0.63 4.88 0.665 5.2 ;
      RECT 3.875 5.05 4.475 5.08 ;
      RECT 1.995 5.08 2.285 5.37 ;
      RECT 3.875 5.08 4.54 5.21 ;
      RECT 3.975 5.21 4.25 5.305 ;
      RECT 4.25 5.21 4.54 5.37 ;
      RECT 2.035 5.37 2.285 5.44 ;
      RECT 2.035 5.44 2.295 5.6 ;
      RECT 3.76 5.5 4.08 5.8 ;
      RECT 5.955 5.545 6.115 6.425 ;
      RECT 5.465 5.8 5.725 5.96 ;
      RECT 5.515 5.96 5.675 6.15 ;
      RECT 1.7 6.15 1.99 6.44 ;
      RECT 5.45 6.15 5.74 6.44 ;
      RECT 1.99 6.215 2.195 6.44 ;
      RECT 2.195 6.27 2.295 6.43 ;
      RECT 2.195 6.43 2.245 7.34 ;
      RECT 2.085 6.44 2.195 7.34 ;
      RECT 4.98 6.565 5.27 6.855 ;
      RECT 5.27 6.63 5.725 6.79 ;
      RECT 5.45 7.13 5.74 7.34 ;
    LAYER Metal2 ;
      RECT 0.42 0.56 1.625 0.76 ;
      RECT 2.885 0.56 4.29 0.76 ;
      RECT 4.995 0.56 5.935 0.76 ;
      RECT 5.935 0.56 6.135 0.75 ;
      RECT 5.935 0.75 6.295 0.95 ;
      RECT 0.42 0.76 0.62 3.57 ;
      RECT 3.59 1.065 3.79 1.43 ;
      RECT 5.495 1.065 5.695 2.295 ;
      RECT 0.925 1.185 1.125 2.66 ;
      RECT 3.385 1.23 3.59 1.43 ;
      RECT 3.385 1.43 3.585 2.87 ;
      RECT 2.885 1.58 3.175 1.78 ;
      RECT 2.975 1.78 3.175 2.575 ;
      RECT 3.805 2.285 4.005 4.67 ;
      RECT 1.125 2.46 2.555 2.66 ;
      RECT 2.555 2.46 2.755 4.47 ;
      RECT 1.085 2.87 1.375 3.07 ;
      RECT 3.18 2.87 3.585 3.07 ;
      RECT 1.13 3.07 1.33 4.43 ;
      RECT 3.18 3.07 3.38 4.59 ;
      RECT 2.04 3.09 2.24 4.715 ;
      RECT 4.275 3.11 4.61 3.31 ;
      RECT 4.41 3.31 4.61 4.59 ;
      RECT 4.005 4.155 4.125 4.45 ;
      RECT 5.23 4.385 5.43 4.59 ;
      RECT 1.13 4.43 1.535 4.63 ;
      RECT 2.975 4.59 3.425 4.715 ;
      RECT 4.295 4.59 4.61 4.79 ;
      RECT 5.025 4.59 5.43 4.79 ;
      RECT 1.335 4.63 1.535 6.195 ;
      RECT 3.76 4.67 4.05 4.96 ;
      RECT 2.04 4.715 2.24 5.37 ;
      RECT 2.24 4.715 3.425 4.79 ;
      RECT 2.24 4.79 3.175 4.915 ;
      RECT 4.295 4.79 4.495 5.78 ;
      RECT 5.025 4.79 5.225 6.855 ;
      RECT 3.805 4.96 4.005 5.795 ;
      RECT 4.295 5.78 5.025 5.98 ;
      RECT 5.495 6.15 5.695 7.42 ;
      RECT 1.335 6.195 1.99 6.395 ;
    LAYER Via1 ;
      RECT 6.055 0.755 6.245 0.945 ;
      RECT 3.595 1.115 3.785 1.305 ;
      RECT 5.5 1.115 5.69 1.305 ;
      RECT 0.93 1.235 1.12 1.425 ;
      RECT 2.365 1.44 2.555 1.63 ;
      RECT 0.425 1.92 0.615 2.11 ;
      RECT 5.5 2.055 5.69 2.245 ;
      RECT 2.98 2.335 3.17 2.525 ;
      RECT 3.81 2.335 4 2.525 ;
      RECT 2.56 2.75 2.75 2.94 ;
      RECT 1.135 2.875 1.325 3.065 ;
      RECT 6.055 2.875 6.245 3.065 ;
      RECT 4.325 3.115 4.515 3.305 ;
      RECT 2.045 3.14 2.235 3.33 ;
      RECT 3.885 4.205 4.075 4.395 ;
      RECT 2.56 4.23 2.75 4.42 ;
      RECT 5.235 4.435 5.425 4.625 ;
      RECT 3.185 4.595 3.375 4.785 ;
      RECT 1.34 4.72 1.53 4.91 ;
      RECT 0.425 4.945 0.615 5.135 ;
      RECT 6.055 4.945 6.245 5.135 ;
      RECT 2.045 5.13 2.235 5.32 ;
      RECT 4.3 5.13 4.49 5.32 ;
      RECT 3.81 5.555 4 5.745 ;
      RECT 1.75 6.2 1.94 6.39 ;
      RECT 5.5 6.2 5.69 6.39 ;
      RECT 5.03 6.615 5.22 6.805 ;
      RECT 5.5 7.18 5.69 7.37 ;
    LAYER Via2 ;
      RECT 3.81 4.72 4 4.91 ;
  END
END lsup_xc_1

END LIBRARY
