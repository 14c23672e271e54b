VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO narrow_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN narrow_1 0 0 ;
  SIZE 1.445 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.41 1.49 0.75 1.94 ;
    END
  END A
END narrow_1

MACRO wide_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wide_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END wide_2

END LIBRARY
