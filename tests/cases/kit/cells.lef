# Two macros in the kit's layout
VERSION 5.8 ;

SITE coreSite
 CLASS CORE ;
 SIZE 0.054 BY 0.270 ;
END coreSite

MACRO INVa
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INVa 0 0 ;
  SIZE 0.162 BY 0.27 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
  END A
END INVa

MACRO NOSIZEa
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
END NOSIZEa

MACRO GARBLEDa
  CLASS CORE ;
  SIZE 0.162 0.27 ;
END GARBLEDa

MACRO OPENa
  CLASS CORE ;
