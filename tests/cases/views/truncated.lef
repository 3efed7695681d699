# Pins of the block without obstructions
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO latch_osc
  CLASS BLOCK ;
  SIZE 230.090 BY 25.930 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.000 -2.410 1.260 0.730 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 3.000 -2.410 3.260 0.730 ;
    END
  END VSS
  PIN IREF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 5.000 -2.410 5.260 0.730 ;
    END
  END IREF
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 7.000 -2.410 7.260 0.730 ;
    END
  END EN
  PIN TRIM[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.000 -2.410 9.260 0.730 ;
    END
  END TRIM[4]
  PIN TRIM[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.000 -2.410 11.260 0.730 ;
    END
  END TRIM[3]
  PIN TRIM[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 13.000 -2.410 13.260 0.730 ;
    END
  END TRIM[2]
  PIN TRIM[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
