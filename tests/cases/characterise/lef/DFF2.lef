VERSION 5.8 ;
MACRO DFF2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 14.4 BY 5.04 ;
  SITE kodyn_site ;
END DFF2
END LIBRARY
