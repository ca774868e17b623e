VERSION 5.7 ;
MACRO vref
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
  PIN vref
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.000 1.000 2.000 2.000 ;
    END
  END vref
  PIN ibias
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 3.000 1.000 4.000 2.000 ;
    END
  END ibias
END vref
END LIBRARY
