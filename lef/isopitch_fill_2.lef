VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isopitch_fill_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isopitch_fill_2 0 0 ;
  SIZE 0.96 BY 3.84 ;
  SYMMETRY X Y ;
  SITE IsopitchSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 3.45 0.39 3.75 ;
      LAYER Metal2 ;
        RECT 0 3.535 0.96 4.145 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.09 0.39 0.39 ;
      LAYER Metal2 ;
        RECT 0 -0.305 0.96 0.305 ;
    END
  END VSS
END isopitch_fill_2

END LIBRARY
