VERSION 5.8 ;
MACRO INV
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SITE kodyn_site ;
END INV
END LIBRARY
