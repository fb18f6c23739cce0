# Test view: the SIZE line of ifx_einvn_1 as the synthesiser writes it.
VERSION 5.8 ;

MACRO ifx_einvn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SITE CoreSite ;
END ifx_einvn_1

END LIBRARY
