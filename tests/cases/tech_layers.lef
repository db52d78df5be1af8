# tech_layers.lef  two routing layers and a cut, one line commented out
VERSION 5.7 ;

UNITS
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS

LAYER poly
  TYPE MASTERSLICE ;
END poly

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.16 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.18
     WIDTH 3 0.28 ;
  PROPERTY LEF58_TYPE "TYPE ROUTING ; WIDTH 9 ;" ;
  THICKNESS 0.4 ;
  RESISTANCE RPERSQ 0.135 ;
  CAPACITANCE CPERSQDIST 3.49E-05 ;
  EDGECAPACITANCE 3.16E-05 ;
END m1

LAYER v1
  TYPE CUT ;
  WIDTH 0.19 ;
  #RESISTANCE 0.68 ;
  RESISTANCE 20 ;
END v1

LAYER m2
  TYPE ROUTING ;
  WIDTH 0.2 ; # a comment after a statement
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE CPERSQDIST 1.81E-05 ;
  EDGECAPACITANCE 4.47E-05 ;
END m2

END LIBRARY
