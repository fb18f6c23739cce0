# Test view: the SIZE line of ifx_fsf1_1 as the synthesiser writes it.
VERSION 5.8 ;

MACRO ifx_fsf1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SITE CoreSite ;
END ifx_fsf1_1

END LIBRARY
