# small.lef  Hand-written LEF for the kit pair bench tests

VERSION 5.7 ;
BUSBITCHARS "[]" ;

PROPERTYDEFINITIONS
  MACRO DemoDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO demo_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
  END A
END demo_inv_1

MACRO demo_fa_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.780 ;
  SYMMETRY X Y ;
END demo_fa_1

END LIBRARY
