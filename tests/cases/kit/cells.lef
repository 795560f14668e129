# Small LEF for the area tests
VERSION 5.7 ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO case_a
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
  END A
END case_a

MACRO case_b
  CLASS CORE ;
  # SIZE 9 BY 9 ;
  SIZE 2.88 BY 3.78 ;
  PROPERTY CatenaDesignType "deviceLevel" ;
END case_b

END LIBRARY
