################################################################
# garbled.lef  two macros, one with a broken SIZE line
################################################################
VERSION 5.7 ;

MACRO case_inv_good
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END case_inv_good

MACRO case_inv_garbled
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY ;
  SITE unithd ;
END case_inv_garbled

END LIBRARY
