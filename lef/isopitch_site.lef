VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE IsopitchSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.84 ;
END IsopitchSite

END LIBRARY
