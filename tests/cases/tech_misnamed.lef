# tech_misnamed.lef  a layer closed under another name
VERSION 5.7 ;

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
END m2

END LIBRARY
