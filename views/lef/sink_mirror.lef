# sink_mirror, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sink_mirror
  CLASS BLOCK ;
  FOREIGN sink_mirror 0 0 ;
  ORIGIN 0 0 ;
  SIZE 111.4 BY 19.57 ;
  SYMMETRY X Y ;
  PIN cmfb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 62.020 0.000 62.420 19.570 ;
    END
  END cmfb
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 68.545 0.000 68.945 19.570 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 42.450 0.000 42.850 19.570 ;
    END
  END drain_p
  PIN vbn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.975 0.000 49.375 19.570 ;
    END
  END vbn
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 55.500 0.000 55.900 19.570 ;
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
      RECT 39.515 10.140 39.685 16.930 ;
      RECT 42.735 10.140 42.905 16.930 ;
      RECT 45.955 10.140 46.125 16.930 ;
      RECT 49.175 10.140 49.345 16.930 ;
      RECT 52.395 10.140 52.565 16.930 ;
      RECT 55.615 10.140 55.785 16.930 ;
      RECT 58.835 10.140 59.005 16.930 ;
      RECT 62.055 10.140 62.225 16.930 ;
      RECT 65.275 10.140 65.445 16.930 ;
      RECT 68.495 10.140 68.665 16.930 ;
      RECT 71.715 10.140 71.885 16.930 ;
      RECT 41.045 17.280 41.375 17.610 ;
      RECT 44.265 17.280 47.815 17.610 ;
      RECT 50.705 17.280 54.255 17.610 ;
      RECT 57.145 17.280 60.695 17.610 ;
      RECT 63.585 17.280 67.135 17.610 ;
      RECT 70.025 17.280 70.355 17.610 ;
      RECT 0.400 0.400 111.000 0.810 ;
      RECT 0.400 0.810 0.810 18.760 ;
      RECT 110.590 0.810 111.000 18.760 ;
      RECT 0.400 18.760 111.000 19.170 ;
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
      RECT 42.675 10.150 42.965 16.920 ;
      RECT 45.895 10.150 46.185 16.920 ;
      RECT 49.115 10.150 49.405 16.920 ;
      RECT 52.335 10.150 52.625 16.920 ;
      RECT 55.555 10.150 55.845 16.920 ;
      RECT 58.775 10.150 59.065 16.920 ;
      RECT 61.995 10.150 62.285 16.920 ;
      RECT 65.215 10.150 65.505 16.920 ;
      RECT 68.435 10.150 68.725 16.920 ;
      RECT 39.455 10.150 39.745 17.330 ;
      RECT 39.455 17.330 41.355 17.560 ;
      RECT 71.655 10.150 71.945 17.330 ;
      RECT 70.045 17.330 71.945 17.560 ;
      RECT 44.285 17.330 47.795 17.560 ;
      RECT 45.895 17.560 46.185 18.220 ;
      RECT 50.725 17.330 54.235 17.560 ;
      RECT 52.335 17.560 52.625 18.220 ;
      RECT 57.165 17.330 60.675 17.560 ;
      RECT 58.775 17.560 59.065 18.220 ;
      RECT 63.605 17.330 67.115 17.560 ;
      RECT 65.215 17.560 65.505 18.220 ;
      RECT 0.400 0.400 111.000 0.810 ;
      RECT 0.400 0.810 0.810 18.760 ;
      RECT 110.590 0.810 111.000 18.760 ;
      RECT 0.400 18.760 111.000 19.170 ;
    LAYER met2 ;
      RECT 55.200 0.400 55.900 0.810 ;
      RECT 1.310 1.460 110.090 3.610 ;
      RECT 1.310 3.910 110.090 6.060 ;
      RECT 1.310 6.360 110.090 8.510 ;
      RECT 1.310 9.310 110.090 9.710 ;
      RECT 1.310 10.010 110.090 12.160 ;
      RECT 1.310 12.460 110.090 14.610 ;
      RECT 1.310 14.910 110.090 17.060 ;
      RECT 1.310 17.860 110.090 18.260 ;
      RECT 55.200 18.760 55.900 19.170 ;
  END
END sink_mirror

END LIBRARY
