VERSION 5.7 ;
SITE vbsite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END vbsite
END LIBRARY
