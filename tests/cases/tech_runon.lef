# tech_runon.lef  a missing semicolon that runs into the next layer
VERSION 5.7 ;

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125
END m1

LAYER m2
  TYPE ROUTING ;
  WIDTH 0.14 ;
END m2

END LIBRARY
