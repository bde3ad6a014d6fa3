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
    PORT
      LAYER Metal1 ;
        RECT 0.85 0.635 1.01 1.175 ;
        RECT 1.01 0.735 1.13 1.175 ;
        RECT 2.335 1.11 2.625 1.4 ;
        RECT 0.85 1.175 2.335 1.335 ;
        RECT 0.97 1.335 1.13 2.595 ;
        RECT 2.335 1.955 2.685 2.215 ;
        RECT 2.375 2.68 2.585 3.11 ;
        RECT 2.375 4.57 2.585 5 ;
      LAYER Metal2 ;
        RECT 2.335 1.11 2.625 1.4 ;
        RECT 2.38 1.4 2.58 4.86 ;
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
    PORT
      LAYER Metal1 ;
        RECT 2.855 1.015 3.145 1.305 ;
        RECT 3.145 1.08 4.51 1.24 ;
        RECT 5.495 5.45 5.785 5.74 ;
        RECT 5.495 5.74 5.72 6.04 ;
        RECT 1.86 5.88 5.495 6.04 ;
        RECT 2.855 6.695 3.145 6.76 ;
        RECT 5.495 6.695 5.785 6.985 ;
        RECT 2.855 6.76 5.495 6.92 ;
        RECT 2.855 6.92 3.145 6.985 ;
      LAYER Metal2 ;
        RECT 2.855 1.015 3.145 1.305 ;
        RECT 2.9 1.305 3.1 6.695 ;
        RECT 5.495 5.45 5.785 5.74 ;
        RECT 5.54 5.74 5.74 6.695 ;
        RECT 2.855 6.695 3.145 6.985 ;
        RECT 5.495 6.695 5.785 6.985 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.22 0.61 0.59 ;
      RECT 1.175 0.22 1.465 0.265 ;
      RECT 1.845 0.22 2.135 0.265 ;
      RECT 5.495 0.22 5.785 0.265 ;
      RECT 5.015 0.695 5.305 0.985 ;
      RECT 1.775 0.735 2.205 0.945 ;
      RECT 5.305 0.76 6.16 0.92 ;
      RECT 0.22 0.915 0.65 1.125 ;
      RECT 6.44 1.125 6.6 2.215 ;
      RECT 6.6 1.43 6.985 1.72 ;
      RECT 4.7 1.445 4.86 1.59 ;
      RECT 3.16 1.495 4.7 1.59 ;
      RECT 1.775 1.565 2.205 1.59 ;
      RECT 5.795 1.565 6.225 1.775 ;
      RECT 1.775 1.59 4.7 1.655 ;
      RECT 4.7 1.59 4.86 1.705 ;
      RECT 1.775 1.655 2.205 1.775 ;
      RECT 2.205 1.655 3.32 1.75 ;
      RECT 1.845 1.775 2.135 2.23 ;
      RECT 3.57 1.91 3.835 1.94 ;
      RECT 3.835 1.91 4.51 2.07 ;
      RECT 3.545 1.94 3.835 2.23 ;
      RECT 5.015 1.94 5.305 2.165 ;
      RECT 5.305 2.005 5.8 2.165 ;
      RECT 5.8 2.005 6.06 2.42 ;
      RECT 0.325 2.105 0.755 2.315 ;
      RECT 5.015 2.165 5.305 2.23 ;
      RECT 3.61 2.23 3.77 2.42 ;
      RECT 1.72 2.42 2.12 2.58 ;
      RECT 3.57 2.42 4.51 2.58 ;
      RECT 5.8 2.42 6.16 2.58 ;
      RECT 1.72 2.58 2.02 2.835 ;
      RECT 0.28 2.64 0.67 2.8 ;
      RECT 6.415 2.7 6.625 3.13 ;
      RECT 1.175 2.77 1.465 2.835 ;
      RECT 4.055 2.77 4.345 2.835 ;
      RECT 5.015 2.77 5.305 2.93 ;
      RECT 0.28 2.8 0.57 3.09 ;
      RECT 1.175 2.835 1.465 3.06 ;
      RECT 1.465 2.835 2.02 2.995 ;
      RECT 3.66 2.835 5.015 2.93 ;
      RECT 3.56 2.93 5.015 2.995 ;
      RECT 5.015 2.93 5.305 3.06 ;
      RECT 3.56 2.995 4.345 3.06 ;
      RECT 3.56 3.06 4.28 3.09 ;
      RECT 0.28 3.09 0.44 3.56 ;
      RECT 1.86 4.22 4 4.38 ;
      RECT 4 4.22 4.16 4.48 ;
      RECT 5.8 4.22 6.16 4.38 ;
      RECT 1.91 4.38 2.07 4.57 ;
      RECT 5.8 4.38 6.06 4.57 ;
      RECT 6.415 4.5 6.625 4.93 ;
      RECT 1.845 4.57 2.135 4.86 ;
      RECT 5.495 4.57 5.785 4.86 ;
      RECT 5.785 4.57 6.06 4.795 ;
      RECT 3.475 4.66 3.905 4.87 ;
      RECT 1.175 4.985 1.465 5.275 ;
      RECT 5.015 4.985 5.305 5.275 ;
      RECT 1.465 5.05 2.12 5.21 ;
      RECT 3.905 5.05 4.255 5.31 ;
      RECT 5.305 5.05 6.16 5.21 ;
      RECT 1.845 5.4 2.135 5.465 ;
      RECT 2.4 5.415 2.56 5.465 ;
      RECT 1.845 5.465 3.72 5.515 ;
      RECT 1.845 5.515 3.16 5.625 ;
      RECT 3.16 5.515 3.82 5.675 ;
      RECT 1.845 5.625 2.135 5.69 ;
      RECT 2.4 5.625 2.56 5.675 ;
      RECT 0.395 6.215 0.685 6.28 ;
      RECT 6.695 6.215 6.985 6.505 ;
      RECT 0.395 6.28 6.695 6.44 ;
      RECT 0.395 6.44 0.685 6.505 ;
    LAYER Metal2 ;
      RECT 1.175 -0.025 1.465 0.265 ;
      RECT 1.845 -0.025 2.135 0.265 ;
      RECT 5.495 -0.025 5.785 0.265 ;
      RECT 1.22 0.265 1.42 2.77 ;
      RECT 1.89 0.265 2.09 0.985 ;
      RECT 5.54 0.265 5.74 4.57 ;
      RECT 5.015 0.695 5.305 0.985 ;
      RECT 0.36 0.92 0.65 1.12 ;
      RECT 5.06 0.985 5.26 1.94 ;
      RECT 0.44 1.12 0.64 6.215 ;
      RECT 6.695 1.43 6.985 1.72 ;
      RECT 1.89 1.525 2.09 1.94 ;
      RECT 5.74 1.57 6.15 1.77 ;
      RECT 6.74 1.72 6.94 6.215 ;
      RECT 1.845 1.94 2.135 2.23 ;
      RECT 3.545 1.94 3.835 2.645 ;
      RECT 5.015 1.94 5.305 2.23 ;
      RECT 1.89 2.23 2.09 4.57 ;
      RECT 5.06 2.23 5.26 2.77 ;
      RECT 3.59 2.645 3.79 4.91 ;
      RECT 1.175 2.77 1.465 3.06 ;
      RECT 4.055 2.77 4.345 3.06 ;
      RECT 5.015 2.77 5.305 3.06 ;
      RECT 6.375 2.815 6.74 3.015 ;
      RECT 1.22 3.06 1.42 4.985 ;
      RECT 4.1 3.06 4.3 5.08 ;
      RECT 5.06 3.06 5.26 4.985 ;
      RECT 1.845 4.57 2.135 4.86 ;
      RECT 5.495 4.57 5.785 4.86 ;
      RECT 6.375 4.615 6.74 4.815 ;
      RECT 1.89 4.86 2.09 5.4 ;
      RECT 1.175 4.985 1.465 5.275 ;
      RECT 5.015 4.985 5.305 5.275 ;
      RECT 3.935 5.08 4.3 5.28 ;
      RECT 1.22 5.275 1.42 7.705 ;
      RECT 1.845 5.4 2.135 5.69 ;
      RECT 0.395 6.215 0.685 6.505 ;
      RECT 6.695 6.215 6.985 6.505 ;
  END
END lsup_xc_1

END LIBRARY
