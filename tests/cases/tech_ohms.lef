# tech_ohms.lef  resistance units the reader does not take
VERSION 5.7 ;

UNITS
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE KOHMS 1 ;
END UNITS

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
END m1

END LIBRARY
