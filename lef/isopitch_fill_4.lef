VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isopitch_fill_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isopitch_fill_4 0 0 ;
  SIZE 1.92 BY 3.84 ;
  SYMMETRY X Y ;
  SITE IsopitchSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 3.45 0.39 3.75 ;
        RECT 1.05 3.45 1.35 3.75 ;
      LAYER Metal2 ;
        RECT 0 3.535 1.92 4.145 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.09 0.39 0.39 ;
        RECT 1.05 0.09 1.35 0.39 ;
      LAYER Metal2 ;
        RECT 0 -0.305 1.92 0.305 ;
    END
  END VSS
END isopitch_fill_4

END LIBRARY
