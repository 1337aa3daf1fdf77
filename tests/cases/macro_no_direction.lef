VERSION 5.7 ;
MACRO small
  CLASS BLOCK ;
  SIZE 10.0 BY 10.0 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.0 9.0 10.0 10.0 ;
    END
  END VDD
  PIN A
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.0 4.0 1.0 5.0 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.0 4.0 10.0 5.0 ;
    END
  END Y
END small
END LIBRARY
