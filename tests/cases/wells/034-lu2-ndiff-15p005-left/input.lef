VERSION 5.8 ;
SITE unit12t
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END unit12t
MACRO orl12t__tap_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.460 BY 4.080 ;
  SITE unit12t ;
END orl12t__tap_1
MACRO lu_fill
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 15.180 BY 4.080 ;
  SITE unit12t ;
END lu_fill
MACRO lu_diff
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 15.180 BY 4.080 ;
  SITE unit12t ;
END lu_diff
END LIBRARY
