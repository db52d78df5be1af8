# tech_zero.lef  a routing layer without fringe capacitance
VERSION 5.7 ;

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 2.5E-05 ;
  EDGECAPACITANCE 0 ;
END m1

END LIBRARY
