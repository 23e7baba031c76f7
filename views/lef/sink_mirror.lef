# sink_mirror, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sink_mirror
  CLASS BLOCK ;
  FOREIGN sink_mirror 0 0 ;
  ORIGIN 0 0 ;
  SIZE 111.4 BY 20.8 ;
  SYMMETRY X Y ;
  PIN cmfb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 62.020 0.000 62.420 20.800 ;
    END
  END cmfb
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 68.545 0.000 68.945 20.800 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 42.450 0.000 42.850 20.800 ;
    END
  END drain_p
  PIN vbn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.975 0.000 49.375 20.800 ;
    END
  END vbn
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 55.500 0.000 55.900 20.800 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 1.435 1.590 1.605 8.380 ;
      RECT 7.455 1.590 7.625 8.380 ;
      RECT 13.475 1.590 13.645 8.380 ;
      RECT 19.495 1.590 19.665 8.380 ;
      RECT 25.515 1.590 25.685 8.380 ;
      RECT 31.535 1.590 31.705 8.380 ;
      RECT 37.555 1.590 37.725 8.380 ;
      RECT 43.575 1.590 43.745 8.380 ;
      RECT 49.595 1.590 49.765 8.380 ;
      RECT 55.615 1.590 55.785 8.380 ;
      RECT 61.635 1.590 61.805 8.380 ;
      RECT 67.655 1.590 67.825 8.380 ;
      RECT 73.675 1.590 73.845 8.380 ;
      RECT 79.695 1.590 79.865 8.380 ;
      RECT 85.715 1.590 85.885 8.380 ;
      RECT 91.735 1.590 91.905 8.380 ;
      RECT 97.755 1.590 97.925 8.380 ;
      RECT 103.775 1.590 103.945 8.380 ;
      RECT 109.795 1.590 109.965 8.380 ;
      RECT 4.365 8.730 4.695 9.060 ;
      RECT 10.385 8.730 16.735 9.060 ;
      RECT 22.425 8.730 28.775 9.060 ;
      RECT 34.465 8.730 40.815 9.060 ;
      RECT 46.505 8.730 52.855 9.060 ;
      RECT 58.545 8.730 64.895 9.060 ;
      RECT 70.585 8.730 76.935 9.060 ;
      RECT 82.625 8.730 88.975 9.060 ;
      RECT 94.665 8.730 101.015 9.060 ;
      RECT 106.705 8.730 107.035 9.060 ;
      RECT 39.515 10.075 39.685 18.225 ;
      RECT 42.735 10.075 42.905 18.225 ;
      RECT 45.955 10.075 46.125 18.225 ;
      RECT 49.175 10.075 49.345 18.225 ;
      RECT 52.395 10.075 52.565 18.225 ;
      RECT 55.615 10.075 55.785 18.225 ;
      RECT 58.835 10.075 59.005 18.225 ;
      RECT 62.055 10.075 62.225 18.225 ;
      RECT 65.275 10.075 65.445 18.225 ;
      RECT 68.495 10.075 68.665 18.225 ;
      RECT 71.715 10.075 71.885 18.225 ;
      RECT 41.045 18.510 41.375 18.840 ;
      RECT 44.265 18.510 47.815 18.840 ;
      RECT 50.705 18.510 54.255 18.840 ;
      RECT 57.145 18.510 60.695 18.840 ;
      RECT 63.585 18.510 67.135 18.840 ;
      RECT 70.025 18.510 70.355 18.840 ;
      RECT 0.400 0.400 111.000 0.810 ;
      RECT 0.400 0.810 0.810 19.990 ;
      RECT 110.590 0.810 111.000 19.990 ;
      RECT 0.400 19.990 111.000 20.400 ;
    LAYER met1 ;
      RECT 7.395 1.600 7.685 8.370 ;
      RECT 13.415 1.600 13.705 8.370 ;
      RECT 19.435 1.600 19.725 8.370 ;
      RECT 25.455 1.600 25.745 8.370 ;
      RECT 31.475 1.600 31.765 8.370 ;
      RECT 37.495 1.600 37.785 8.370 ;
      RECT 43.515 1.600 43.805 8.370 ;
      RECT 49.535 1.600 49.825 8.370 ;
      RECT 55.555 1.600 55.845 8.370 ;
      RECT 61.575 1.600 61.865 8.370 ;
      RECT 67.595 1.600 67.885 8.370 ;
      RECT 73.615 1.600 73.905 8.370 ;
      RECT 79.635 1.600 79.925 8.370 ;
      RECT 85.655 1.600 85.945 8.370 ;
      RECT 91.675 1.600 91.965 8.370 ;
      RECT 97.695 1.600 97.985 8.370 ;
      RECT 103.715 1.600 104.005 8.370 ;
      RECT 1.375 1.600 1.665 8.780 ;
      RECT 1.375 8.780 4.675 9.010 ;
      RECT 109.735 1.600 110.025 8.780 ;
      RECT 106.725 8.780 110.025 9.010 ;
      RECT 10.405 8.780 16.715 9.010 ;
      RECT 13.415 9.010 13.705 9.670 ;
      RECT 22.445 8.780 28.755 9.010 ;
      RECT 25.455 9.010 25.745 9.670 ;
      RECT 34.485 8.780 40.795 9.010 ;
      RECT 37.495 9.010 37.785 9.670 ;
      RECT 46.525 8.780 52.835 9.010 ;
      RECT 49.535 9.010 49.825 9.670 ;
      RECT 58.565 8.780 64.875 9.010 ;
      RECT 61.575 9.010 61.865 9.670 ;
      RECT 70.605 8.780 76.915 9.010 ;
      RECT 73.615 9.010 73.905 9.670 ;
      RECT 82.645 8.780 88.955 9.010 ;
      RECT 85.655 9.010 85.945 9.670 ;
      RECT 94.685 8.780 100.995 9.010 ;
      RECT 97.695 9.010 97.985 9.670 ;
      RECT 42.675 10.045 42.965 18.255 ;
      RECT 45.895 10.045 46.185 18.255 ;
      RECT 49.115 10.045 49.405 18.255 ;
      RECT 52.335 10.045 52.625 18.255 ;
      RECT 55.555 10.045 55.845 18.255 ;
      RECT 58.775 10.045 59.065 18.255 ;
      RECT 61.995 10.045 62.285 18.255 ;
      RECT 65.215 10.045 65.505 18.255 ;
      RECT 68.435 10.045 68.725 18.255 ;
      RECT 39.455 10.045 39.745 18.560 ;
      RECT 39.455 18.560 41.355 18.790 ;
      RECT 71.655 10.045 71.945 18.560 ;
      RECT 70.045 18.560 71.945 18.790 ;
      RECT 44.285 18.560 47.795 18.790 ;
      RECT 45.895 18.790 46.185 19.450 ;
      RECT 50.725 18.560 54.235 18.790 ;
      RECT 52.335 18.790 52.625 19.450 ;
      RECT 57.165 18.560 60.675 18.790 ;
      RECT 58.775 18.790 59.065 19.450 ;
      RECT 63.605 18.560 67.115 18.790 ;
      RECT 65.215 18.790 65.505 19.450 ;
      RECT 0.400 0.400 111.000 0.810 ;
      RECT 0.400 0.810 0.810 19.990 ;
      RECT 110.590 0.810 111.000 19.990 ;
      RECT 0.400 19.990 111.000 20.400 ;
    LAYER met2 ;
      RECT 55.200 0.400 55.900 0.810 ;
      RECT 1.310 1.460 110.090 3.610 ;
      RECT 1.310 3.910 110.090 6.060 ;
      RECT 1.310 6.360 110.090 8.510 ;
      RECT 1.310 9.310 110.090 9.710 ;
      RECT 1.310 10.010 110.090 12.570 ;
      RECT 1.310 12.870 110.090 15.430 ;
      RECT 1.310 15.730 110.090 18.290 ;
      RECT 1.310 19.090 110.090 19.490 ;
      RECT 55.200 19.990 55.900 20.400 ;
  END
END sink_mirror

END LIBRARY
