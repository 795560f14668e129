# LEF with a SIZE line that lacks BY at line 6
VERSION 5.7 ;

MACRO case_a
  CLASS CORE ;
  SIZE 1.44 3.78 ;
END case_a

END LIBRARY
