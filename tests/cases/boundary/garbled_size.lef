VERSION 5.7 ;
MACRO tile
  CLASS BLOCK ;
  FOREIGN tile ;
  ORIGIN 1.000 2.000 ;
  SIZE 10.000 BY eight ;
END tile
END LIBRARY
