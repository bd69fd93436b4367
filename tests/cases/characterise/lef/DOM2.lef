VERSION 5.8 ;
MACRO DOM2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.40 BY 5.04 ;
  SITE kodyn_site ;
END DOM2
END LIBRARY
