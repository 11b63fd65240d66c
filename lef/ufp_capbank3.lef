VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ufp_capbank3
  CLASS BLOCK ;
  FOREIGN ufp_capbank3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 80.000 BY 17.765 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.820 12.405 2.460 16.125 ;
    END
  END B
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.300 9.750 32.900 10.440 ;
    END
  END B2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.185 9.750 59.785 10.440 ;
    END
  END B1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 74.200 9.750 74.800 10.440 ;
    END
  END B0
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.500 0.300 79.500 0.900 ;
    END
  END iovss
  OBS
    LAYER Metal1 ;
      POLYGON 0.500 0.300 0.500 0.900 3.065 0.900 3.065 9.650 3.355 9.650 3.355 0.900 4.725 0.900 4.725 9.650 5.015 9.650 5.015 0.900 6.385 0.900 6.385 9.650 6.675 9.650 6.675 0.900 8.045 0.900 8.045 9.650 8.335 9.650 8.335 0.900 9.705 0.900 9.705 9.650 9.995 9.650 9.995 0.900 11.365 0.900 11.365 9.650 11.655 9.650 11.655 0.900 13.025 0.900 13.025 9.650 13.315 9.650 13.315 0.900 14.685 0.900 14.685 9.650 14.975 9.650 14.975 0.900 16.345 0.900 16.345 9.650 16.635 9.650 16.635 0.900 18.005 0.900 18.005 9.650 18.295 9.650 18.295 0.900 19.665 0.900 19.665 9.650 19.955 9.650 19.955 0.900 21.325 0.900 21.325 9.650 21.615 9.650 21.615 0.900 22.985 0.900 22.985 9.650 23.275 9.650 23.275 0.900 24.645 0.900 24.645 9.650 24.935 9.650 24.935 0.900 26.305 0.900 26.305 9.650 26.595 9.650 26.595 0.900 27.965 0.900 27.965 9.650 28.255 9.650 28.255 0.900 29.625 0.900 29.625 9.650 29.915 9.650 29.915 0.900 31.285 0.900 31.285 9.650 31.575 9.650 31.575 0.900 32.945 0.900 32.945 9.650 33.235 9.650 33.235 0.900 44.890 0.900 44.890 9.650 45.180 9.650 45.180 0.900 46.550 0.900 46.550 9.650 46.840 9.650 46.840 0.900 48.210 0.900 48.210 9.650 48.500 9.650 48.500 0.900 49.870 0.900 49.870 9.650 50.160 9.650 50.160 0.900 51.530 0.900 51.530 9.650 51.820 9.650 51.820 0.900 53.190 0.900 53.190 9.650 53.480 9.650 53.480 0.900 54.850 0.900 54.850 9.650 55.140 9.650 55.140 0.900 56.510 0.900 56.510 9.650 56.800 9.650 56.800 0.900 58.170 0.900 58.170 9.650 58.460 9.650 58.460 0.900 59.830 0.900 59.830 9.650 60.120 9.650 60.120 0.900 67.375 0.900 67.375 9.650 67.665 9.650 67.665 0.900 69.035 0.900 69.035 9.650 69.325 9.650 69.325 0.900 70.695 0.900 70.695 9.650 70.985 9.650 70.985 0.900 72.355 0.900 72.355 9.650 72.645 9.650 72.645 0.900 74.015 0.900 74.015 9.650 74.305 9.650 74.305 0.900 79.500 0.900 79.500 0.300 ;
      RECT 3.895 1.910 4.185 9.650 ;
      RECT 5.555 1.910 5.845 9.650 ;
      RECT 7.215 1.910 7.505 9.650 ;
      RECT 8.875 1.910 9.165 9.650 ;
      RECT 10.535 1.910 10.825 9.650 ;
      RECT 12.195 1.910 12.485 9.650 ;
      RECT 13.855 1.910 14.145 9.650 ;
      RECT 15.515 1.910 15.805 9.650 ;
      RECT 17.175 1.910 17.465 9.650 ;
      RECT 18.835 1.910 19.125 9.650 ;
      RECT 20.495 1.910 20.785 9.650 ;
      RECT 22.155 1.910 22.445 9.650 ;
      RECT 23.815 1.910 24.105 9.650 ;
      RECT 25.475 1.910 25.765 9.650 ;
      RECT 27.135 1.910 27.425 9.650 ;
      RECT 28.795 1.910 29.085 9.650 ;
      RECT 30.455 1.910 30.745 9.650 ;
      RECT 32.115 1.910 32.405 9.650 ;
      RECT 45.720 1.910 46.010 9.650 ;
      RECT 47.380 1.910 47.670 9.650 ;
      RECT 49.040 1.910 49.330 9.650 ;
      RECT 50.700 1.910 50.990 9.650 ;
      RECT 52.360 1.910 52.650 9.650 ;
      RECT 54.020 1.910 54.310 9.650 ;
      RECT 55.680 1.910 55.970 9.650 ;
      RECT 57.340 1.910 57.630 9.650 ;
      RECT 59.000 1.910 59.290 9.650 ;
      RECT 68.205 1.910 68.495 9.650 ;
      RECT 69.865 1.910 70.155 9.650 ;
      RECT 71.525 1.910 71.815 9.650 ;
      RECT 73.185 1.910 73.475 9.650 ;
      RECT 74.845 1.910 75.135 9.650 ;
      RECT 3.400 9.950 32.900 10.240 ;
      RECT 45.225 9.950 59.785 10.240 ;
      RECT 67.710 9.950 74.800 10.240 ;
    LAYER Metal2 ;
      POLYGON 3.060 5.280 3.060 17.165 3.860 17.165 3.860 6.280 32.405 6.280 32.405 5.280 ;
      POLYGON 44.885 5.280 44.885 17.165 45.685 17.165 45.685 6.280 59.290 6.280 59.290 5.280 ;
      POLYGON 67.370 5.280 67.370 17.165 68.170 17.165 68.170 6.280 75.135 6.280 75.135 5.280 ;
    LAYER Metal3 ;
      RECT 3.060 11.365 3.860 17.165 ;
      RECT 44.885 11.365 45.685 17.165 ;
      RECT 67.370 11.365 68.170 17.165 ;
      RECT 0.820 12.405 2.460 16.125 ;
    LAYER Metal4 ;
      RECT 3.060 11.365 3.860 17.165 ;
      RECT 44.885 11.365 45.685 17.165 ;
      RECT 67.370 11.365 68.170 17.165 ;
      RECT 0.820 12.405 2.460 16.125 ;
    LAYER Metal5 ;
      RECT 3.060 11.365 44.285 17.165 ;
      RECT 44.885 11.365 66.770 17.165 ;
      RECT 67.370 11.365 79.585 17.165 ;
      RECT 0.820 12.405 2.460 16.125 ;
    LAYER TopMetal1 ;
      RECT 0.820 12.405 79.045 16.125 ;
  END
END ufp_capbank3

END LIBRARY
