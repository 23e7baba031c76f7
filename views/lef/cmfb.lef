# cmfb, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cmfb
  CLASS BLOCK ;
  FOREIGN cmfb 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.74 BY 42.4 ;
  SYMMETRY X Y ;
  PIN cmfb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.670 0.000 7.070 12.270 ;
    END
  END cmfb
  PIN outn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.820 0.000 12.220 12.270 ;
    END
  END outn
  PIN outp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.520 0.000 1.920 12.270 ;
    END
  END outp
  PIN phi1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.475 13.740 4.875 ;
    END
  END phi1
  PIN phi1_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.260 13.740 11.660 ;
    END
  END phi1_b
  PIN phi2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.175 13.740 5.575 ;
    END
  END phi2
  PIN phi2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.960 13.740 12.360 ;
    END
  END phi2_b
  PIN vbn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.300 0.000 4.700 10.755 ;
    END
  END vbn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.480 0.000 3.880 10.755 ;
    END
  END vcm
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.600 7.185 13.140 7.595 ;
        RECT 0.600 7.595 1.010 9.925 ;
        RECT 0.000 9.925 1.010 10.525 ;
        RECT 0.600 10.525 1.010 12.860 ;
        RECT 12.730 7.595 13.140 12.860 ;
        RECT 0.600 12.860 13.140 13.270 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.600 0.400 13.140 0.810 ;
        RECT 0.600 0.810 1.010 3.140 ;
        RECT 0.000 3.140 1.010 3.740 ;
        RECT 0.600 3.740 1.010 6.075 ;
        RECT 12.730 0.810 13.140 6.075 ;
        RECT 0.600 6.075 13.140 6.485 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 1.635 1.550 1.805 3.580 ;
      RECT 2.205 1.550 2.375 3.580 ;
      RECT 3.025 1.550 3.195 3.580 ;
      RECT 3.595 1.550 3.765 3.580 ;
      RECT 4.415 1.550 4.585 3.580 ;
      RECT 4.985 1.550 5.155 3.580 ;
      RECT 5.805 1.550 5.975 3.580 ;
      RECT 6.375 1.550 6.545 3.580 ;
      RECT 7.195 1.550 7.365 3.580 ;
      RECT 7.765 1.550 7.935 3.580 ;
      RECT 8.585 1.550 8.755 3.580 ;
      RECT 9.155 1.550 9.325 3.580 ;
      RECT 9.975 1.550 10.145 3.580 ;
      RECT 10.545 1.550 10.715 3.580 ;
      RECT 11.365 1.550 11.535 3.580 ;
      RECT 11.935 1.550 12.105 3.580 ;
      RECT 1.840 3.895 2.170 4.225 ;
      RECT 3.230 3.895 3.560 4.225 ;
      RECT 4.620 3.895 4.950 4.225 ;
      RECT 6.010 3.895 6.340 4.225 ;
      RECT 7.400 3.895 7.730 4.225 ;
      RECT 8.790 3.895 9.120 4.225 ;
      RECT 10.180 3.895 10.510 4.225 ;
      RECT 11.570 3.895 11.900 4.225 ;
      RECT 0.600 0.400 13.140 0.810 ;
      RECT 0.600 0.810 1.010 6.075 ;
      RECT 12.730 0.810 13.140 6.075 ;
      RECT 0.600 6.075 13.140 6.485 ;
      RECT 1.635 8.335 1.805 10.365 ;
      RECT 2.205 8.335 2.375 10.365 ;
      RECT 3.025 8.335 3.195 10.365 ;
      RECT 3.595 8.335 3.765 10.365 ;
      RECT 4.415 8.335 4.585 10.365 ;
      RECT 4.985 8.335 5.155 10.365 ;
      RECT 5.805 8.335 5.975 10.365 ;
      RECT 6.375 8.335 6.545 10.365 ;
      RECT 7.195 8.335 7.365 10.365 ;
      RECT 7.765 8.335 7.935 10.365 ;
      RECT 8.585 8.335 8.755 10.365 ;
      RECT 9.155 8.335 9.325 10.365 ;
      RECT 9.975 8.335 10.145 10.365 ;
      RECT 10.545 8.335 10.715 10.365 ;
      RECT 11.365 8.335 11.535 10.365 ;
      RECT 11.935 8.335 12.105 10.365 ;
      RECT 1.840 10.680 2.170 11.010 ;
      RECT 3.230 10.680 3.560 11.010 ;
      RECT 4.620 10.680 4.950 11.010 ;
      RECT 6.010 10.680 6.340 11.010 ;
      RECT 7.400 10.680 7.730 11.010 ;
      RECT 8.790 10.680 9.120 11.010 ;
      RECT 10.180 10.680 10.510 11.010 ;
      RECT 11.570 10.680 11.900 11.010 ;
      RECT 0.600 7.185 13.140 7.595 ;
      RECT 0.600 7.595 1.010 12.860 ;
      RECT 12.730 7.595 13.140 12.860 ;
      RECT 0.600 12.860 13.140 13.270 ;
    LAYER met1 ;
      RECT 1.575 1.520 1.865 3.610 ;
      RECT 2.145 1.520 2.435 3.610 ;
      RECT 2.965 1.520 3.255 3.610 ;
      RECT 3.535 1.520 3.825 3.610 ;
      RECT 4.355 1.520 4.645 3.610 ;
      RECT 4.925 1.520 5.215 3.610 ;
      RECT 5.745 1.520 6.035 3.610 ;
      RECT 6.315 1.520 6.605 3.610 ;
      RECT 7.135 1.520 7.425 3.610 ;
      RECT 7.705 1.520 7.995 3.610 ;
      RECT 8.525 1.520 8.815 3.610 ;
      RECT 9.095 1.520 9.385 3.610 ;
      RECT 9.915 1.520 10.205 3.610 ;
      RECT 10.485 1.520 10.775 3.610 ;
      RECT 11.305 1.520 11.595 3.610 ;
      RECT 11.875 1.520 12.165 3.610 ;
      RECT 3.250 3.945 3.540 4.835 ;
      RECT 4.640 3.945 4.930 4.835 ;
      RECT 8.810 3.945 9.100 4.835 ;
      RECT 10.200 3.945 10.490 4.835 ;
      RECT 1.860 3.945 2.150 5.535 ;
      RECT 6.030 3.945 6.320 5.535 ;
      RECT 7.420 3.945 7.710 5.535 ;
      RECT 11.590 3.945 11.880 5.535 ;
      RECT 1.575 8.305 1.865 10.395 ;
      RECT 2.145 8.305 2.435 10.395 ;
      RECT 2.965 8.305 3.255 10.395 ;
      RECT 3.535 8.305 3.825 10.395 ;
      RECT 4.355 8.305 4.645 10.395 ;
      RECT 4.925 8.305 5.215 10.395 ;
      RECT 5.745 8.305 6.035 10.395 ;
      RECT 6.315 8.305 6.605 10.395 ;
      RECT 7.135 8.305 7.425 10.395 ;
      RECT 7.705 8.305 7.995 10.395 ;
      RECT 8.525 8.305 8.815 10.395 ;
      RECT 9.095 8.305 9.385 10.395 ;
      RECT 9.915 8.305 10.205 10.395 ;
      RECT 10.485 8.305 10.775 10.395 ;
      RECT 11.305 8.305 11.595 10.395 ;
      RECT 11.875 8.305 12.165 10.395 ;
      RECT 3.250 10.730 3.540 11.620 ;
      RECT 4.640 10.730 4.930 11.620 ;
      RECT 8.810 10.730 9.100 11.620 ;
      RECT 10.200 10.730 10.490 11.620 ;
      RECT 1.860 10.730 2.150 12.320 ;
      RECT 6.030 10.730 6.320 12.320 ;
      RECT 7.420 10.730 7.710 12.320 ;
      RECT 11.590 10.730 11.880 12.320 ;
    LAYER met2 ;
      RECT 1.510 1.460 3.890 2.415 ;
      RECT 4.290 1.460 6.670 2.415 ;
      RECT 7.070 1.460 9.450 2.415 ;
      RECT 9.850 1.460 12.230 2.415 ;
      RECT 1.510 2.715 2.500 3.670 ;
      RECT 2.900 2.715 3.890 3.670 ;
      RECT 4.290 2.715 5.280 3.670 ;
      RECT 5.680 2.715 8.060 3.670 ;
      RECT 8.460 2.715 9.450 3.670 ;
      RECT 9.850 2.715 10.840 3.670 ;
      RECT 11.240 2.715 12.230 3.670 ;
      RECT 3.480 6.285 10.260 6.685 ;
      RECT 4.300 6.985 9.440 7.385 ;
      RECT 1.510 8.245 3.890 9.200 ;
      RECT 4.290 8.245 6.670 9.200 ;
      RECT 7.070 8.245 9.450 9.200 ;
      RECT 9.850 8.245 12.230 9.200 ;
      RECT 1.510 9.500 2.500 10.455 ;
      RECT 2.900 9.500 3.890 10.455 ;
      RECT 4.290 9.500 5.280 10.455 ;
      RECT 5.680 9.500 8.060 10.455 ;
      RECT 8.460 9.500 9.450 10.455 ;
      RECT 9.850 9.500 10.840 10.455 ;
      RECT 11.240 9.500 12.230 10.455 ;
    LAYER met3 ;
      RECT 9.040 1.310 9.440 10.755 ;
      RECT 9.860 1.310 10.260 10.755 ;
      RECT 2.500 1.310 2.900 12.270 ;
      RECT 10.840 1.310 11.240 12.270 ;
      RECT 5.280 1.310 5.680 13.470 ;
      RECT 1.140 13.470 6.270 18.600 ;
      RECT 8.060 1.310 8.460 13.470 ;
      RECT 7.470 13.470 12.600 18.600 ;
      RECT 1.140 19.800 12.600 42.000 ;
    LAYER met4 ;
      RECT 2.500 11.870 2.900 13.610 ;
      RECT 1.280 13.610 6.130 18.460 ;
      RECT 10.840 11.870 11.240 13.610 ;
      RECT 7.610 13.610 12.460 18.460 ;
      RECT 0.480 11.870 1.920 12.270 ;
      RECT 0.480 12.270 0.880 19.940 ;
      RECT 0.480 19.940 6.130 41.860 ;
      RECT 6.670 11.870 7.070 41.860 ;
      RECT 11.820 11.870 13.260 12.270 ;
      RECT 12.860 12.270 13.260 19.940 ;
      RECT 7.610 19.940 13.260 41.860 ;
  END
END cmfb

END LIBRARY
