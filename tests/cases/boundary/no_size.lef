VERSION 5.7 ;
MACRO tile
  CLASS BLOCK ;
  FOREIGN tile ;
  ORIGIN 1.000 2.000 ;
END tile
END LIBRARY
