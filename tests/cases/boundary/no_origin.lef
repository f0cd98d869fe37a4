VERSION 5.7 ;
MACRO tile
  CLASS BLOCK ;
  FOREIGN tile ;
  SIZE 10.000 BY 8.000 ;
END tile
END LIBRARY
