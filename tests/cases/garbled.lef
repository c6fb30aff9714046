VERSION 5.7 ;
MACRO egmull__broken_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
END egmull__broken_1
END LIBRARY
