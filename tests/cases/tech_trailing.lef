# tech_trailing.lef  a sheet resistance followed by a second number
VERSION 5.7 ;

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 0.3 ;
END m1

END LIBRARY
