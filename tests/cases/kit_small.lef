VERSION 5.7 ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    SIZE 1.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
  PIN iovss
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 10.000 1.000 20.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 15.000
             1.000 30.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 10.000 1.000 20.000 ;
    END
  END iovss
  PIN vdd
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 100.000 1.000 100.005 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 40.000 1.000 170.000 ;
    END
  END vdd
  PIN sense
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 50.000 1.000 60.000 ;
    END
  END sense
  OBS
    LAYER Metal5 ;
      RECT 0.000 0.000 1.000 180.000 ;
  END
END sg13g2_Filler200

MACRO sg13g2_IOPadIn
    CLASS PAD INPUT ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
END sg13g2_IOPadIn

MACRO sg13g2_IOPadOut30mA
    CLASS PAD OUTPUT ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
END sg13g2_IOPadOut30mA

END LIBRARY
