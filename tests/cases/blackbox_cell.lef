VERSION 5.7 ;
MACRO demo_cell
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.000 0.500 1.500 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.500 1.000 10.000 1.500 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 4.000 9.000 5.000 10.000 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 4.000 0.000 5.000 1.000 ;
    END
  END VGND
  OBS
      LAYER met1 ;
        RECT 0.500 0.500 9.500 9.500 ;
  END
END demo_cell
END LIBRARY
