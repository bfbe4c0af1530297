# a made-up abstract of a 10 by 20 um block, for tests/test_datasheet.py
VERSION 5.8 ;
MACRO smidge_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10.000 BY 20.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 8.000 0.000 9.000 20.000 ;
    END
  END VDD
  PIN IOUT1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 9.000 5.000 10.000 5.500 ;
    END
  END IOUT1
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 10.000 20.000 ;
  END
END smidge_bias
END LIBRARY
