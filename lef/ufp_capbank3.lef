VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ufp_capbank3
  CLASS BLOCK ;
  FOREIGN ufp_capbank3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 80.000 BY 16.925 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.820 11.565 2.460 15.285 ;
    END
  END B
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.130 9.425 32.900 9.715 ;
    END
  END B2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 58.985 9.425 59.755 9.715 ;
    END
  END B1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 73.970 9.425 74.740 9.715 ;
    END
  END B0
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.185 0.185 79.815 0.485 ;
    END
  END iovss
  OBS
    LAYER Metal1 ;
      POLYGON 0.185 0.185 0.185 0.485 3.065 0.485 3.065 9.125 3.355 9.125 3.355 0.485 4.725 0.485 4.725 9.125 5.015 9.125 5.015 0.485 6.385 0.485 6.385 9.125 6.675 9.125 6.675 0.485 8.045 0.485 8.045 9.125 8.335 9.125 8.335 0.485 9.705 0.485 9.705 9.125 9.995 9.125 9.995 0.485 11.365 0.485 11.365 9.125 11.655 9.125 11.655 0.485 13.025 0.485 13.025 9.125 13.315 9.125 13.315 0.485 14.685 0.485 14.685 9.125 14.975 9.125 14.975 0.485 16.345 0.485 16.345 9.125 16.635 9.125 16.635 0.485 18.005 0.485 18.005 9.125 18.295 9.125 18.295 0.485 19.665 0.485 19.665 9.125 19.955 9.125 19.955 0.485 21.325 0.485 21.325 9.125 21.615 9.125 21.615 0.485 22.985 0.485 22.985 9.125 23.275 9.125 23.275 0.485 24.645 0.485 24.645 9.125 24.935 9.125 24.935 0.485 26.305 0.485 26.305 9.125 26.595 9.125 26.595 0.485 27.965 0.485 27.965 9.125 28.255 9.125 28.255 0.485 29.625 0.485 29.625 9.125 29.915 9.125 29.915 0.485 31.285 0.485 31.285 9.125 31.575 9.125 31.575 0.485 32.945 0.485 32.945 9.125 33.235 9.125 33.235 0.485 44.860 0.485 44.860 9.125 45.150 9.125 45.150 0.485 46.520 0.485 46.520 9.125 46.810 9.125 46.810 0.485 48.180 0.485 48.180 9.125 48.470 9.125 48.470 0.485 49.840 0.485 49.840 9.125 50.130 9.125 50.130 0.485 51.500 0.485 51.500 9.125 51.790 9.125 51.790 0.485 53.160 0.485 53.160 9.125 53.450 9.125 53.450 0.485 54.820 0.485 54.820 9.125 55.110 9.125 55.110 0.485 56.480 0.485 56.480 9.125 56.770 9.125 56.770 0.485 58.140 0.485 58.140 9.125 58.430 9.125 58.430 0.485 59.800 0.485 59.800 9.125 60.090 9.125 60.090 0.485 67.315 0.485 67.315 9.125 67.605 9.125 67.605 0.485 68.975 0.485 68.975 9.125 69.265 9.125 69.265 0.485 70.635 0.485 70.635 9.125 70.925 9.125 70.925 0.485 72.295 0.485 72.295 9.125 72.585 9.125 72.585 0.485 73.955 0.485 73.955 9.125 74.245 9.125 74.245 0.485 79.815 0.485 79.815 0.185 ;
      RECT 3.895 1.385 4.185 9.125 ;
      RECT 5.555 1.385 5.845 9.125 ;
      RECT 7.215 1.385 7.505 9.125 ;
      RECT 8.875 1.385 9.165 9.125 ;
      RECT 10.535 1.385 10.825 9.125 ;
      RECT 12.195 1.385 12.485 9.125 ;
      RECT 13.855 1.385 14.145 9.125 ;
      RECT 15.515 1.385 15.805 9.125 ;
      RECT 17.175 1.385 17.465 9.125 ;
      RECT 18.835 1.385 19.125 9.125 ;
      RECT 20.495 1.385 20.785 9.125 ;
      RECT 22.155 1.385 22.445 9.125 ;
      RECT 23.815 1.385 24.105 9.125 ;
      RECT 25.475 1.385 25.765 9.125 ;
      RECT 27.135 1.385 27.425 9.125 ;
      RECT 28.795 1.385 29.085 9.125 ;
      RECT 30.455 1.385 30.745 9.125 ;
      RECT 32.115 1.385 32.405 9.125 ;
      RECT 45.690 1.385 45.980 9.125 ;
      RECT 47.350 1.385 47.640 9.125 ;
      RECT 49.010 1.385 49.300 9.125 ;
      RECT 50.670 1.385 50.960 9.125 ;
      RECT 52.330 1.385 52.620 9.125 ;
      RECT 53.990 1.385 54.280 9.125 ;
      RECT 55.650 1.385 55.940 9.125 ;
      RECT 57.310 1.385 57.600 9.125 ;
      RECT 58.970 1.385 59.260 9.125 ;
      RECT 68.145 1.385 68.435 9.125 ;
      RECT 69.805 1.385 70.095 9.125 ;
      RECT 71.465 1.385 71.755 9.125 ;
      RECT 73.125 1.385 73.415 9.125 ;
      RECT 74.785 1.385 75.075 9.125 ;
      RECT 3.400 9.425 32.900 9.715 ;
      RECT 45.195 9.425 59.755 9.715 ;
      RECT 67.650 9.425 74.740 9.715 ;
    LAYER Metal2 ;
      POLYGON 3.060 4.870 3.060 16.325 3.830 16.325 3.830 5.640 32.405 5.640 32.405 4.870 ;
      POLYGON 44.855 4.870 44.855 16.325 45.625 16.325 45.625 5.640 59.260 5.640 59.260 4.870 ;
      POLYGON 67.310 4.870 67.310 16.325 68.080 16.325 68.080 5.640 75.075 5.640 75.075 4.870 ;
    LAYER Metal3 ;
      RECT 3.060 10.525 3.830 16.325 ;
      RECT 44.855 10.525 45.625 16.325 ;
      RECT 67.310 10.525 68.080 16.325 ;
      RECT 0.820 11.565 2.460 15.285 ;
    LAYER Metal4 ;
      RECT 3.060 10.525 3.830 16.325 ;
      RECT 44.855 10.525 45.625 16.325 ;
      RECT 67.310 10.525 68.080 16.325 ;
      RECT 0.820 11.565 2.460 15.285 ;
    LAYER Metal5 ;
      RECT 3.060 10.525 44.255 16.325 ;
      RECT 44.855 10.525 66.710 16.325 ;
      RECT 67.310 10.525 79.495 16.325 ;
      RECT 0.820 11.565 2.460 15.285 ;
    LAYER TopMetal1 ;
      RECT 0.820 11.565 78.955 15.285 ;
  END
END ufp_capbank3

END LIBRARY
