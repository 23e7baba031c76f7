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
        RECT 77.255 0.000 77.655 19.570 ;
    END
  END cmfb
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 99.010 0.000 99.410 19.570 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.985 0.000 12.385 19.570 ;
    END
  END drain_p
  PIN vbn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.740 0.000 34.140 19.570 ;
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
      RECT 1.435 10.140 1.605 16.930 ;
      RECT 7.455 10.140 7.625 16.930 ;
      RECT 13.475 10.140 13.645 16.930 ;
      RECT 19.495 10.140 19.665 16.930 ;
      RECT 25.515 10.140 25.685 16.930 ;
      RECT 31.535 10.140 31.705 16.930 ;
      RECT 37.555 10.140 37.725 16.930 ;
      RECT 43.575 10.140 43.745 16.930 ;
      RECT 49.595 10.140 49.765 16.930 ;
      RECT 55.615 10.140 55.785 16.930 ;
      RECT 61.635 10.140 61.805 16.930 ;
      RECT 67.655 10.140 67.825 16.930 ;
      RECT 73.675 10.140 73.845 16.930 ;
      RECT 79.695 10.140 79.865 16.930 ;
      RECT 85.715 10.140 85.885 16.930 ;
      RECT 91.735 10.140 91.905 16.930 ;
      RECT 97.755 10.140 97.925 16.930 ;
      RECT 103.775 10.140 103.945 16.930 ;
      RECT 109.795 10.140 109.965 16.930 ;
      RECT 4.365 17.280 4.695 17.610 ;
      RECT 10.385 17.280 16.735 17.610 ;
      RECT 22.425 17.280 28.775 17.610 ;
      RECT 34.465 17.280 40.815 17.610 ;
      RECT 46.505 17.280 52.855 17.610 ;
      RECT 58.545 17.280 64.895 17.610 ;
      RECT 70.585 17.280 76.935 17.610 ;
      RECT 82.625 17.280 88.975 17.610 ;
      RECT 94.665 17.280 101.015 17.610 ;
      RECT 106.705 17.280 107.035 17.610 ;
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
      RECT 7.395 10.150 7.685 16.920 ;
      RECT 13.415 10.150 13.705 16.920 ;
      RECT 19.435 10.150 19.725 16.920 ;
      RECT 25.455 10.150 25.745 16.920 ;
      RECT 31.475 10.150 31.765 16.920 ;
      RECT 37.495 10.150 37.785 16.920 ;
      RECT 43.515 10.150 43.805 16.920 ;
      RECT 49.535 10.150 49.825 16.920 ;
      RECT 55.555 10.150 55.845 16.920 ;
      RECT 61.575 10.150 61.865 16.920 ;
      RECT 67.595 10.150 67.885 16.920 ;
      RECT 73.615 10.150 73.905 16.920 ;
      RECT 79.635 10.150 79.925 16.920 ;
      RECT 85.655 10.150 85.945 16.920 ;
      RECT 91.675 10.150 91.965 16.920 ;
      RECT 97.695 10.150 97.985 16.920 ;
      RECT 103.715 10.150 104.005 16.920 ;
      RECT 1.375 10.150 1.665 17.330 ;
      RECT 1.375 17.330 4.675 17.560 ;
      RECT 109.735 10.150 110.025 17.330 ;
      RECT 106.725 17.330 110.025 17.560 ;
      RECT 10.405 17.330 16.715 17.560 ;
      RECT 13.415 17.560 13.705 18.220 ;
      RECT 22.445 17.330 28.755 17.560 ;
      RECT 25.455 17.560 25.745 18.220 ;
      RECT 34.485 17.330 40.795 17.560 ;
      RECT 37.495 17.560 37.785 18.220 ;
      RECT 46.525 17.330 52.835 17.560 ;
      RECT 49.535 17.560 49.825 18.220 ;
      RECT 58.565 17.330 64.875 17.560 ;
      RECT 61.575 17.560 61.865 18.220 ;
      RECT 70.605 17.330 76.915 17.560 ;
      RECT 73.615 17.560 73.905 18.220 ;
      RECT 82.645 17.330 88.955 17.560 ;
      RECT 85.655 17.560 85.945 18.220 ;
      RECT 94.685 17.330 100.995 17.560 ;
      RECT 97.695 17.560 97.985 18.220 ;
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
