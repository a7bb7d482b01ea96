VERSION 5.7 ;
SITE unit
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END unit
MACRO narrow
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
  END A
END narrow
MACRO wide
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unit ;
END wide
MACRO garbled
  CLASS CORE ;
  SIZE 1.380 BY ;
  SITE unit ;
END garbled
END LIBRARY
