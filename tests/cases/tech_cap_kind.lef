# tech_cap_kind.lef  a capacitance that is not given per square
VERSION 5.7 ;

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE PERDIST 2.5E-05 ;
END m1

END LIBRARY
