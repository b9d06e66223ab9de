VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ys_th22_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ys_th22_1 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ys_site ;
END ys_th22_1

END LIBRARY
