# input_pair, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 12.24 BY 20.87 ;
  SYMMETRY X Y ;
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.765 0.000 10.165 20.870 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.070 0.000 2.470 20.870 ;
    END
  END drain_p
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.840 0.000 8.240 20.870 ;
    END
  END inn
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.995 0.000 4.395 20.870 ;
    END
  END inp
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.920 0.000 6.320 20.870 ;
    END
  END tail
  OBS
    LAYER li1 ;
      RECT 1.435 1.565 1.605 8.355 ;
      RECT 2.355 1.565 2.525 8.355 ;
      RECT 3.275 1.565 3.445 8.355 ;
      RECT 4.195 1.565 4.365 8.355 ;
      RECT 5.115 1.565 5.285 8.355 ;
      RECT 6.035 1.565 6.205 8.355 ;
      RECT 6.955 1.565 7.125 8.355 ;
      RECT 7.875 1.565 8.045 8.355 ;
      RECT 8.795 1.565 8.965 8.355 ;
      RECT 9.715 1.565 9.885 8.355 ;
      RECT 10.635 1.565 10.805 8.355 ;
      RECT 1.815 8.680 2.145 9.010 ;
      RECT 2.735 8.680 3.985 9.010 ;
      RECT 4.575 8.680 5.825 9.010 ;
      RECT 6.415 8.680 7.665 9.010 ;
      RECT 8.255 8.680 9.505 9.010 ;
      RECT 10.095 8.680 10.425 9.010 ;
      RECT 1.435 10.765 1.605 17.555 ;
      RECT 2.355 10.765 2.525 17.555 ;
      RECT 3.275 10.765 3.445 17.555 ;
      RECT 4.195 10.765 4.365 17.555 ;
      RECT 5.115 10.765 5.285 17.555 ;
      RECT 6.035 10.765 6.205 17.555 ;
      RECT 6.955 10.765 7.125 17.555 ;
      RECT 7.875 10.765 8.045 17.555 ;
      RECT 8.795 10.765 8.965 17.555 ;
      RECT 9.715 10.765 9.885 17.555 ;
      RECT 10.635 10.765 10.805 17.555 ;
      RECT 1.815 17.880 2.145 18.210 ;
      RECT 2.735 17.880 3.985 18.210 ;
      RECT 4.575 17.880 5.825 18.210 ;
      RECT 6.415 17.880 7.665 18.210 ;
      RECT 8.255 17.880 9.505 18.210 ;
      RECT 10.095 17.880 10.425 18.210 ;
      RECT 0.400 0.400 11.840 0.810 ;
      RECT 0.400 0.810 0.810 20.060 ;
      RECT 11.430 0.810 11.840 20.060 ;
      RECT 0.400 20.060 11.840 20.470 ;
    LAYER met1 ;
      RECT 2.295 1.575 2.585 8.345 ;
      RECT 3.215 1.575 3.505 8.345 ;
      RECT 4.135 1.575 4.425 8.345 ;
      RECT 5.055 1.575 5.345 8.345 ;
      RECT 5.975 1.575 6.265 8.345 ;
      RECT 6.895 1.575 7.185 8.345 ;
      RECT 7.815 1.575 8.105 8.345 ;
      RECT 8.735 1.575 9.025 8.345 ;
      RECT 9.655 1.575 9.945 8.345 ;
      RECT 1.375 1.575 1.665 8.730 ;
      RECT 1.375 8.730 2.125 8.960 ;
      RECT 10.575 1.575 10.865 8.730 ;
      RECT 10.115 8.730 10.865 8.960 ;
      RECT 2.755 8.730 3.965 8.960 ;
      RECT 3.215 8.960 3.505 9.620 ;
      RECT 8.275 8.730 9.485 8.960 ;
      RECT 8.735 8.960 9.025 9.620 ;
      RECT 4.595 8.730 5.805 8.960 ;
      RECT 5.055 8.960 5.345 10.320 ;
      RECT 6.435 8.730 7.645 8.960 ;
      RECT 6.895 8.960 7.185 10.320 ;
      RECT 2.295 10.775 2.585 17.545 ;
      RECT 3.215 10.775 3.505 17.545 ;
      RECT 4.135 10.775 4.425 17.545 ;
      RECT 5.055 10.775 5.345 17.545 ;
      RECT 5.975 10.775 6.265 17.545 ;
      RECT 6.895 10.775 7.185 17.545 ;
      RECT 7.815 10.775 8.105 17.545 ;
      RECT 8.735 10.775 9.025 17.545 ;
      RECT 9.655 10.775 9.945 17.545 ;
      RECT 1.375 10.775 1.665 17.930 ;
      RECT 1.375 17.930 2.125 18.160 ;
      RECT 10.575 10.775 10.865 17.930 ;
      RECT 10.115 17.930 10.865 18.160 ;
      RECT 4.595 17.930 5.805 18.160 ;
      RECT 5.055 18.160 5.345 18.820 ;
      RECT 6.435 17.930 7.645 18.160 ;
      RECT 6.895 18.160 7.185 18.820 ;
      RECT 2.755 17.930 3.965 18.160 ;
      RECT 3.215 18.160 3.505 19.520 ;
      RECT 8.275 17.930 9.485 18.160 ;
      RECT 8.735 18.160 9.025 19.520 ;
      RECT 0.400 0.400 11.840 0.810 ;
      RECT 0.400 0.810 0.810 20.060 ;
      RECT 11.430 0.810 11.840 20.060 ;
      RECT 0.400 20.060 11.840 20.470 ;
    LAYER met2 ;
      RECT 5.620 0.400 6.320 0.810 ;
      RECT 1.310 1.460 10.930 3.590 ;
      RECT 1.310 3.890 10.930 6.020 ;
      RECT 1.310 6.320 10.930 8.450 ;
      RECT 1.310 9.260 10.930 9.660 ;
      RECT 1.310 9.960 10.930 10.360 ;
      RECT 1.310 10.660 10.930 12.790 ;
      RECT 1.310 13.090 10.930 15.220 ;
      RECT 1.310 15.520 10.930 17.650 ;
      RECT 1.310 18.460 10.930 18.860 ;
      RECT 1.310 19.160 10.930 19.560 ;
      RECT 5.620 20.060 6.320 20.470 ;
  END
END input_pair

END LIBRARY
