# input_pair, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 12.24 BY 26.97 ;
  SYMMETRY X Y ;
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.765 0.000 10.165 26.970 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.070 0.000 2.470 26.970 ;
    END
  END drain_p
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.840 0.000 8.240 26.970 ;
    END
  END inn
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.995 0.000 4.395 26.970 ;
    END
  END inp
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.920 0.000 6.320 26.970 ;
    END
  END tail
  OBS
    LAYER li1 ;
      RECT 1.435 1.560 1.605 11.410 ;
      RECT 2.355 1.560 2.525 11.410 ;
      RECT 3.275 1.560 3.445 11.410 ;
      RECT 4.195 1.560 4.365 11.410 ;
      RECT 5.115 1.560 5.285 11.410 ;
      RECT 6.035 1.560 6.205 11.410 ;
      RECT 6.955 1.560 7.125 11.410 ;
      RECT 7.875 1.560 8.045 11.410 ;
      RECT 8.795 1.560 8.965 11.410 ;
      RECT 9.715 1.560 9.885 11.410 ;
      RECT 10.635 1.560 10.805 11.410 ;
      RECT 1.815 11.730 2.145 12.060 ;
      RECT 2.735 11.730 3.985 12.060 ;
      RECT 4.575 11.730 5.825 12.060 ;
      RECT 6.415 11.730 7.665 12.060 ;
      RECT 8.255 11.730 9.505 12.060 ;
      RECT 10.095 11.730 10.425 12.060 ;
      RECT 1.435 13.810 1.605 23.660 ;
      RECT 2.355 13.810 2.525 23.660 ;
      RECT 3.275 13.810 3.445 23.660 ;
      RECT 4.195 13.810 4.365 23.660 ;
      RECT 5.115 13.810 5.285 23.660 ;
      RECT 6.035 13.810 6.205 23.660 ;
      RECT 6.955 13.810 7.125 23.660 ;
      RECT 7.875 13.810 8.045 23.660 ;
      RECT 8.795 13.810 8.965 23.660 ;
      RECT 9.715 13.810 9.885 23.660 ;
      RECT 10.635 13.810 10.805 23.660 ;
      RECT 1.815 23.980 2.145 24.310 ;
      RECT 2.735 23.980 3.985 24.310 ;
      RECT 4.575 23.980 5.825 24.310 ;
      RECT 6.415 23.980 7.665 24.310 ;
      RECT 8.255 23.980 9.505 24.310 ;
      RECT 10.095 23.980 10.425 24.310 ;
      RECT 0.400 0.400 11.840 0.810 ;
      RECT 0.400 0.810 0.810 26.160 ;
      RECT 11.430 0.810 11.840 26.160 ;
      RECT 0.400 26.160 11.840 26.570 ;
    LAYER met1 ;
      RECT 2.295 1.660 2.585 11.310 ;
      RECT 3.215 1.660 3.505 11.310 ;
      RECT 4.135 1.660 4.425 11.310 ;
      RECT 5.055 1.660 5.345 11.310 ;
      RECT 5.975 1.660 6.265 11.310 ;
      RECT 6.895 1.660 7.185 11.310 ;
      RECT 7.815 1.660 8.105 11.310 ;
      RECT 8.735 1.660 9.025 11.310 ;
      RECT 9.655 1.660 9.945 11.310 ;
      RECT 1.375 1.660 1.665 11.780 ;
      RECT 1.375 11.780 2.125 12.010 ;
      RECT 10.575 1.660 10.865 11.780 ;
      RECT 10.115 11.780 10.865 12.010 ;
      RECT 2.755 11.780 3.965 12.010 ;
      RECT 3.215 12.010 3.505 12.670 ;
      RECT 8.275 11.780 9.485 12.010 ;
      RECT 8.735 12.010 9.025 12.670 ;
      RECT 4.595 11.780 5.805 12.010 ;
      RECT 5.055 12.010 5.345 13.370 ;
      RECT 6.435 11.780 7.645 12.010 ;
      RECT 6.895 12.010 7.185 13.370 ;
      RECT 2.295 13.910 2.585 23.560 ;
      RECT 3.215 13.910 3.505 23.560 ;
      RECT 4.135 13.910 4.425 23.560 ;
      RECT 5.055 13.910 5.345 23.560 ;
      RECT 5.975 13.910 6.265 23.560 ;
      RECT 6.895 13.910 7.185 23.560 ;
      RECT 7.815 13.910 8.105 23.560 ;
      RECT 8.735 13.910 9.025 23.560 ;
      RECT 9.655 13.910 9.945 23.560 ;
      RECT 1.375 13.910 1.665 24.030 ;
      RECT 1.375 24.030 2.125 24.260 ;
      RECT 10.575 13.910 10.865 24.030 ;
      RECT 10.115 24.030 10.865 24.260 ;
      RECT 2.755 24.030 3.965 24.260 ;
      RECT 3.215 24.260 3.505 24.920 ;
      RECT 8.275 24.030 9.485 24.260 ;
      RECT 8.735 24.260 9.025 24.920 ;
      RECT 4.595 24.030 5.805 24.260 ;
      RECT 5.055 24.260 5.345 25.620 ;
      RECT 6.435 24.030 7.645 24.260 ;
      RECT 6.895 24.260 7.185 25.620 ;
      RECT 0.400 0.400 11.840 0.810 ;
      RECT 0.400 0.810 0.810 26.160 ;
      RECT 11.430 0.810 11.840 26.160 ;
      RECT 0.400 26.160 11.840 26.570 ;
    LAYER met2 ;
      RECT 5.620 0.400 6.320 0.810 ;
      RECT 1.310 1.460 10.930 4.610 ;
      RECT 1.310 4.910 10.930 8.060 ;
      RECT 1.310 8.360 10.930 11.510 ;
      RECT 1.310 12.310 10.930 12.710 ;
      RECT 1.310 13.010 10.930 13.410 ;
      RECT 1.310 13.710 10.930 16.860 ;
      RECT 1.310 17.160 10.930 20.310 ;
      RECT 1.310 20.610 10.930 23.760 ;
      RECT 1.310 24.560 10.930 24.960 ;
      RECT 1.310 25.260 10.930 25.660 ;
      RECT 5.620 26.160 6.320 26.570 ;
  END
END input_pair

END LIBRARY
