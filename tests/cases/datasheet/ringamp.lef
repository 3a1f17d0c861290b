VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ringamp
  CLASS BLOCK ;
  FOREIGN ringamp ;
  ORIGIN 0.300 0.585 ;
  SIZE 22.380 BY 25.430 ;
  PIN in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.300 11.910 0.255 12.170 ;
    END
  END in
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.710 11.540 22.080 12.540 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT -0.300 23.845 22.080 24.845 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT -0.300 -0.585 22.080 0.415 ;
    END
  END vss
END ringamp
END LIBRARY
