# sink_mirror, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sink_mirror
  CLASS BLOCK ;
  FOREIGN sink_mirror 0 0 ;
  ORIGIN 0 0 ;
  SIZE 111.4 BY 20.97 ;
  SYMMETRY X Y ;
  PIN cmfb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 77.255 0.000 77.655 20.970 ;
    END
  END cmfb
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 99.010 0.000 99.410 20.970 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.985 0.000 12.385 20.970 ;
    END
  END drain_p
  PIN vbn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.740 0.000 34.140 20.970 ;
    END
  END vbn
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 55.500 0.000 55.900 20.970 ;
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
      RECT 1.435 10.840 1.605 17.630 ;
      RECT 7.455 10.840 7.625 17.630 ;
      RECT 13.475 10.840 13.645 17.630 ;
      RECT 19.495 10.840 19.665 17.630 ;
      RECT 25.515 10.840 25.685 17.630 ;
      RECT 31.535 10.840 31.705 17.630 ;
      RECT 37.555 10.840 37.725 17.630 ;
      RECT 43.575 10.840 43.745 17.630 ;
      RECT 49.595 10.840 49.765 17.630 ;
      RECT 55.615 10.840 55.785 17.630 ;
      RECT 61.635 10.840 61.805 17.630 ;
      RECT 67.655 10.840 67.825 17.630 ;
      RECT 73.675 10.840 73.845 17.630 ;
      RECT 79.695 10.840 79.865 17.630 ;
      RECT 85.715 10.840 85.885 17.630 ;
      RECT 91.735 10.840 91.905 17.630 ;
      RECT 97.755 10.840 97.925 17.630 ;
      RECT 103.775 10.840 103.945 17.630 ;
      RECT 109.795 10.840 109.965 17.630 ;
      RECT 4.365 17.980 4.695 18.310 ;
      RECT 10.385 17.980 16.735 18.310 ;
      RECT 22.425 17.980 28.775 18.310 ;
      RECT 34.465 17.980 40.815 18.310 ;
      RECT 46.505 17.980 52.855 18.310 ;
      RECT 58.545 17.980 64.895 18.310 ;
      RECT 70.585 17.980 76.935 18.310 ;
      RECT 82.625 17.980 88.975 18.310 ;
      RECT 94.665 17.980 101.015 18.310 ;
      RECT 106.705 17.980 107.035 18.310 ;
      RECT 0.400 0.400 111.000 0.810 ;
      RECT 0.400 0.810 0.810 20.160 ;
      RECT 110.590 0.810 111.000 20.160 ;
      RECT 0.400 20.160 111.000 20.570 ;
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
      RECT 82.645 8.780 88.955 9.010 ;
      RECT 85.655 9.010 85.945 9.670 ;
      RECT 94.685 8.780 100.995 9.010 ;
      RECT 97.695 9.010 97.985 9.670 ;
      RECT 34.485 8.780 40.795 9.010 ;
      RECT 37.495 9.010 37.785 10.370 ;
      RECT 46.525 8.780 52.835 9.010 ;
      RECT 49.535 9.010 49.825 10.370 ;
      RECT 58.565 8.780 64.875 9.010 ;
      RECT 61.575 9.010 61.865 10.370 ;
      RECT 70.605 8.780 76.915 9.010 ;
      RECT 73.615 9.010 73.905 10.370 ;
      RECT 7.395 10.850 7.685 17.620 ;
      RECT 13.415 10.850 13.705 17.620 ;
      RECT 19.435 10.850 19.725 17.620 ;
      RECT 25.455 10.850 25.745 17.620 ;
      RECT 31.475 10.850 31.765 17.620 ;
      RECT 37.495 10.850 37.785 17.620 ;
      RECT 43.515 10.850 43.805 17.620 ;
      RECT 49.535 10.850 49.825 17.620 ;
      RECT 55.555 10.850 55.845 17.620 ;
      RECT 61.575 10.850 61.865 17.620 ;
      RECT 67.595 10.850 67.885 17.620 ;
      RECT 73.615 10.850 73.905 17.620 ;
      RECT 79.635 10.850 79.925 17.620 ;
      RECT 85.655 10.850 85.945 17.620 ;
      RECT 91.675 10.850 91.965 17.620 ;
      RECT 97.695 10.850 97.985 17.620 ;
      RECT 103.715 10.850 104.005 17.620 ;
      RECT 1.375 10.850 1.665 18.030 ;
      RECT 1.375 18.030 4.675 18.260 ;
      RECT 109.735 10.850 110.025 18.030 ;
      RECT 106.725 18.030 110.025 18.260 ;
      RECT 10.405 18.030 16.715 18.260 ;
      RECT 13.415 18.260 13.705 18.920 ;
      RECT 22.445 18.030 28.755 18.260 ;
      RECT 25.455 18.260 25.745 18.920 ;
      RECT 82.645 18.030 88.955 18.260 ;
      RECT 85.655 18.260 85.945 18.920 ;
      RECT 94.685 18.030 100.995 18.260 ;
      RECT 97.695 18.260 97.985 18.920 ;
      RECT 34.485 18.030 40.795 18.260 ;
      RECT 37.495 18.260 37.785 19.620 ;
      RECT 46.525 18.030 52.835 18.260 ;
      RECT 49.535 18.260 49.825 19.620 ;
      RECT 58.565 18.030 64.875 18.260 ;
      RECT 61.575 18.260 61.865 19.620 ;
      RECT 70.605 18.030 76.915 18.260 ;
      RECT 73.615 18.260 73.905 19.620 ;
      RECT 0.400 0.400 111.000 0.810 ;
      RECT 0.400 0.810 0.810 20.160 ;
      RECT 110.590 0.810 111.000 20.160 ;
      RECT 0.400 20.160 111.000 20.570 ;
    LAYER met2 ;
      RECT 55.200 0.400 55.900 0.810 ;
      RECT 1.310 1.460 110.090 3.610 ;
      RECT 1.310 3.910 110.090 6.060 ;
      RECT 1.310 6.360 110.090 8.510 ;
      RECT 1.310 9.310 110.090 9.710 ;
      RECT 1.310 10.010 110.090 10.410 ;
      RECT 1.310 10.710 110.090 12.860 ;
      RECT 1.310 13.160 110.090 15.310 ;
      RECT 1.310 15.610 110.090 17.760 ;
      RECT 1.310 18.560 110.090 18.960 ;
      RECT 1.310 19.260 110.090 19.660 ;
      RECT 55.200 20.160 55.900 20.570 ;
  END
END sink_mirror

END LIBRARY
