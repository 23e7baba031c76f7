# cmfb, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cmfb
  CLASS BLOCK ;
  FOREIGN cmfb 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.72 BY 37.89 ;
  SYMMETRY X Y ;
  PIN cmfb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.660 0.000 9.060 12.930 ;
    END
  END cmfb
  PIN outn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.810 0.000 14.210 12.930 ;
    END
  END outn
  PIN outp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.510 0.000 3.910 12.930 ;
    END
  END outp
  PIN phi1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.805 17.720 5.205 ;
    END
  END phi1
  PIN phi1_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.920 17.720 12.320 ;
    END
  END phi1_b
  PIN phi2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.505 17.720 5.905 ;
    END
  END phi2
  PIN phi2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 12.620 17.720 13.020 ;
    END
  END phi2_b
  PIN vbn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.290 0.000 6.690 11.415 ;
    END
  END vbn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.470 0.000 5.870 11.415 ;
    END
  END vcm
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.590 7.515 15.130 7.925 ;
        RECT 2.590 7.925 3.000 10.420 ;
        RECT 0.000 10.420 3.000 11.020 ;
        RECT 2.590 11.020 3.000 13.520 ;
        RECT 14.720 7.925 15.130 13.520 ;
        RECT 2.590 13.520 15.130 13.930 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 2.590 0.400 15.130 0.810 ;
        RECT 2.590 0.810 3.000 3.305 ;
        RECT 0.000 3.305 3.000 3.905 ;
        RECT 2.590 3.905 3.000 6.405 ;
        RECT 14.720 0.810 15.130 6.405 ;
        RECT 2.590 6.405 15.130 6.815 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 3.625 1.545 3.795 3.915 ;
      RECT 4.195 1.545 4.365 3.915 ;
      RECT 5.015 1.545 5.185 3.915 ;
      RECT 5.585 1.545 5.755 3.915 ;
      RECT 6.405 1.545 6.575 3.915 ;
      RECT 6.975 1.545 7.145 3.915 ;
      RECT 7.795 1.545 7.965 3.915 ;
      RECT 8.365 1.545 8.535 3.915 ;
      RECT 9.185 1.545 9.355 3.915 ;
      RECT 9.755 1.545 9.925 3.915 ;
      RECT 10.575 1.545 10.745 3.915 ;
      RECT 11.145 1.545 11.315 3.915 ;
      RECT 11.965 1.545 12.135 3.915 ;
      RECT 12.535 1.545 12.705 3.915 ;
      RECT 13.355 1.545 13.525 3.915 ;
      RECT 13.925 1.545 14.095 3.915 ;
      RECT 3.830 4.225 4.160 4.555 ;
      RECT 5.220 4.225 5.550 4.555 ;
      RECT 6.610 4.225 6.940 4.555 ;
      RECT 8.000 4.225 8.330 4.555 ;
      RECT 9.390 4.225 9.720 4.555 ;
      RECT 10.780 4.225 11.110 4.555 ;
      RECT 12.170 4.225 12.500 4.555 ;
      RECT 13.560 4.225 13.890 4.555 ;
      RECT 2.590 0.400 15.130 0.810 ;
      RECT 2.590 0.810 3.000 6.405 ;
      RECT 14.720 0.810 15.130 6.405 ;
      RECT 2.590 6.405 15.130 6.815 ;
      RECT 3.625 8.660 3.795 11.030 ;
      RECT 4.195 8.660 4.365 11.030 ;
      RECT 5.015 8.660 5.185 11.030 ;
      RECT 5.585 8.660 5.755 11.030 ;
      RECT 6.405 8.660 6.575 11.030 ;
      RECT 6.975 8.660 7.145 11.030 ;
      RECT 7.795 8.660 7.965 11.030 ;
      RECT 8.365 8.660 8.535 11.030 ;
      RECT 9.185 8.660 9.355 11.030 ;
      RECT 9.755 8.660 9.925 11.030 ;
      RECT 10.575 8.660 10.745 11.030 ;
      RECT 11.145 8.660 11.315 11.030 ;
      RECT 11.965 8.660 12.135 11.030 ;
      RECT 12.535 8.660 12.705 11.030 ;
      RECT 13.355 8.660 13.525 11.030 ;
      RECT 13.925 8.660 14.095 11.030 ;
      RECT 3.830 11.340 4.160 11.670 ;
      RECT 5.220 11.340 5.550 11.670 ;
      RECT 6.610 11.340 6.940 11.670 ;
      RECT 8.000 11.340 8.330 11.670 ;
      RECT 9.390 11.340 9.720 11.670 ;
      RECT 10.780 11.340 11.110 11.670 ;
      RECT 12.170 11.340 12.500 11.670 ;
      RECT 13.560 11.340 13.890 11.670 ;
      RECT 2.590 7.515 15.130 7.925 ;
      RECT 2.590 7.925 3.000 13.520 ;
      RECT 14.720 7.925 15.130 13.520 ;
      RECT 2.590 13.520 15.130 13.930 ;
    LAYER met1 ;
      RECT 3.565 1.505 3.855 3.955 ;
      RECT 4.135 1.505 4.425 3.955 ;
      RECT 4.955 1.505 5.245 3.955 ;
      RECT 5.525 1.505 5.815 3.955 ;
      RECT 6.345 1.505 6.635 3.955 ;
      RECT 6.915 1.505 7.205 3.955 ;
      RECT 7.735 1.505 8.025 3.955 ;
      RECT 8.305 1.505 8.595 3.955 ;
      RECT 9.125 1.505 9.415 3.955 ;
      RECT 9.695 1.505 9.985 3.955 ;
      RECT 10.515 1.505 10.805 3.955 ;
      RECT 11.085 1.505 11.375 3.955 ;
      RECT 11.905 1.505 12.195 3.955 ;
      RECT 12.475 1.505 12.765 3.955 ;
      RECT 13.295 1.505 13.585 3.955 ;
      RECT 13.865 1.505 14.155 3.955 ;
      RECT 5.240 4.275 5.530 5.165 ;
      RECT 6.630 4.275 6.920 5.165 ;
      RECT 10.800 4.275 11.090 5.165 ;
      RECT 12.190 4.275 12.480 5.165 ;
      RECT 3.850 4.275 4.140 5.865 ;
      RECT 8.020 4.275 8.310 5.865 ;
      RECT 9.410 4.275 9.700 5.865 ;
      RECT 13.580 4.275 13.870 5.865 ;
      RECT 3.565 8.620 3.855 11.070 ;
      RECT 4.135 8.620 4.425 11.070 ;
      RECT 4.955 8.620 5.245 11.070 ;
      RECT 5.525 8.620 5.815 11.070 ;
      RECT 6.345 8.620 6.635 11.070 ;
      RECT 6.915 8.620 7.205 11.070 ;
      RECT 7.735 8.620 8.025 11.070 ;
      RECT 8.305 8.620 8.595 11.070 ;
      RECT 9.125 8.620 9.415 11.070 ;
      RECT 9.695 8.620 9.985 11.070 ;
      RECT 10.515 8.620 10.805 11.070 ;
      RECT 11.085 8.620 11.375 11.070 ;
      RECT 11.905 8.620 12.195 11.070 ;
      RECT 12.475 8.620 12.765 11.070 ;
      RECT 13.295 8.620 13.585 11.070 ;
      RECT 13.865 8.620 14.155 11.070 ;
      RECT 5.240 11.390 5.530 12.280 ;
      RECT 6.630 11.390 6.920 12.280 ;
      RECT 10.800 11.390 11.090 12.280 ;
      RECT 12.190 11.390 12.480 12.280 ;
      RECT 3.850 11.390 4.140 12.980 ;
      RECT 8.020 11.390 8.310 12.980 ;
      RECT 9.410 11.390 9.700 12.980 ;
      RECT 13.580 11.390 13.870 12.980 ;
    LAYER met2 ;
      RECT 3.500 1.460 5.880 2.580 ;
      RECT 6.280 1.460 8.660 2.580 ;
      RECT 9.060 1.460 11.440 2.580 ;
      RECT 11.840 1.460 14.220 2.580 ;
      RECT 3.500 2.880 4.490 4.000 ;
      RECT 4.890 2.880 5.880 4.000 ;
      RECT 6.280 2.880 7.270 4.000 ;
      RECT 7.670 2.880 10.050 4.000 ;
      RECT 10.450 2.880 11.440 4.000 ;
      RECT 11.840 2.880 12.830 4.000 ;
      RECT 13.230 2.880 14.220 4.000 ;
      RECT 5.470 6.615 12.250 7.015 ;
      RECT 6.290 7.315 11.430 7.715 ;
      RECT 3.500 8.575 5.880 9.695 ;
      RECT 6.280 8.575 8.660 9.695 ;
      RECT 9.060 8.575 11.440 9.695 ;
      RECT 11.840 8.575 14.220 9.695 ;
      RECT 3.500 9.995 4.490 11.115 ;
      RECT 4.890 9.995 5.880 11.115 ;
      RECT 6.280 9.995 7.270 11.115 ;
      RECT 7.670 9.995 10.050 11.115 ;
      RECT 10.450 9.995 11.440 11.115 ;
      RECT 11.840 9.995 12.830 11.115 ;
      RECT 13.230 9.995 14.220 11.115 ;
    LAYER met3 ;
      RECT 11.030 1.310 11.430 11.415 ;
      RECT 11.850 1.310 12.250 11.415 ;
      RECT 4.490 1.310 4.890 12.930 ;
      RECT 12.830 1.310 13.230 12.930 ;
      RECT 7.270 1.310 7.670 14.130 ;
      RECT 1.060 14.130 8.260 21.330 ;
      RECT 10.050 1.310 10.450 14.130 ;
      RECT 9.460 14.130 16.660 21.330 ;
      RECT 1.060 22.530 16.660 37.490 ;
    LAYER met4 ;
      RECT 4.490 12.530 4.890 14.270 ;
      RECT 1.200 14.270 8.120 21.190 ;
      RECT 12.830 12.530 13.230 14.270 ;
      RECT 9.600 14.270 16.520 21.190 ;
      RECT 0.400 12.530 3.910 12.930 ;
      RECT 0.400 12.930 0.800 22.670 ;
      RECT 0.400 22.670 8.120 37.350 ;
      RECT 8.660 12.530 9.060 37.350 ;
      RECT 13.810 12.530 17.320 12.930 ;
      RECT 16.920 12.930 17.320 22.670 ;
      RECT 9.600 22.670 17.320 37.350 ;
  END
END cmfb

END LIBRARY
