VERSION 5.7 ;
MACRO vref
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
END vref
END LIBRARY
