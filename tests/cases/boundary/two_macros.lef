VERSION 5.7 ;
MACRO tile
  ORIGIN 1.000 2.000 ;
  SIZE 10.000 BY 8.000 ;
END tile
MACRO other
  ORIGIN 0.000 0.000 ;
  SIZE 4.000 BY 4.000 ;
END other
END LIBRARY
