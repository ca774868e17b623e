VERSION 5.7 ;
MACRO vref
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 1.000 1.000 2.000 2.000 ;
    END
  END vdd
  PIN en
    PORT
      LAYER met3 ;
        RECT 3.000 1.000 4.000 2.000 ;
    END
  END en
END vref
END LIBRARY
