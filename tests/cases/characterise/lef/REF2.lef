VERSION 5.8 ;
MACRO REF2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.40 BY 5.04 ;
  SITE kodyn_site ;
END REF2
END LIBRARY
