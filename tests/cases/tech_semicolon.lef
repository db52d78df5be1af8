# tech_semicolon.lef  a statement without its semicolon
VERSION 5.7 ;

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125
END m1

END LIBRARY
