# input_pair, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 12.24 BY 20.97 ;
  SYMMETRY X Y ;
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.765 0.000 10.165 20.970 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.070 0.000 2.470 20.970 ;
    END
  END drain_p
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.840 0.000 8.240 20.970 ;
    END
  END inn
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.995 0.000 4.395 20.970 ;
    END
  END inp
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.920 0.000 6.320 20.970 ;
    END
  END tail
  OBS
    LAYER li1 ;
      RECT 1.435 1.590 1.605 8.380 ;
      RECT 2.355 1.590 2.525 8.380 ;
      RECT 3.275 1.590 3.445 8.380 ;
      RECT 4.195 1.590 4.365 8.380 ;
      RECT 5.115 1.590 5.285 8.380 ;
      RECT 6.035 1.590 6.205 8.380 ;
      RECT 6.955 1.590 7.125 8.380 ;
      RECT 7.875 1.590 8.045 8.380 ;
      RECT 8.795 1.590 8.965 8.380 ;
      RECT 9.715 1.590 9.885 8.380 ;
      RECT 10.635 1.590 10.805 8.380 ;
      RECT 1.815 8.730 2.145 9.060 ;
      RECT 2.735 8.730 3.985 9.060 ;
      RECT 4.575 8.730 5.825 9.060 ;
      RECT 6.415 8.730 7.665 9.060 ;
      RECT 8.255 8.730 9.505 9.060 ;
      RECT 10.095 8.730 10.425 9.060 ;
      RECT 1.435 10.840 1.605 17.630 ;
      RECT 2.355 10.840 2.525 17.630 ;
      RECT 3.275 10.840 3.445 17.630 ;
      RECT 4.195 10.840 4.365 17.630 ;
      RECT 5.115 10.840 5.285 17.630 ;
      RECT 6.035 10.840 6.205 17.630 ;
      RECT 6.955 10.840 7.125 17.630 ;
      RECT 7.875 10.840 8.045 17.630 ;
      RECT 8.795 10.840 8.965 17.630 ;
      RECT 9.715 10.840 9.885 17.630 ;
      RECT 10.635 10.840 10.805 17.630 ;
      RECT 1.815 17.980 2.145 18.310 ;
      RECT 2.735 17.980 3.985 18.310 ;
      RECT 4.575 17.980 5.825 18.310 ;
      RECT 6.415 17.980 7.665 18.310 ;
      RECT 8.255 17.980 9.505 18.310 ;
      RECT 10.095 17.980 10.425 18.310 ;
      RECT 0.400 0.400 11.840 0.810 ;
      RECT 0.400 0.810 0.810 20.160 ;
      RECT 11.430 0.810 11.840 20.160 ;
      RECT 0.400 20.160 11.840 20.570 ;
    LAYER met1 ;
      RECT 2.295 1.600 2.585 8.370 ;
      RECT 3.215 1.600 3.505 8.370 ;
      RECT 4.135 1.600 4.425 8.370 ;
      RECT 5.055 1.600 5.345 8.370 ;
      RECT 5.975 1.600 6.265 8.370 ;
      RECT 6.895 1.600 7.185 8.370 ;
      RECT 7.815 1.600 8.105 8.370 ;
      RECT 8.735 1.600 9.025 8.370 ;
      RECT 9.655 1.600 9.945 8.370 ;
      RECT 1.375 1.600 1.665 8.780 ;
      RECT 1.375 8.780 2.125 9.010 ;
      RECT 10.575 1.600 10.865 8.780 ;
      RECT 10.115 8.780 10.865 9.010 ;
      RECT 2.755 8.780 3.965 9.010 ;
      RECT 3.215 9.010 3.505 9.670 ;
      RECT 8.275 8.780 9.485 9.010 ;
      RECT 8.735 9.010 9.025 9.670 ;
      RECT 4.595 8.780 5.805 9.010 ;
      RECT 5.055 9.010 5.345 10.370 ;
      RECT 6.435 8.780 7.645 9.010 ;
      RECT 6.895 9.010 7.185 10.370 ;
      RECT 2.295 10.850 2.585 17.620 ;
      RECT 3.215 10.850 3.505 17.620 ;
      RECT 4.135 10.850 4.425 17.620 ;
      RECT 5.055 10.850 5.345 17.620 ;
      RECT 5.975 10.850 6.265 17.620 ;
      RECT 6.895 10.850 7.185 17.620 ;
      RECT 7.815 10.850 8.105 17.620 ;
      RECT 8.735 10.850 9.025 17.620 ;
      RECT 9.655 10.850 9.945 17.620 ;
      RECT 1.375 10.850 1.665 18.030 ;
      RECT 1.375 18.030 2.125 18.260 ;
      RECT 10.575 10.850 10.865 18.030 ;
      RECT 10.115 18.030 10.865 18.260 ;
      RECT 2.755 18.030 3.965 18.260 ;
      RECT 3.215 18.260 3.505 18.920 ;
      RECT 8.275 18.030 9.485 18.260 ;
      RECT 8.735 18.260 9.025 18.920 ;
      RECT 4.595 18.030 5.805 18.260 ;
      RECT 5.055 18.260 5.345 19.620 ;
      RECT 6.435 18.030 7.645 18.260 ;
      RECT 6.895 18.260 7.185 19.620 ;
      RECT 0.400 0.400 11.840 0.810 ;
      RECT 0.400 0.810 0.810 20.160 ;
      RECT 11.430 0.810 11.840 20.160 ;
      RECT 0.400 20.160 11.840 20.570 ;
    LAYER met2 ;
      RECT 5.620 0.400 6.320 0.810 ;
      RECT 1.310 1.460 10.930 3.610 ;
      RECT 1.310 3.910 10.930 6.060 ;
      RECT 1.310 6.360 10.930 8.510 ;
      RECT 1.310 9.310 10.930 9.710 ;
      RECT 1.310 10.010 10.930 10.410 ;
      RECT 1.310 10.710 10.930 12.860 ;
      RECT 1.310 13.160 10.930 15.310 ;
      RECT 1.310 15.610 10.930 17.760 ;
      RECT 1.310 18.560 10.930 18.960 ;
      RECT 1.310 19.260 10.930 19.660 ;
      RECT 5.620 20.160 6.320 20.570 ;
  END
END input_pair

END LIBRARY
