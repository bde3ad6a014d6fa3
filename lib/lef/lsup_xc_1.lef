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
        RECT 6.005 0.705 6.295 0.77 ;
        RECT 5.955 0.77 6.295 0.995 ;
        RECT 5.955 0.995 6.23 1.295 ;
        RECT 5.955 1.295 6.115 2.825 ;
        RECT 0.39 1.6 0.65 1.87 ;
        RECT 0.375 1.87 0.665 2.16 ;
        RECT 5.955 2.825 6.295 3.055 ;
        RECT 6.005 3.055 6.295 3.115 ;
        RECT 0.375 4.88 0.665 5.2 ;
        RECT 6.005 4.895 6.295 4.96 ;
        RECT 5.955 4.96 6.295 5.185 ;
        RECT 5.955 5.185 6.23 5.495 ;
        RECT 5.955 5.495 6.115 6.425 ;
      LAYER Metal2 ;
        RECT 5.025 0.56 6.135 0.75 ;
        RECT 0.42 0.75 6.295 0.76 ;
        RECT 0.42 0.76 0.62 5.185 ;
        RECT 0.62 0.76 5.225 0.95 ;
        RECT 5.935 0.76 6.295 0.95 ;
        RECT 6.05 2.825 6.25 5.185 ;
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
        RECT 2.005 1.455 2.325 1.745 ;
        RECT 3.405 2.79 4.035 2.95 ;
        RECT 3.135 2.825 3.405 2.95 ;
        RECT 3.135 2.95 3.425 3.115 ;
        RECT 3.425 2.95 3.935 3.05 ;
      LAYER Metal2 ;
        RECT 2.02 1.5 2.56 1.7 ;
        RECT 2.36 1.7 2.56 2.05 ;
        RECT 2.36 2.05 3.18 2.25 ;
        RECT 3.18 2.05 3.38 3.115 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.185 0.22 0.345 1.36 ;
      RECT 1.56 0.22 1.72 1.935 ;
      RECT 5.515 0.22 5.675 0.77 ;
      RECT 3.825 0.77 4.635 0.93 ;
      RECT 4.635 0.77 4.795 1.13 ;
      RECT 5.465 0.77 5.725 1.065 ;
      RECT 3.825 0.93 4.035 1.13 ;
      RECT 5.45 1.065 5.74 1.355 ;
      RECT 0.695 1.1 0.855 1.41 ;
      RECT 3.825 1.13 4.135 1.29 ;
      RECT 4.635 1.13 5 1.185 ;
      RECT 0.855 1.185 1.17 1.41 ;
      RECT 4.635 1.185 5.065 1.29 ;
      RECT 4.775 1.29 5.065 1.475 ;
      RECT 0.88 1.41 1.17 1.475 ;
      RECT 4.25 1.455 4.54 1.595 ;
      RECT 2.93 1.595 3.22 1.885 ;
      RECT 4.25 1.595 4.59 1.66 ;
      RECT 5.25 1.6 5.725 1.76 ;
      RECT 2.575 1.66 2.93 1.82 ;
      RECT 4.25 1.66 5.25 1.745 ;
      RECT 4.315 1.745 5.25 1.82 ;
      RECT 5.25 1.76 5.625 1.82 ;
      RECT 2.575 1.82 2.735 2.145 ;
      RECT 4.315 1.82 4.475 2.925 ;
      RECT 1.56 1.935 1.97 2.095 ;
      RECT 1.97 1.935 2.13 2.07 ;
      RECT 3.825 1.96 4.135 2.12 ;
      RECT 5.45 2.005 5.74 2.295 ;
      RECT 1.97 2.07 2.195 2.35 ;
      RECT 3.825 2.12 4.035 2.285 ;
      RECT 3.545 2.285 4.035 2.51 ;
      RECT 5.465 2.295 5.725 2.59 ;
      RECT 1.765 2.35 2.295 2.415 ;
      RECT 1.495 2.415 2.295 2.51 ;
      RECT 1.495 2.51 1.785 2.705 ;
      RECT 1.785 2.51 2.195 2.64 ;
      RECT 3.545 2.51 3.835 2.575 ;
      RECT 2.51 2.685 2.8 3.005 ;
      RECT 4.315 2.925 4.525 3.355 ;
      RECT 1.95 3.13 2.38 3.34 ;
      RECT 0.185 4 0.345 4.66 ;
      RECT 3.77 4.195 4.2 4.405 ;
      RECT 2.575 4.22 2.735 6.065 ;
      RECT 5.465 4.22 5.725 4.545 ;
      RECT 0.88 4.385 1.17 4.675 ;
      RECT 1.7 4.385 1.99 4.675 ;
      RECT 4.775 4.385 5.065 4.585 ;
      RECT 0.695 4.4 0.88 4.66 ;
      RECT 1.99 4.45 2.195 4.61 ;
      RECT 4.635 4.45 4.775 4.585 ;
      RECT 3.135 4.545 3.425 4.61 ;
      RECT 5.45 4.545 5.74 4.835 ;
      RECT 4.315 4.585 5.065 4.675 ;
      RECT 1.99 4.61 2.295 4.77 ;
      RECT 3.135 4.61 4.315 4.77 ;
      RECT 1.765 4.675 1.99 4.77 ;
      RECT 4.315 4.675 4.475 4.845 ;
      RECT 4.475 4.675 4.795 4.77 ;
      RECT 3.135 4.77 3.425 4.835 ;
      RECT 1.085 4.895 1.375 4.96 ;
      RECT 1.085 4.96 2.38 5.12 ;
      RECT 2.38 4.96 2.575 5.135 ;
      RECT 3.875 5.05 4.475 5.08 ;
      RECT 3.875 5.08 4.54 5.21 ;
      RECT 1.085 5.12 1.375 5.185 ;
      RECT 3.975 5.21 4.25 5.305 ;
      RECT 4.25 5.21 4.54 5.37 ;
      RECT 2.02 5.305 2.31 5.625 ;
      RECT 3.76 5.5 4.08 5.8 ;
      RECT 5.45 5.72 5.74 6.04 ;
      RECT 1.7 6.15 1.99 6.44 ;
      RECT 1.99 6.215 2.195 6.44 ;
      RECT 2.195 6.27 2.295 6.43 ;
      RECT 2.195 6.43 2.245 7.34 ;
      RECT 2.085 6.44 2.195 7.34 ;
      RECT 4.98 6.565 5.27 6.855 ;
      RECT 5.27 6.63 5.725 6.79 ;
      RECT 5.45 7.13 5.74 7.34 ;
    LAYER Metal2 ;
      RECT 5.495 1.065 5.695 2.295 ;
      RECT 0.925 1.185 1.125 2.115 ;
      RECT 4.82 1.185 5.02 4.675 ;
      RECT 3.385 1.5 3.585 1.84 ;
      RECT 3.585 1.5 4.54 1.7 ;
      RECT 2.93 1.64 3.385 1.84 ;
      RECT 1.125 1.915 1.95 2.115 ;
      RECT 1.95 1.915 2.15 2.66 ;
      RECT 0.925 2.115 1.33 2.25 ;
      RECT 1.13 2.25 1.33 3.28 ;
      RECT 3.59 2.285 3.79 4.1 ;
      RECT 1.54 2.415 1.74 5.945 ;
      RECT 2.15 2.46 2.555 2.66 ;
      RECT 2.555 2.46 2.755 2.99 ;
      RECT 2.065 3.09 2.265 3.485 ;
      RECT 4.275 3.11 4.61 3.31 ;
      RECT 0.925 3.28 1.33 3.48 ;
      RECT 4.41 3.31 4.61 4.59 ;
      RECT 0.925 3.48 1.125 4.895 ;
      RECT 2.065 3.485 2.56 3.685 ;
      RECT 2.36 3.685 2.56 5.365 ;
      RECT 3.59 4.1 4.005 4.155 ;
      RECT 3.59 4.155 4.125 4.3 ;
      RECT 3.805 4.3 4.125 4.45 ;
      RECT 1.74 4.43 1.99 4.63 ;
      RECT 3.805 4.45 4.005 4.67 ;
      RECT 2.56 4.59 3.425 4.79 ;
      RECT 4.295 4.59 4.61 4.79 ;
      RECT 5.23 4.59 5.43 4.94 ;
      RECT 5.43 4.59 5.74 4.79 ;
      RECT 3.76 4.67 4.05 4.96 ;
      RECT 4.295 4.79 4.495 5.78 ;
      RECT 0.925 4.895 1.13 5.14 ;
      RECT 1.13 4.895 1.33 5.185 ;
      RECT 5.025 4.94 5.43 5.14 ;
      RECT 3.805 4.96 4.005 5.795 ;
      RECT 5.025 5.14 5.225 6.855 ;
      RECT 2.02 5.365 2.56 5.565 ;
      RECT 5.495 5.735 5.695 7.42 ;
      RECT 4.295 5.78 5.025 5.98 ;
      RECT 1.54 5.945 1.945 6.145 ;
      RECT 1.745 6.145 1.945 6.44 ;
    LAYER Via1 ;
      RECT 6.055 0.755 6.245 0.945 ;
      RECT 5.5 1.115 5.69 1.305 ;
      RECT 0.93 1.235 1.12 1.425 ;
      RECT 4.825 1.235 5.015 1.425 ;
      RECT 2.07 1.505 2.26 1.695 ;
      RECT 4.3 1.505 4.49 1.695 ;
      RECT 2.98 1.645 3.17 1.835 ;
      RECT 0.425 1.92 0.615 2.11 ;
      RECT 5.5 2.055 5.69 2.245 ;
      RECT 3.595 2.335 3.785 2.525 ;
      RECT 1.545 2.465 1.735 2.655 ;
      RECT 2.56 2.75 2.75 2.94 ;
      RECT 3.185 2.875 3.375 3.065 ;
      RECT 6.055 2.875 6.245 3.065 ;
      RECT 4.325 3.115 4.515 3.305 ;
      RECT 2.07 3.14 2.26 3.33 ;
      RECT 3.885 4.205 4.075 4.395 ;
      RECT 0.93 4.435 1.12 4.625 ;
      RECT 1.75 4.435 1.94 4.625 ;
      RECT 4.825 4.435 5.015 4.625 ;
      RECT 3.185 4.595 3.375 4.785 ;
      RECT 5.5 4.595 5.69 4.785 ;
      RECT 0.425 4.945 0.615 5.135 ;
      RECT 1.135 4.945 1.325 5.135 ;
      RECT 6.055 4.945 6.245 5.135 ;
      RECT 4.3 5.13 4.49 5.32 ;
      RECT 2.07 5.37 2.26 5.56 ;
      RECT 3.81 5.555 4 5.745 ;
      RECT 5.5 5.785 5.69 5.975 ;
      RECT 1.75 6.2 1.94 6.39 ;
      RECT 5.03 6.615 5.22 6.805 ;
      RECT 5.5 7.18 5.69 7.37 ;
    LAYER Via2 ;
      RECT 3.81 4.72 4 4.91 ;
  END
END lsup_xc_1

END LIBRARY
