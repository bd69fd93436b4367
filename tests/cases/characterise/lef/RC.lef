# RC test cell outline
MACRO RC
  CLASS CORE ;
  SIZE 0.48 BY 5.04 ;
END RC
