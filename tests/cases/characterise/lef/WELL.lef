VERSION 5.8 ;
MACRO WELL
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SITE kodyn_site ;
END WELL
END LIBRARY
