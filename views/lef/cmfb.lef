# cmfb, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cmfb
  CLASS BLOCK ;
  FOREIGN cmfb 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.72 BY 35.63 ;
  SYMMETRY X Y ;
  PIN cmfb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.660 0.000 9.060 10.670 ;
    END
  END cmfb
  PIN outn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.810 0.000 14.210 10.670 ;
    END
  END outn
  PIN outp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.510 0.000 3.910 10.670 ;
    END
  END outp
  PIN phi1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.675 17.720 4.075 ;
    END
  END phi1
  PIN phi1_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 9.660 17.720 10.060 ;
    END
  END phi1_b
  PIN phi2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.375 17.720 4.775 ;
    END
  END phi2
  PIN phi2_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 10.360 17.720 10.760 ;
    END
  END phi2_b
  PIN vbn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.290 0.000 6.690 9.155 ;
    END
  END vbn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.470 0.000 5.870 9.155 ;
    END
  END vcm
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.590 6.385 15.130 6.795 ;
        RECT 2.590 6.795 3.000 8.725 ;
        RECT 0.000 8.725 3.000 9.325 ;
        RECT 2.590 9.325 3.000 11.260 ;
        RECT 14.720 6.795 15.130 11.260 ;
        RECT 2.590 11.260 15.130 11.670 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 2.590 0.400 15.130 0.810 ;
        RECT 2.590 0.810 3.000 2.740 ;
        RECT 0.000 2.740 3.000 3.340 ;
        RECT 2.590 3.340 3.000 5.275 ;
        RECT 14.720 0.810 15.130 5.275 ;
        RECT 2.590 5.275 15.130 5.685 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 3.625 1.490 3.795 2.840 ;
      RECT 4.195 1.490 4.365 2.840 ;
      RECT 5.015 1.490 5.185 2.840 ;
      RECT 5.585 1.490 5.755 2.840 ;
      RECT 6.405 1.490 6.575 2.840 ;
      RECT 6.975 1.490 7.145 2.840 ;
      RECT 7.795 1.490 7.965 2.840 ;
      RECT 8.365 1.490 8.535 2.840 ;
      RECT 9.185 1.490 9.355 2.840 ;
      RECT 9.755 1.490 9.925 2.840 ;
      RECT 10.575 1.490 10.745 2.840 ;
      RECT 11.145 1.490 11.315 2.840 ;
      RECT 11.965 1.490 12.135 2.840 ;
      RECT 12.535 1.490 12.705 2.840 ;
      RECT 13.355 1.490 13.525 2.840 ;
      RECT 13.925 1.490 14.095 2.840 ;
      RECT 3.830 3.095 4.160 3.425 ;
      RECT 5.220 3.095 5.550 3.425 ;
      RECT 6.610 3.095 6.940 3.425 ;
      RECT 8.000 3.095 8.330 3.425 ;
      RECT 9.390 3.095 9.720 3.425 ;
      RECT 10.780 3.095 11.110 3.425 ;
      RECT 12.170 3.095 12.500 3.425 ;
      RECT 13.560 3.095 13.890 3.425 ;
      RECT 2.590 0.400 15.130 0.810 ;
      RECT 2.590 0.810 3.000 5.275 ;
      RECT 14.720 0.810 15.130 5.275 ;
      RECT 2.590 5.275 15.130 5.685 ;
      RECT 3.625 7.475 3.795 8.825 ;
      RECT 4.195 7.475 4.365 8.825 ;
      RECT 5.015 7.475 5.185 8.825 ;
      RECT 5.585 7.475 5.755 8.825 ;
      RECT 6.405 7.475 6.575 8.825 ;
      RECT 6.975 7.475 7.145 8.825 ;
      RECT 7.795 7.475 7.965 8.825 ;
      RECT 8.365 7.475 8.535 8.825 ;
      RECT 9.185 7.475 9.355 8.825 ;
      RECT 9.755 7.475 9.925 8.825 ;
      RECT 10.575 7.475 10.745 8.825 ;
      RECT 11.145 7.475 11.315 8.825 ;
      RECT 11.965 7.475 12.135 8.825 ;
      RECT 12.535 7.475 12.705 8.825 ;
      RECT 13.355 7.475 13.525 8.825 ;
      RECT 13.925 7.475 14.095 8.825 ;
      RECT 3.830 9.080 4.160 9.410 ;
      RECT 5.220 9.080 5.550 9.410 ;
      RECT 6.610 9.080 6.940 9.410 ;
      RECT 8.000 9.080 8.330 9.410 ;
      RECT 9.390 9.080 9.720 9.410 ;
      RECT 10.780 9.080 11.110 9.410 ;
      RECT 12.170 9.080 12.500 9.410 ;
      RECT 13.560 9.080 13.890 9.410 ;
      RECT 2.590 6.385 15.130 6.795 ;
      RECT 2.590 6.795 3.000 11.260 ;
      RECT 14.720 6.795 15.130 11.260 ;
      RECT 2.590 11.260 15.130 11.670 ;
    LAYER met1 ;
      RECT 3.565 1.480 3.855 2.850 ;
      RECT 4.135 1.480 4.425 2.850 ;
      RECT 4.955 1.480 5.245 2.850 ;
      RECT 5.525 1.480 5.815 2.850 ;
      RECT 6.345 1.480 6.635 2.850 ;
      RECT 6.915 1.480 7.205 2.850 ;
      RECT 7.735 1.480 8.025 2.850 ;
      RECT 8.305 1.480 8.595 2.850 ;
      RECT 9.125 1.480 9.415 2.850 ;
      RECT 9.695 1.480 9.985 2.850 ;
      RECT 10.515 1.480 10.805 2.850 ;
      RECT 11.085 1.480 11.375 2.850 ;
      RECT 11.905 1.480 12.195 2.850 ;
      RECT 12.475 1.480 12.765 2.850 ;
      RECT 13.295 1.480 13.585 2.850 ;
      RECT 13.865 1.480 14.155 2.850 ;
      RECT 5.240 3.145 5.530 4.035 ;
      RECT 6.630 3.145 6.920 4.035 ;
      RECT 10.800 3.145 11.090 4.035 ;
      RECT 12.190 3.145 12.480 4.035 ;
      RECT 3.850 3.145 4.140 4.735 ;
      RECT 8.020 3.145 8.310 4.735 ;
      RECT 9.410 3.145 9.700 4.735 ;
      RECT 13.580 3.145 13.870 4.735 ;
      RECT 3.565 7.465 3.855 8.835 ;
      RECT 4.135 7.465 4.425 8.835 ;
      RECT 4.955 7.465 5.245 8.835 ;
      RECT 5.525 7.465 5.815 8.835 ;
      RECT 6.345 7.465 6.635 8.835 ;
      RECT 6.915 7.465 7.205 8.835 ;
      RECT 7.735 7.465 8.025 8.835 ;
      RECT 8.305 7.465 8.595 8.835 ;
      RECT 9.125 7.465 9.415 8.835 ;
      RECT 9.695 7.465 9.985 8.835 ;
      RECT 10.515 7.465 10.805 8.835 ;
      RECT 11.085 7.465 11.375 8.835 ;
      RECT 11.905 7.465 12.195 8.835 ;
      RECT 12.475 7.465 12.765 8.835 ;
      RECT 13.295 7.465 13.585 8.835 ;
      RECT 13.865 7.465 14.155 8.835 ;
      RECT 5.240 9.130 5.530 10.020 ;
      RECT 6.630 9.130 6.920 10.020 ;
      RECT 10.800 9.130 11.090 10.020 ;
      RECT 12.190 9.130 12.480 10.020 ;
      RECT 3.850 9.130 4.140 10.720 ;
      RECT 8.020 9.130 8.310 10.720 ;
      RECT 9.410 9.130 9.700 10.720 ;
      RECT 13.580 9.130 13.870 10.720 ;
    LAYER met2 ;
      RECT 3.500 1.460 5.880 2.015 ;
      RECT 6.280 1.460 8.660 2.015 ;
      RECT 9.060 1.460 11.440 2.015 ;
      RECT 11.840 1.460 14.220 2.015 ;
      RECT 3.500 2.315 4.490 2.870 ;
      RECT 4.890 2.315 5.880 2.870 ;
      RECT 6.280 2.315 7.270 2.870 ;
      RECT 7.670 2.315 10.050 2.870 ;
      RECT 10.450 2.315 11.440 2.870 ;
      RECT 11.840 2.315 12.830 2.870 ;
      RECT 13.230 2.315 14.220 2.870 ;
      RECT 5.470 5.485 12.250 5.885 ;
      RECT 6.290 6.185 11.430 6.585 ;
      RECT 3.500 7.445 5.880 8.000 ;
      RECT 6.280 7.445 8.660 8.000 ;
      RECT 9.060 7.445 11.440 8.000 ;
      RECT 11.840 7.445 14.220 8.000 ;
      RECT 3.500 8.300 4.490 8.855 ;
      RECT 4.890 8.300 5.880 8.855 ;
      RECT 6.280 8.300 7.270 8.855 ;
      RECT 7.670 8.300 10.050 8.855 ;
      RECT 10.450 8.300 11.440 8.855 ;
      RECT 11.840 8.300 12.830 8.855 ;
      RECT 13.230 8.300 14.220 8.855 ;
    LAYER met3 ;
      RECT 11.030 1.310 11.430 9.155 ;
      RECT 11.850 1.310 12.250 9.155 ;
      RECT 4.490 1.310 4.890 10.670 ;
      RECT 12.830 1.310 13.230 10.670 ;
      RECT 7.270 1.310 7.670 11.870 ;
      RECT 1.060 11.870 8.260 19.070 ;
      RECT 10.050 1.310 10.450 11.870 ;
      RECT 9.460 11.870 16.660 19.070 ;
      RECT 1.060 20.270 16.660 35.230 ;
    LAYER met4 ;
      RECT 4.490 10.270 4.890 12.010 ;
      RECT 1.200 12.010 8.120 18.930 ;
      RECT 12.830 10.270 13.230 12.010 ;
      RECT 9.600 12.010 16.520 18.930 ;
      RECT 0.400 10.270 3.910 10.670 ;
      RECT 0.400 10.670 0.800 20.410 ;
      RECT 0.400 20.410 8.120 35.090 ;
      RECT 8.660 10.270 9.060 35.090 ;
      RECT 13.810 10.270 17.320 10.670 ;
      RECT 16.920 10.670 17.320 20.410 ;
      RECT 9.600 20.410 17.320 35.090 ;
  END
END cmfb

END LIBRARY
