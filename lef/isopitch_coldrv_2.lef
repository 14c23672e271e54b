VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isopitch_coldrv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isopitch_coldrv_2 0 0 ;
  SIZE 5.76 BY 3.84 ;
  SYMMETRY X Y ;
  SITE IsopitchSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.38 1.53 2.19 1.83 ;
      LAYER Metal2 ;
        RECT 1.64 1.58 2.44 1.78 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.4 1.53 2.955 1.83 ;
        RECT 2.7 1.83 2.91 2.01 ;
        RECT 1.125 2.01 1.68 2.31 ;
        RECT 2.655 2.01 3.21 2.31 ;
        RECT 4.185 2.01 5.25 2.31 ;
        RECT 1.17 2.31 1.38 2.49 ;
        RECT 4.23 2.31 4.44 2.49 ;
        RECT 1.125 2.49 1.425 2.79 ;
        RECT 4.185 2.49 4.485 2.79 ;
        RECT 1.17 2.79 1.38 2.97 ;
        RECT 1.125 2.97 1.425 3.27 ;
      LAYER Metal2 ;
        RECT 0.155 0.575 0.355 1.1 ;
        RECT 2.705 1.055 2.905 1.825 ;
        RECT 0.11 1.1 2.705 1.3 ;
        RECT 2.905 1.1 2.95 1.3 ;
        RECT 0.155 1.3 0.355 2.54 ;
        RECT 0.11 2.54 4.48 2.74 ;
        RECT 0.155 2.74 0.355 2.785 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.185 0.57 4.485 0.87 ;
        RECT 4.23 0.87 4.44 1.05 ;
        RECT 4.185 1.05 4.485 1.35 ;
        RECT 0.615 2.49 0.915 2.79 ;
        RECT 3.675 2.49 3.975 2.79 ;
        RECT 0.66 2.79 0.87 2.97 ;
        RECT 3.72 2.79 3.93 2.97 ;
        RECT 0.615 2.97 0.915 3.27 ;
        RECT 3.675 2.97 3.975 3.27 ;
      LAYER Metal2 ;
        RECT 4.745 1.055 4.945 1.1 ;
        RECT 4.19 1.1 4.99 1.3 ;
        RECT 4.745 1.3 4.945 3.265 ;
        RECT 0.62 3.02 4.745 3.22 ;
        RECT 4.945 3.02 4.99 3.22 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 1.635 2.49 1.935 2.79 ;
        RECT 2.655 2.49 2.955 2.79 ;
        RECT 4.695 2.49 4.995 2.79 ;
        RECT 1.68 2.79 1.89 2.97 ;
        RECT 2.7 2.79 2.91 2.97 ;
        RECT 4.74 2.79 4.95 2.97 ;
        RECT 1.635 2.97 1.935 3.27 ;
        RECT 2.655 2.97 2.955 3.27 ;
        RECT 4.695 2.97 4.995 3.27 ;
        RECT 1.68 3.27 1.89 3.45 ;
        RECT 2.7 3.27 2.91 3.45 ;
        RECT 4.74 3.27 4.95 3.45 ;
        RECT 1.635 3.45 1.935 3.75 ;
        RECT 2.655 3.45 2.955 3.75 ;
        RECT 4.695 3.45 4.995 3.75 ;
      LAYER Metal2 ;
        RECT 0 3.535 5.76 4.145 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 0.09 1.425 0.39 ;
        RECT 2.145 0.09 2.445 0.39 ;
        RECT 3.165 0.09 3.465 0.39 ;
        RECT 5.205 0.09 5.505 0.39 ;
        RECT 1.17 0.39 1.38 0.57 ;
        RECT 2.19 0.39 2.4 0.57 ;
        RECT 3.21 0.39 3.42 0.57 ;
        RECT 5.25 0.39 5.46 0.57 ;
        RECT 1.125 0.57 1.425 0.87 ;
        RECT 2.145 0.57 2.445 0.87 ;
        RECT 3.165 0.57 3.465 0.87 ;
        RECT 5.205 0.57 5.505 0.87 ;
        RECT 1.17 0.87 1.38 1.05 ;
        RECT 2.19 0.87 2.4 1.05 ;
        RECT 3.21 0.87 3.42 1.05 ;
        RECT 5.25 0.87 5.46 1.05 ;
        RECT 1.125 1.05 1.425 1.35 ;
        RECT 2.145 1.05 2.445 1.35 ;
        RECT 3.165 1.05 3.465 1.35 ;
        RECT 5.205 1.05 5.505 1.35 ;
      LAYER Metal2 ;
        RECT 0 -0.305 5.76 0.305 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.615 0.57 0.915 0.87 ;
      RECT 1.635 0.57 1.935 0.87 ;
      RECT 2.655 0.57 2.955 0.87 ;
      RECT 0.66 0.87 0.87 1.05 ;
      RECT 1.68 0.87 1.89 1.05 ;
      RECT 2.7 0.87 2.91 1.05 ;
      RECT 0.615 1.05 0.915 1.35 ;
      RECT 1.635 1.05 1.935 1.35 ;
      RECT 2.655 1.05 2.955 1.35 ;
      RECT 0.66 1.35 0.87 2.01 ;
      RECT 0.615 1.53 0.66 1.83 ;
      RECT 0.87 1.53 1.17 1.83 ;
      RECT 3.165 1.53 3.72 1.83 ;
      RECT 3.93 1.53 4.74 1.83 ;
      RECT 4.95 1.53 5.505 1.83 ;
      RECT 0.615 2.01 0.915 2.31 ;
      RECT 2.145 2.01 2.445 2.31 ;
      RECT 3.42 2.01 3.975 2.31 ;
      RECT 2.19 2.31 2.4 2.49 ;
      RECT 2.145 2.49 2.445 2.79 ;
      RECT 5.205 2.49 5.505 2.79 ;
      RECT 2.19 2.79 2.4 2.97 ;
      RECT 5.25 2.79 5.46 2.97 ;
      RECT 2.145 2.97 2.445 3.27 ;
      RECT 5.205 2.97 5.505 3.27 ;
    LAYER Metal2 ;
      RECT 3.215 0.575 3.415 1.1 ;
      RECT 3.725 0.575 3.925 0.62 ;
      RECT 5.255 0.575 5.455 2.785 ;
      RECT 0.62 0.62 2.44 0.82 ;
      RECT 2.66 0.62 3.215 0.82 ;
      RECT 3.415 0.62 3.46 0.82 ;
      RECT 3.68 0.62 5.255 0.82 ;
      RECT 5.455 0.62 5.5 0.82 ;
      RECT 3.725 0.82 3.925 1.345 ;
      RECT 3.17 1.1 3.725 1.3 ;
      RECT 3.925 1.1 3.97 1.3 ;
      RECT 3.215 1.3 3.415 1.825 ;
      RECT 1.175 1.535 1.375 2.06 ;
      RECT 4.235 1.535 4.435 1.58 ;
      RECT 3.68 1.58 4.48 1.78 ;
      RECT 4.235 1.78 4.435 2.305 ;
      RECT 0.62 2.06 4.235 2.26 ;
      RECT 4.435 2.06 4.48 2.26 ;
      RECT 1.175 2.26 1.375 2.305 ;
  END
END isopitch_coldrv_2

END LIBRARY
