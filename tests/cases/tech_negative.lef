# tech_negative.lef  a negative area capacitance
VERSION 5.7 ;

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST -2.5E-05 ;
END m1

END LIBRARY
