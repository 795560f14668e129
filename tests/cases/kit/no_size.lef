# LEF whose second macro has no SIZE
VERSION 5.7 ;

MACRO case_a
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END case_a

MACRO case_b
  CLASS CORE ;
  ORIGIN 0 0 ;
END case_b

END LIBRARY
