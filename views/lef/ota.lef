# ota, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota
  CLASS BLOCK ;
  FOREIGN ota 0 0 ;
  ORIGIN 0 0 ;
  SIZE 151 BY 224.765 ;
  SYMMETRY X Y ;
  PIN chop
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.400 55.410 17.800 224.765 ;
        RECT 133.200 55.410 133.600 224.765 ;
    END
  END chop
  PIN chop_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 16.400 56.610 16.800 224.765 ;
        RECT 134.200 56.610 134.600 224.765 ;
    END
  END chop_b
  PIN cmfb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 135.200 28.840 135.600 224.765 ;
    END
  END cmfb
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.400 1.100 11.800 224.765 ;
        RECT 139.200 1.100 139.600 224.765 ;
    END
  END ibias
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 140.200 50.610 140.600 224.765 ;
    END
  END inn
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.400 50.610 10.800 224.765 ;
    END
  END inp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.400 65.850 9.800 224.765 ;
    END
  END outn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 141.200 65.850 141.600 224.765 ;
    END
  END outp
  PIN vbn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.400 5.900 6.800 224.765 ;
        RECT 144.200 5.900 144.600 224.765 ;
    END
  END vbn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 1.400 106.250 1.800 224.765 ;
        RECT 149.200 125.120 149.600 224.765 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.400 8.300 0.800 224.765 ;
        RECT 150.200 8.300 150.600 224.765 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 75.365 1.925 75.535 4.295 ;
      RECT 75.330 8.730 75.660 9.060 ;
      RECT 74.825 21.950 81.175 22.280 ;
      RECT 40.760 0.800 110.240 1.210 ;
      RECT 40.760 24.130 110.240 24.540 ;
      RECT 75.415 28.530 75.585 35.320 ;
      RECT 75.415 37.780 75.585 44.570 ;
      RECT 20.200 27.340 130.800 27.750 ;
      RECT 20.200 47.100 130.800 47.510 ;
      RECT 68.090 50.310 82.910 50.720 ;
      RECT 68.090 62.340 82.910 62.750 ;
      RECT 71.090 65.550 79.910 65.960 ;
      RECT 71.090 76.170 79.910 76.580 ;
      RECT 75.415 80.570 75.585 87.360 ;
      RECT 75.415 89.820 75.585 96.610 ;
      RECT 69.780 79.380 81.220 79.790 ;
      RECT 69.780 99.140 81.220 99.550 ;
      RECT 69.285 103.575 69.455 116.145 ;
      RECT 70.205 103.575 70.375 116.145 ;
      RECT 71.125 103.575 71.295 116.145 ;
      RECT 72.045 103.575 72.215 116.145 ;
      RECT 73.065 103.575 73.235 116.145 ;
      RECT 73.985 103.575 74.155 116.145 ;
      RECT 74.905 103.575 75.075 116.145 ;
      RECT 75.925 103.575 76.095 116.145 ;
      RECT 76.845 103.575 77.015 116.145 ;
      RECT 77.765 103.575 77.935 116.145 ;
      RECT 78.785 103.575 78.955 116.145 ;
      RECT 79.705 103.575 79.875 116.145 ;
      RECT 80.625 103.575 80.795 116.145 ;
      RECT 81.545 103.575 81.715 116.145 ;
      RECT 68.250 102.350 82.750 102.760 ;
      RECT 68.250 102.760 68.660 118.010 ;
      RECT 82.340 102.760 82.750 118.010 ;
      RECT 68.250 118.010 82.750 118.420 ;
      RECT 75.415 122.400 75.585 135.650 ;
      RECT 74.625 135.990 76.375 136.320 ;
      RECT 75.415 138.585 75.585 151.495 ;
      RECT 75.415 153.255 75.585 166.165 ;
      RECT 43.440 121.220 107.560 121.630 ;
      RECT 43.440 137.470 107.560 137.880 ;
      RECT 43.440 167.920 107.560 168.330 ;
      RECT 75.330 174.910 75.660 175.240 ;
      RECT 75.415 177.615 75.585 190.185 ;
      RECT 74.875 190.570 76.125 190.900 ;
      RECT 75.335 207.405 75.665 207.735 ;
      RECT 36.300 171.130 114.700 171.540 ;
      RECT 36.300 176.390 114.700 176.800 ;
      RECT 36.300 192.050 114.700 192.460 ;
      RECT 36.300 223.555 114.700 223.965 ;
      RECT 107.150 121.630 107.560 137.470 ;
      RECT 114.290 176.800 114.700 192.050 ;
      RECT 107.150 137.880 107.560 167.920 ;
      RECT 114.290 192.460 114.700 223.555 ;
      RECT 114.290 171.540 114.700 176.390 ;
      RECT 80.305 135.990 80.635 136.320 ;
      RECT 76.305 116.530 77.555 116.860 ;
      RECT 79.835 138.585 80.005 151.495 ;
      RECT 84.255 138.585 84.425 151.495 ;
      RECT 88.675 138.585 88.845 151.495 ;
      RECT 93.095 138.585 93.265 151.495 ;
      RECT 97.515 138.585 97.685 151.495 ;
      RECT 101.935 138.585 102.105 151.495 ;
      RECT 106.355 138.585 106.525 151.495 ;
      RECT 77.545 151.770 82.295 152.100 ;
      RECT 86.385 151.770 91.135 152.100 ;
      RECT 95.225 151.770 99.975 152.100 ;
      RECT 104.065 151.770 104.395 152.100 ;
      RECT 79.165 116.530 80.415 116.860 ;
      RECT 79.835 153.255 80.005 166.165 ;
      RECT 84.255 153.255 84.425 166.165 ;
      RECT 88.675 153.255 88.845 166.165 ;
      RECT 93.095 153.255 93.265 166.165 ;
      RECT 97.515 153.255 97.685 166.165 ;
      RECT 101.935 153.255 102.105 166.165 ;
      RECT 106.355 153.255 106.525 166.165 ;
      RECT 77.545 166.440 82.295 166.770 ;
      RECT 86.385 166.440 91.135 166.770 ;
      RECT 95.225 166.440 99.975 166.770 ;
      RECT 104.065 166.440 104.395 166.770 ;
      RECT 76.835 122.400 77.005 135.650 ;
      RECT 76.025 172.255 76.195 174.625 ;
      RECT 78.255 122.400 78.425 135.650 ;
      RECT 79.675 122.400 79.845 135.650 ;
      RECT 76.335 177.615 76.505 190.185 ;
      RECT 81.095 122.400 81.265 135.650 ;
      RECT 76.125 193.180 76.295 207.110 ;
      RECT 81.005 116.530 81.335 116.860 ;
      RECT 77.115 208.890 77.285 221.800 ;
      RECT 81.535 208.890 81.705 221.800 ;
      RECT 85.955 208.890 86.125 221.800 ;
      RECT 90.375 208.890 90.545 221.800 ;
      RECT 94.795 208.890 94.965 221.800 ;
      RECT 99.215 208.890 99.385 221.800 ;
      RECT 100.235 208.890 100.405 221.800 ;
      RECT 104.655 208.890 104.825 221.800 ;
      RECT 109.075 208.890 109.245 221.800 ;
      RECT 113.495 208.890 113.665 221.800 ;
      RECT 79.245 222.075 83.995 222.405 ;
      RECT 88.085 222.075 92.835 222.405 ;
      RECT 96.925 222.075 97.255 222.405 ;
      RECT 102.365 222.075 111.535 222.405 ;
      RECT 77.465 135.990 79.215 136.320 ;
      RECT 43.440 121.630 43.850 137.470 ;
      RECT 36.300 176.800 36.710 192.050 ;
      RECT 36.300 171.540 36.710 176.390 ;
      RECT 43.440 137.880 43.850 167.920 ;
      RECT 36.300 192.460 36.710 223.555 ;
      RECT 46.605 166.440 46.935 166.770 ;
      RECT 51.025 166.440 55.775 166.770 ;
      RECT 59.865 166.440 64.615 166.770 ;
      RECT 68.705 166.440 73.455 166.770 ;
      RECT 70.365 135.990 70.695 136.320 ;
      RECT 71.785 135.990 73.535 136.320 ;
      RECT 72.575 122.400 72.745 135.650 ;
      RECT 73.995 122.400 74.165 135.650 ;
      RECT 46.605 151.770 46.935 152.100 ;
      RECT 74.800 172.255 74.970 174.625 ;
      RECT 51.025 151.770 55.775 152.100 ;
      RECT 59.865 151.770 64.615 152.100 ;
      RECT 74.495 177.615 74.665 190.185 ;
      RECT 68.705 151.770 73.455 152.100 ;
      RECT 70.585 116.530 71.835 116.860 ;
      RECT 44.475 138.585 44.645 151.495 ;
      RECT 74.705 193.180 74.875 207.110 ;
      RECT 48.895 138.585 49.065 151.495 ;
      RECT 53.315 138.585 53.485 151.495 ;
      RECT 37.335 208.890 37.505 221.800 ;
      RECT 41.755 208.890 41.925 221.800 ;
      RECT 46.175 208.890 46.345 221.800 ;
      RECT 50.595 208.890 50.765 221.800 ;
      RECT 55.015 208.890 55.185 221.800 ;
      RECT 59.435 208.890 59.605 221.800 ;
      RECT 63.855 208.890 64.025 221.800 ;
      RECT 68.275 208.890 68.445 221.800 ;
      RECT 72.695 208.890 72.865 221.800 ;
      RECT 44.475 153.255 44.645 166.165 ;
      RECT 48.895 153.255 49.065 166.165 ;
      RECT 53.315 153.255 53.485 166.165 ;
      RECT 57.735 153.255 57.905 166.165 ;
      RECT 62.155 153.255 62.325 166.165 ;
      RECT 66.575 153.255 66.745 166.165 ;
      RECT 70.995 153.255 71.165 166.165 ;
      RECT 57.735 138.585 57.905 151.495 ;
      RECT 62.155 138.585 62.325 151.495 ;
      RECT 66.575 138.585 66.745 151.495 ;
      RECT 39.465 222.075 39.795 222.405 ;
      RECT 43.885 222.075 48.635 222.405 ;
      RECT 52.725 222.075 57.475 222.405 ;
      RECT 61.565 222.075 66.315 222.405 ;
      RECT 70.405 222.075 75.155 222.405 ;
      RECT 70.995 138.585 71.165 151.495 ;
      RECT 73.445 116.530 74.695 116.860 ;
      RECT 69.665 116.530 69.995 116.860 ;
      RECT 69.735 122.400 69.905 135.650 ;
      RECT 71.155 122.400 71.325 135.650 ;
      RECT 68.090 50.720 68.500 62.340 ;
      RECT 40.760 1.210 41.170 24.130 ;
      RECT 20.200 27.750 20.610 47.100 ;
      RECT 71.090 65.960 71.500 76.170 ;
      RECT 69.780 79.790 70.190 99.140 ;
      RECT 74.540 60.160 74.870 60.490 ;
      RECT 47.815 10.170 47.985 21.720 ;
      RECT 73.065 66.635 73.235 74.445 ;
      RECT 73.985 66.635 74.155 74.445 ;
      RECT 74.905 66.635 75.075 74.445 ;
      RECT 73.445 74.690 73.775 75.020 ;
      RECT 74.365 74.690 74.695 75.020 ;
      RECT 53.835 10.170 54.005 21.720 ;
      RECT 70.815 80.570 70.985 87.360 ;
      RECT 71.735 80.570 71.905 87.360 ;
      RECT 72.655 80.570 72.825 87.360 ;
      RECT 73.575 80.570 73.745 87.360 ;
      RECT 74.495 80.570 74.665 87.360 ;
      RECT 59.855 10.170 60.025 21.720 ;
      RECT 71.195 87.710 71.525 88.040 ;
      RECT 72.115 87.710 73.365 88.040 ;
      RECT 73.955 87.710 75.205 88.040 ;
      RECT 70.815 89.820 70.985 96.610 ;
      RECT 71.735 89.820 71.905 96.610 ;
      RECT 72.655 89.820 72.825 96.610 ;
      RECT 73.575 89.820 73.745 96.610 ;
      RECT 74.495 89.820 74.665 96.610 ;
      RECT 65.875 10.170 66.045 21.720 ;
      RECT 71.195 96.960 71.525 97.290 ;
      RECT 72.115 96.960 73.365 97.290 ;
      RECT 73.955 96.960 75.205 97.290 ;
      RECT 71.895 10.170 72.065 21.720 ;
      RECT 44.725 21.950 45.055 22.280 ;
      RECT 50.745 21.950 57.095 22.280 ;
      RECT 62.785 21.950 69.135 22.280 ;
      RECT 73.525 1.925 73.695 4.295 ;
      RECT 73.905 4.580 75.155 4.910 ;
      RECT 21.235 28.530 21.405 35.320 ;
      RECT 27.255 28.530 27.425 35.320 ;
      RECT 33.275 28.530 33.445 35.320 ;
      RECT 39.295 28.530 39.465 35.320 ;
      RECT 45.315 28.530 45.485 35.320 ;
      RECT 51.335 28.530 51.505 35.320 ;
      RECT 57.355 28.530 57.525 35.320 ;
      RECT 63.375 28.530 63.545 35.320 ;
      RECT 69.395 28.530 69.565 35.320 ;
      RECT 72.990 6.075 73.160 8.445 ;
      RECT 24.165 35.670 24.495 36.000 ;
      RECT 30.185 35.670 36.535 36.000 ;
      RECT 42.225 35.670 48.575 36.000 ;
      RECT 54.265 35.670 60.615 36.000 ;
      RECT 66.305 35.670 72.655 36.000 ;
      RECT 21.235 37.780 21.405 44.570 ;
      RECT 27.255 37.780 27.425 44.570 ;
      RECT 33.275 37.780 33.445 44.570 ;
      RECT 39.295 37.780 39.465 44.570 ;
      RECT 45.315 37.780 45.485 44.570 ;
      RECT 51.335 37.780 51.505 44.570 ;
      RECT 57.355 37.780 57.525 44.570 ;
      RECT 63.375 37.780 63.545 44.570 ;
      RECT 69.395 37.780 69.565 44.570 ;
      RECT 74.445 1.925 74.615 4.295 ;
      RECT 24.165 44.920 24.495 45.250 ;
      RECT 30.185 44.920 36.535 45.250 ;
      RECT 42.225 44.920 48.575 45.250 ;
      RECT 54.265 44.920 60.615 45.250 ;
      RECT 66.305 44.920 72.655 45.250 ;
      RECT 41.795 10.170 41.965 21.720 ;
      RECT 72.745 54.215 72.915 54.545 ;
      RECT 73.315 54.215 73.485 54.545 ;
      RECT 74.335 54.215 74.505 54.545 ;
      RECT 74.905 54.215 75.075 54.545 ;
      RECT 72.950 54.810 73.280 55.140 ;
      RECT 74.540 54.810 74.870 55.140 ;
      RECT 72.745 57.085 72.915 59.795 ;
      RECT 73.315 57.085 73.485 59.795 ;
      RECT 74.335 57.085 74.505 59.795 ;
      RECT 74.905 57.085 75.075 59.795 ;
      RECT 72.950 60.160 73.280 60.490 ;
      RECT 80.810 79.790 81.220 99.140 ;
      RECT 109.830 1.210 110.240 24.130 ;
      RECT 82.500 50.720 82.910 62.340 ;
      RECT 79.500 65.960 79.910 76.170 ;
      RECT 130.390 27.750 130.800 47.100 ;
      RECT 76.335 80.570 76.505 87.360 ;
      RECT 77.255 80.570 77.425 87.360 ;
      RECT 78.175 80.570 78.345 87.360 ;
      RECT 79.095 80.570 79.265 87.360 ;
      RECT 80.015 80.570 80.185 87.360 ;
      RECT 99.495 37.780 99.665 44.570 ;
      RECT 105.515 37.780 105.685 44.570 ;
      RECT 111.535 37.780 111.705 44.570 ;
      RECT 75.795 87.710 77.045 88.040 ;
      RECT 77.635 87.710 78.885 88.040 ;
      RECT 79.475 87.710 79.805 88.040 ;
      RECT 117.555 37.780 117.725 44.570 ;
      RECT 123.575 37.780 123.745 44.570 ;
      RECT 129.595 37.780 129.765 44.570 ;
      RECT 87.455 28.530 87.625 35.320 ;
      RECT 93.475 28.530 93.645 35.320 ;
      RECT 99.495 28.530 99.665 35.320 ;
      RECT 76.335 89.820 76.505 96.610 ;
      RECT 77.255 89.820 77.425 96.610 ;
      RECT 78.175 89.820 78.345 96.610 ;
      RECT 79.095 89.820 79.265 96.610 ;
      RECT 80.015 89.820 80.185 96.610 ;
      RECT 105.515 28.530 105.685 35.320 ;
      RECT 111.535 28.530 111.705 35.320 ;
      RECT 78.345 44.920 84.695 45.250 ;
      RECT 75.795 96.960 77.045 97.290 ;
      RECT 77.635 96.960 78.885 97.290 ;
      RECT 79.475 96.960 79.805 97.290 ;
      RECT 90.385 44.920 96.735 45.250 ;
      RECT 102.425 44.920 108.775 45.250 ;
      RECT 114.465 44.920 120.815 45.250 ;
      RECT 126.505 44.920 126.835 45.250 ;
      RECT 117.555 28.530 117.725 35.320 ;
      RECT 123.575 28.530 123.745 35.320 ;
      RECT 129.595 28.530 129.765 35.320 ;
      RECT 86.865 21.950 93.215 22.280 ;
      RECT 98.905 21.950 99.235 22.280 ;
      RECT 75.925 54.215 76.095 54.545 ;
      RECT 76.495 54.215 76.665 54.545 ;
      RECT 77.515 54.215 77.685 54.545 ;
      RECT 78.085 54.215 78.255 54.545 ;
      RECT 105.945 21.950 106.275 22.280 ;
      RECT 77.915 10.170 78.085 21.720 ;
      RECT 76.130 54.810 76.460 55.140 ;
      RECT 77.720 54.810 78.050 55.140 ;
      RECT 83.935 10.170 84.105 21.720 ;
      RECT 78.345 35.670 84.695 36.000 ;
      RECT 90.385 35.670 96.735 36.000 ;
      RECT 102.425 35.670 108.775 36.000 ;
      RECT 75.925 57.085 76.095 59.795 ;
      RECT 76.495 57.085 76.665 59.795 ;
      RECT 77.515 57.085 77.685 59.795 ;
      RECT 78.085 57.085 78.255 59.795 ;
      RECT 114.465 35.670 120.815 36.000 ;
      RECT 126.505 35.670 126.835 36.000 ;
      RECT 76.130 60.160 76.460 60.490 ;
      RECT 77.720 60.160 78.050 60.490 ;
      RECT 89.955 10.170 90.125 21.720 ;
      RECT 95.975 10.170 96.145 21.720 ;
      RECT 101.995 10.170 102.165 21.720 ;
      RECT 103.015 10.170 103.185 21.720 ;
      RECT 75.925 66.635 76.095 74.445 ;
      RECT 76.845 66.635 77.015 74.445 ;
      RECT 77.765 66.635 77.935 74.445 ;
      RECT 109.035 10.170 109.205 21.720 ;
      RECT 77.835 6.075 78.005 8.445 ;
      RECT 76.305 74.690 76.635 75.020 ;
      RECT 77.225 74.690 77.555 75.020 ;
      RECT 76.385 1.925 76.555 4.295 ;
      RECT 76.765 4.580 77.095 4.910 ;
      RECT 77.305 1.925 77.475 4.295 ;
      RECT 81.435 28.530 81.605 35.320 ;
      RECT 81.435 37.780 81.605 44.570 ;
      RECT 87.455 37.780 87.625 44.570 ;
      RECT 93.475 37.780 93.645 44.570 ;
    LAYER met1 ;
      RECT 75.305 1.885 75.595 4.335 ;
      RECT 75.350 8.780 75.640 9.670 ;
      RECT 74.845 22.000 81.155 22.230 ;
      RECT 40.760 0.800 110.240 1.210 ;
      RECT 40.760 24.130 110.240 24.540 ;
      RECT 75.355 28.540 75.645 35.310 ;
      RECT 75.355 37.790 75.645 44.560 ;
      RECT 20.200 27.340 130.800 27.750 ;
      RECT 20.200 47.100 130.800 47.510 ;
      RECT 68.090 50.310 82.910 50.720 ;
      RECT 68.090 62.340 82.910 62.750 ;
      RECT 71.090 65.550 79.910 65.960 ;
      RECT 71.090 76.170 79.910 76.580 ;
      RECT 75.355 80.580 75.645 87.350 ;
      RECT 75.355 89.830 75.645 96.600 ;
      RECT 69.780 79.380 81.220 79.790 ;
      RECT 69.780 99.140 81.220 99.550 ;
      RECT 70.145 103.595 70.435 116.125 ;
      RECT 71.065 103.595 71.355 116.125 ;
      RECT 71.985 103.595 72.275 116.125 ;
      RECT 73.005 103.595 73.295 116.125 ;
      RECT 73.925 103.595 74.215 116.125 ;
      RECT 74.845 103.595 75.135 116.125 ;
      RECT 75.865 103.595 76.155 116.125 ;
      RECT 76.785 103.595 77.075 116.125 ;
      RECT 77.705 103.595 77.995 116.125 ;
      RECT 78.725 103.595 79.015 116.125 ;
      RECT 79.645 103.595 79.935 116.125 ;
      RECT 80.565 103.595 80.855 116.125 ;
      RECT 69.225 103.595 69.515 116.580 ;
      RECT 81.485 103.595 81.775 116.580 ;
      RECT 68.250 102.350 82.750 102.760 ;
      RECT 68.250 102.760 68.660 118.010 ;
      RECT 82.340 102.760 82.750 118.010 ;
      RECT 68.250 118.010 82.750 118.420 ;
      RECT 75.355 122.400 75.645 135.650 ;
      RECT 74.645 136.040 76.355 136.270 ;
      RECT 75.355 136.270 75.645 136.930 ;
      RECT 75.355 138.595 75.645 151.485 ;
      RECT 75.355 153.265 75.645 166.155 ;
      RECT 43.440 121.220 107.560 121.630 ;
      RECT 43.440 137.470 107.560 137.880 ;
      RECT 43.440 167.920 107.560 168.330 ;
      RECT 75.350 174.960 75.640 175.850 ;
      RECT 75.355 177.635 75.645 190.165 ;
      RECT 74.895 190.620 76.105 190.850 ;
      RECT 75.355 190.850 75.645 191.510 ;
      RECT 75.355 207.455 75.645 208.345 ;
      RECT 36.300 171.130 114.700 171.540 ;
      RECT 36.300 176.390 114.700 176.800 ;
      RECT 36.300 192.050 114.700 192.460 ;
      RECT 36.300 223.555 114.700 223.965 ;
      RECT 114.290 171.540 114.700 176.390 ;
      RECT 81.025 116.580 81.775 116.810 ;
      RECT 114.290 176.800 114.700 192.050 ;
      RECT 107.150 137.880 107.560 167.920 ;
      RECT 114.290 192.460 114.700 223.555 ;
      RECT 107.150 121.630 107.560 137.470 ;
      RECT 79.775 138.595 80.065 151.485 ;
      RECT 84.195 138.595 84.485 151.485 ;
      RECT 88.615 138.595 88.905 151.485 ;
      RECT 93.035 138.595 93.325 151.485 ;
      RECT 97.455 138.595 97.745 151.485 ;
      RECT 101.875 138.595 102.165 151.485 ;
      RECT 106.295 138.595 106.585 151.820 ;
      RECT 104.085 151.820 106.585 152.050 ;
      RECT 77.565 151.820 82.275 152.050 ;
      RECT 79.775 152.050 80.065 152.710 ;
      RECT 86.405 151.820 91.115 152.050 ;
      RECT 88.615 152.050 88.905 152.710 ;
      RECT 95.245 151.820 99.955 152.050 ;
      RECT 97.455 152.050 97.745 152.710 ;
      RECT 76.775 122.400 77.065 135.650 ;
      RECT 79.775 153.265 80.065 166.155 ;
      RECT 84.195 153.265 84.485 166.155 ;
      RECT 88.615 153.265 88.905 166.155 ;
      RECT 93.035 153.265 93.325 166.155 ;
      RECT 97.455 153.265 97.745 166.155 ;
      RECT 101.875 153.265 102.165 166.155 ;
      RECT 106.295 153.265 106.585 166.490 ;
      RECT 104.085 166.490 106.585 166.720 ;
      RECT 77.565 166.490 82.275 166.720 ;
      RECT 79.775 166.720 80.065 167.380 ;
      RECT 86.405 166.490 91.115 166.720 ;
      RECT 88.615 166.720 88.905 167.380 ;
      RECT 95.245 166.490 99.955 166.720 ;
      RECT 97.455 166.720 97.745 167.380 ;
      RECT 78.195 122.400 78.485 135.650 ;
      RECT 75.965 172.215 76.255 174.665 ;
      RECT 79.615 122.400 79.905 135.650 ;
      RECT 81.035 122.400 81.325 136.040 ;
      RECT 80.325 136.040 81.325 136.270 ;
      RECT 76.275 177.635 76.565 190.165 ;
      RECT 76.325 116.580 77.535 116.810 ;
      RECT 76.785 116.810 77.075 117.470 ;
      RECT 76.065 193.160 76.355 207.130 ;
      RECT 77.485 136.040 79.195 136.270 ;
      RECT 78.195 136.270 78.485 136.930 ;
      RECT 77.055 208.900 77.345 221.790 ;
      RECT 81.475 208.900 81.765 221.790 ;
      RECT 85.895 208.900 86.185 221.790 ;
      RECT 90.315 208.900 90.605 221.790 ;
      RECT 94.735 208.900 95.025 221.790 ;
      RECT 100.175 208.900 100.465 221.790 ;
      RECT 104.595 208.900 104.885 221.790 ;
      RECT 109.015 208.900 109.305 221.790 ;
      RECT 113.435 208.900 113.725 221.790 ;
      RECT 99.155 208.900 99.445 222.125 ;
      RECT 96.945 222.125 99.445 222.355 ;
      RECT 79.265 222.125 83.975 222.355 ;
      RECT 81.475 222.355 81.765 223.015 ;
      RECT 88.105 222.125 92.815 222.355 ;
      RECT 90.315 222.355 90.605 223.015 ;
      RECT 102.385 222.125 111.515 222.355 ;
      RECT 104.595 222.355 104.885 223.015 ;
      RECT 79.185 116.580 80.395 116.810 ;
      RECT 79.645 116.810 79.935 117.470 ;
      RECT 69.225 116.580 69.975 116.810 ;
      RECT 36.300 176.800 36.710 192.050 ;
      RECT 43.440 121.630 43.850 137.470 ;
      RECT 36.300 171.540 36.710 176.390 ;
      RECT 36.300 192.460 36.710 223.555 ;
      RECT 43.440 137.880 43.850 167.920 ;
      RECT 59.885 166.490 64.595 166.720 ;
      RECT 62.095 166.720 62.385 167.380 ;
      RECT 68.725 166.490 73.435 166.720 ;
      RECT 70.935 166.720 71.225 167.380 ;
      RECT 70.605 116.580 71.815 116.810 ;
      RECT 71.065 116.810 71.355 117.470 ;
      RECT 44.415 138.595 44.705 151.820 ;
      RECT 44.415 151.820 46.915 152.050 ;
      RECT 48.835 138.595 49.125 151.485 ;
      RECT 51.045 151.820 55.755 152.050 ;
      RECT 53.255 152.050 53.545 152.710 ;
      RECT 74.740 172.215 75.030 174.665 ;
      RECT 59.885 151.820 64.595 152.050 ;
      RECT 62.095 152.050 62.385 152.710 ;
      RECT 68.725 151.820 73.435 152.050 ;
      RECT 70.935 152.050 71.225 152.710 ;
      RECT 74.435 177.635 74.725 190.165 ;
      RECT 53.255 138.595 53.545 151.485 ;
      RECT 57.675 138.595 57.965 151.485 ;
      RECT 62.095 138.595 62.385 151.485 ;
      RECT 74.645 193.160 74.935 207.130 ;
      RECT 48.835 153.265 49.125 166.155 ;
      RECT 53.255 153.265 53.545 166.155 ;
      RECT 41.695 208.900 41.985 221.790 ;
      RECT 46.115 208.900 46.405 221.790 ;
      RECT 50.535 208.900 50.825 221.790 ;
      RECT 54.955 208.900 55.245 221.790 ;
      RECT 59.375 208.900 59.665 221.790 ;
      RECT 63.795 208.900 64.085 221.790 ;
      RECT 68.215 208.900 68.505 221.790 ;
      RECT 72.635 208.900 72.925 221.790 ;
      RECT 57.675 153.265 57.965 166.155 ;
      RECT 62.095 153.265 62.385 166.155 ;
      RECT 66.515 153.265 66.805 166.155 ;
      RECT 70.935 153.265 71.225 166.155 ;
      RECT 66.515 138.595 66.805 151.485 ;
      RECT 70.935 138.595 71.225 151.485 ;
      RECT 71.095 122.400 71.385 135.650 ;
      RECT 72.515 122.400 72.805 135.650 ;
      RECT 69.675 122.400 69.965 136.040 ;
      RECT 69.675 136.040 70.675 136.270 ;
      RECT 37.275 208.900 37.565 222.125 ;
      RECT 37.275 222.125 39.775 222.355 ;
      RECT 73.935 122.400 74.225 135.650 ;
      RECT 43.905 222.125 48.615 222.355 ;
      RECT 46.115 222.355 46.405 223.015 ;
      RECT 52.745 222.125 57.455 222.355 ;
      RECT 54.955 222.355 55.245 223.015 ;
      RECT 61.585 222.125 66.295 222.355 ;
      RECT 63.795 222.355 64.085 223.015 ;
      RECT 70.425 222.125 75.135 222.355 ;
      RECT 72.635 222.355 72.925 223.015 ;
      RECT 71.805 136.040 73.515 136.270 ;
      RECT 72.515 136.270 72.805 136.930 ;
      RECT 44.415 153.265 44.705 166.490 ;
      RECT 44.415 166.490 46.915 166.720 ;
      RECT 73.465 116.580 74.675 116.810 ;
      RECT 73.925 116.810 74.215 117.470 ;
      RECT 51.045 166.490 55.755 166.720 ;
      RECT 53.255 166.720 53.545 167.380 ;
      RECT 20.200 27.750 20.610 47.100 ;
      RECT 71.090 65.960 71.500 76.170 ;
      RECT 69.780 79.790 70.190 99.140 ;
      RECT 68.090 50.720 68.500 62.340 ;
      RECT 40.760 1.210 41.170 24.130 ;
      RECT 72.970 60.210 73.260 61.100 ;
      RECT 74.560 60.210 74.850 61.800 ;
      RECT 53.775 10.220 54.065 21.670 ;
      RECT 73.925 66.615 74.215 74.465 ;
      RECT 74.845 66.615 75.135 74.465 ;
      RECT 73.005 66.615 73.295 74.740 ;
      RECT 73.005 74.740 73.755 74.970 ;
      RECT 74.385 74.740 74.675 75.630 ;
      RECT 59.795 10.220 60.085 21.670 ;
      RECT 71.675 80.580 71.965 87.350 ;
      RECT 72.595 80.580 72.885 87.350 ;
      RECT 73.515 80.580 73.805 87.350 ;
      RECT 74.435 80.580 74.725 87.350 ;
      RECT 65.815 10.220 66.105 21.670 ;
      RECT 70.755 80.580 71.045 87.760 ;
      RECT 70.755 87.760 71.505 87.990 ;
      RECT 72.135 87.760 73.345 87.990 ;
      RECT 72.595 87.990 72.885 88.650 ;
      RECT 73.975 87.760 75.185 87.990 ;
      RECT 74.435 87.990 74.725 89.350 ;
      RECT 71.675 89.830 71.965 96.600 ;
      RECT 72.595 89.830 72.885 96.600 ;
      RECT 73.515 89.830 73.805 96.600 ;
      RECT 74.435 89.830 74.725 96.600 ;
      RECT 71.835 10.220 72.125 21.670 ;
      RECT 70.755 89.830 71.045 97.010 ;
      RECT 70.755 97.010 71.505 97.240 ;
      RECT 72.135 97.010 73.345 97.240 ;
      RECT 72.595 97.240 72.885 97.900 ;
      RECT 73.975 97.010 75.185 97.240 ;
      RECT 74.435 97.240 74.725 98.600 ;
      RECT 41.735 10.220 42.025 22.000 ;
      RECT 41.735 22.000 45.035 22.230 ;
      RECT 50.765 22.000 57.075 22.230 ;
      RECT 53.775 22.230 54.065 22.890 ;
      RECT 62.805 22.000 69.115 22.230 ;
      RECT 65.815 22.230 66.105 22.890 ;
      RECT 73.465 1.885 73.755 4.335 ;
      RECT 73.925 4.630 75.135 4.860 ;
      RECT 74.385 4.860 74.675 5.520 ;
      RECT 27.195 28.540 27.485 35.310 ;
      RECT 33.215 28.540 33.505 35.310 ;
      RECT 39.235 28.540 39.525 35.310 ;
      RECT 45.255 28.540 45.545 35.310 ;
      RECT 51.275 28.540 51.565 35.310 ;
      RECT 57.295 28.540 57.585 35.310 ;
      RECT 63.315 28.540 63.605 35.310 ;
      RECT 69.335 28.540 69.625 35.310 ;
      RECT 72.930 6.035 73.220 8.485 ;
      RECT 21.175 28.540 21.465 35.720 ;
      RECT 21.175 35.720 24.475 35.950 ;
      RECT 30.205 35.720 36.515 35.950 ;
      RECT 33.215 35.950 33.505 36.610 ;
      RECT 42.245 35.720 48.555 35.950 ;
      RECT 45.255 35.950 45.545 36.610 ;
      RECT 54.285 35.720 60.595 35.950 ;
      RECT 57.295 35.950 57.585 37.310 ;
      RECT 66.325 35.720 72.635 35.950 ;
      RECT 69.335 35.950 69.625 37.310 ;
      RECT 27.195 37.790 27.485 44.560 ;
      RECT 33.215 37.790 33.505 44.560 ;
      RECT 39.235 37.790 39.525 44.560 ;
      RECT 45.255 37.790 45.545 44.560 ;
      RECT 51.275 37.790 51.565 44.560 ;
      RECT 57.295 37.790 57.585 44.560 ;
      RECT 63.315 37.790 63.605 44.560 ;
      RECT 69.335 37.790 69.625 44.560 ;
      RECT 74.385 1.885 74.675 4.335 ;
      RECT 21.175 37.790 21.465 44.970 ;
      RECT 21.175 44.970 24.475 45.200 ;
      RECT 30.205 44.970 36.515 45.200 ;
      RECT 33.215 45.200 33.505 45.860 ;
      RECT 42.245 44.970 48.555 45.200 ;
      RECT 45.255 45.200 45.545 45.860 ;
      RECT 54.285 44.970 60.595 45.200 ;
      RECT 57.295 45.200 57.585 46.560 ;
      RECT 66.325 44.970 72.635 45.200 ;
      RECT 69.335 45.200 69.625 46.560 ;
      RECT 47.755 10.220 48.045 21.670 ;
      RECT 72.685 52.620 72.975 54.525 ;
      RECT 73.255 53.320 73.545 54.525 ;
      RECT 74.275 51.920 74.565 54.525 ;
      RECT 74.845 53.320 75.135 54.525 ;
      RECT 72.970 54.860 73.260 55.750 ;
      RECT 74.560 54.860 74.850 56.450 ;
      RECT 72.685 57.035 72.975 59.845 ;
      RECT 73.255 57.035 73.545 59.845 ;
      RECT 74.275 57.035 74.565 59.845 ;
      RECT 74.845 57.035 75.135 59.845 ;
      RECT 79.500 65.960 79.910 76.170 ;
      RECT 80.810 79.790 81.220 99.140 ;
      RECT 82.500 50.720 82.910 62.340 ;
      RECT 109.830 1.210 110.240 24.130 ;
      RECT 77.855 22.230 78.145 22.890 ;
      RECT 130.390 27.750 130.800 47.100 ;
      RECT 93.415 37.790 93.705 44.560 ;
      RECT 76.275 80.580 76.565 87.350 ;
      RECT 77.195 80.580 77.485 87.350 ;
      RECT 78.115 80.580 78.405 87.350 ;
      RECT 79.035 80.580 79.325 87.350 ;
      RECT 99.435 37.790 99.725 44.560 ;
      RECT 79.955 80.580 80.245 87.760 ;
      RECT 79.495 87.760 80.245 87.990 ;
      RECT 105.455 37.790 105.745 44.560 ;
      RECT 77.655 87.760 78.865 87.990 ;
      RECT 78.115 87.990 78.405 88.650 ;
      RECT 111.475 37.790 111.765 44.560 ;
      RECT 75.815 87.760 77.025 87.990 ;
      RECT 76.275 87.990 76.565 89.350 ;
      RECT 117.495 37.790 117.785 44.560 ;
      RECT 123.515 37.790 123.805 44.560 ;
      RECT 87.395 28.540 87.685 35.310 ;
      RECT 129.535 37.790 129.825 44.970 ;
      RECT 126.525 44.970 129.825 45.200 ;
      RECT 93.415 28.540 93.705 35.310 ;
      RECT 76.275 89.830 76.565 96.600 ;
      RECT 77.195 89.830 77.485 96.600 ;
      RECT 78.115 89.830 78.405 96.600 ;
      RECT 79.035 89.830 79.325 96.600 ;
      RECT 99.435 28.540 99.725 35.310 ;
      RECT 79.955 89.830 80.245 97.010 ;
      RECT 79.495 97.010 80.245 97.240 ;
      RECT 102.445 44.970 108.755 45.200 ;
      RECT 105.455 45.200 105.745 45.860 ;
      RECT 77.655 97.010 78.865 97.240 ;
      RECT 78.115 97.240 78.405 97.900 ;
      RECT 114.485 44.970 120.795 45.200 ;
      RECT 117.495 45.200 117.785 45.860 ;
      RECT 75.815 97.010 77.025 97.240 ;
      RECT 76.275 97.240 76.565 98.600 ;
      RECT 105.455 28.540 105.745 35.310 ;
      RECT 111.475 28.540 111.765 35.310 ;
      RECT 78.365 44.970 84.675 45.200 ;
      RECT 81.375 45.200 81.665 46.560 ;
      RECT 90.405 44.970 96.715 45.200 ;
      RECT 93.415 45.200 93.705 46.560 ;
      RECT 117.495 28.540 117.785 35.310 ;
      RECT 123.515 28.540 123.805 35.310 ;
      RECT 76.785 4.630 77.075 5.520 ;
      RECT 129.535 28.540 129.825 35.720 ;
      RECT 126.525 35.720 129.825 35.950 ;
      RECT 86.885 22.000 93.195 22.230 ;
      RECT 89.895 22.230 90.185 22.890 ;
      RECT 75.865 51.220 76.155 54.525 ;
      RECT 76.435 52.620 76.725 54.525 ;
      RECT 77.455 51.220 77.745 54.525 ;
      RECT 78.025 51.920 78.315 54.525 ;
      RECT 105.965 22.000 106.255 23.590 ;
      RECT 77.740 54.860 78.030 55.750 ;
      RECT 102.445 35.720 108.755 35.950 ;
      RECT 105.455 35.950 105.745 36.610 ;
      RECT 76.150 54.860 76.440 56.450 ;
      RECT 114.485 35.720 120.795 35.950 ;
      RECT 117.495 35.950 117.785 36.610 ;
      RECT 77.855 10.220 78.145 21.670 ;
      RECT 83.875 10.220 84.165 21.670 ;
      RECT 78.365 35.720 84.675 35.950 ;
      RECT 81.375 35.950 81.665 37.310 ;
      RECT 75.865 57.035 76.155 59.845 ;
      RECT 76.435 57.035 76.725 59.845 ;
      RECT 77.455 57.035 77.745 59.845 ;
      RECT 78.025 57.035 78.315 59.845 ;
      RECT 90.405 35.720 96.715 35.950 ;
      RECT 93.415 35.950 93.705 37.310 ;
      RECT 77.740 60.210 78.030 61.100 ;
      RECT 89.895 10.220 90.185 21.670 ;
      RECT 76.150 60.210 76.440 61.800 ;
      RECT 95.915 10.220 96.205 21.670 ;
      RECT 102.955 10.220 103.245 21.670 ;
      RECT 108.975 10.220 109.265 21.670 ;
      RECT 75.865 66.615 76.155 74.465 ;
      RECT 76.785 66.615 77.075 74.465 ;
      RECT 77.245 1.885 77.535 4.335 ;
      RECT 77.705 66.615 77.995 74.740 ;
      RECT 77.245 74.740 77.995 74.970 ;
      RECT 101.935 10.220 102.225 22.000 ;
      RECT 98.925 22.000 102.225 22.230 ;
      RECT 76.325 74.740 76.615 75.630 ;
      RECT 77.775 6.035 78.065 8.485 ;
      RECT 76.325 1.885 76.615 4.335 ;
      RECT 81.375 28.540 81.665 35.310 ;
      RECT 81.375 37.790 81.665 44.560 ;
      RECT 87.395 37.790 87.685 44.560 ;
    LAYER met2 ;
      RECT 75.000 0.800 75.700 1.210 ;
      RECT 41.670 1.860 109.330 2.260 ;
      RECT 41.670 2.560 109.330 2.960 ;
      RECT 41.670 3.260 109.330 3.660 ;
      RECT 41.670 3.960 109.330 4.360 ;
      RECT 41.670 5.160 109.330 5.560 ;
      RECT 41.670 6.010 109.330 7.110 ;
      RECT 41.670 7.410 109.330 8.510 ;
      RECT 41.670 9.310 109.330 9.710 ;
      RECT 41.670 10.160 109.330 11.835 ;
      RECT 41.670 12.135 109.330 13.810 ;
      RECT 41.670 14.110 109.330 15.785 ;
      RECT 41.670 16.085 109.330 17.760 ;
      RECT 41.670 18.060 109.330 19.735 ;
      RECT 41.670 20.035 109.330 21.710 ;
      RECT 41.670 22.530 109.330 22.930 ;
      RECT 41.670 23.230 109.330 23.630 ;
      RECT 75.000 24.130 75.700 24.540 ;
      RECT 75.000 27.340 75.700 27.750 ;
      RECT 21.110 28.400 129.890 30.550 ;
      RECT 21.110 30.850 129.890 33.000 ;
      RECT 21.110 33.300 129.890 35.450 ;
      RECT 21.110 36.250 129.890 36.650 ;
      RECT 21.110 36.950 129.890 37.350 ;
      RECT 21.110 37.650 129.890 39.800 ;
      RECT 21.110 40.100 129.890 42.250 ;
      RECT 21.110 42.550 129.890 44.700 ;
      RECT 21.110 45.500 129.890 45.900 ;
      RECT 21.110 46.200 129.890 46.600 ;
      RECT 75.000 47.100 75.700 47.510 ;
      RECT 75.000 50.310 75.700 50.720 ;
      RECT 69.000 51.220 82.000 51.620 ;
      RECT 69.000 51.920 82.000 52.320 ;
      RECT 69.000 52.620 82.000 53.020 ;
      RECT 69.000 53.320 82.000 53.720 ;
      RECT 69.000 55.390 82.000 55.790 ;
      RECT 69.000 56.090 82.000 56.490 ;
      RECT 69.000 56.940 82.000 57.465 ;
      RECT 69.000 57.765 82.000 58.290 ;
      RECT 69.000 58.590 82.000 59.115 ;
      RECT 69.000 59.415 82.000 59.940 ;
      RECT 69.000 60.740 82.000 61.140 ;
      RECT 69.000 61.440 82.000 61.840 ;
      RECT 75.000 62.340 75.700 62.750 ;
      RECT 75.000 65.550 75.700 65.960 ;
      RECT 72.000 66.610 79.000 68.350 ;
      RECT 72.000 68.650 79.000 70.390 ;
      RECT 72.000 70.690 79.000 72.430 ;
      RECT 72.000 72.730 79.000 74.470 ;
      RECT 72.000 75.270 79.000 75.670 ;
      RECT 75.000 76.170 75.700 76.580 ;
      RECT 75.000 79.380 75.700 79.790 ;
      RECT 70.690 80.440 80.310 82.590 ;
      RECT 70.690 82.890 80.310 85.040 ;
      RECT 70.690 85.340 80.310 87.490 ;
      RECT 70.690 88.290 80.310 88.690 ;
      RECT 70.690 88.990 80.310 89.390 ;
      RECT 70.690 89.690 80.310 91.840 ;
      RECT 70.690 92.140 80.310 94.290 ;
      RECT 70.690 94.590 80.310 96.740 ;
      RECT 70.690 97.540 80.310 97.940 ;
      RECT 70.690 98.240 80.310 98.640 ;
      RECT 75.000 99.140 75.700 99.550 ;
      RECT 74.995 102.350 75.695 102.760 ;
      RECT 69.160 103.410 81.840 106.410 ;
      RECT 69.160 106.710 81.840 109.710 ;
      RECT 69.160 110.010 81.840 113.010 ;
      RECT 69.160 113.310 81.840 116.310 ;
      RECT 69.160 117.110 81.840 117.510 ;
      RECT 74.995 118.010 75.695 118.420 ;
      RECT 44.350 122.280 106.650 128.875 ;
      RECT 44.350 129.175 106.650 135.770 ;
      RECT 44.350 136.570 106.650 136.970 ;
      RECT 44.350 138.530 106.650 142.670 ;
      RECT 44.350 142.970 106.650 147.110 ;
      RECT 44.350 147.410 106.650 151.550 ;
      RECT 44.350 152.350 106.650 152.750 ;
      RECT 44.350 153.200 106.650 157.340 ;
      RECT 44.350 157.640 106.650 161.780 ;
      RECT 44.350 162.080 106.650 166.220 ;
      RECT 44.350 167.020 106.650 167.420 ;
      RECT 75.000 171.130 75.700 171.540 ;
      RECT 37.210 172.190 113.790 173.290 ;
      RECT 37.210 173.590 113.790 174.690 ;
      RECT 37.210 175.490 113.790 175.890 ;
      RECT 37.210 177.450 113.790 183.750 ;
      RECT 37.210 184.050 113.790 190.350 ;
      RECT 37.210 191.150 113.790 191.550 ;
      RECT 37.210 193.110 113.790 199.995 ;
      RECT 37.210 200.295 113.790 207.180 ;
      RECT 37.210 207.985 113.790 208.385 ;
      RECT 37.210 208.835 113.790 211.865 ;
      RECT 37.210 212.165 113.790 215.195 ;
      RECT 37.210 215.495 113.790 218.525 ;
      RECT 37.210 218.825 113.790 221.855 ;
      RECT 37.210 222.655 113.790 223.055 ;
      RECT 75.000 223.555 75.700 223.965 ;
      RECT 81.920 121.220 82.620 121.630 ;
      RECT 81.920 167.920 82.620 168.330 ;
      RECT 68.075 167.920 68.775 168.330 ;
      RECT 68.075 121.220 68.775 121.630 ;
    LAYER met3 ;
      RECT 43.460 0.400 43.860 24.940 ;
      RECT 47.440 0.400 47.840 24.940 ;
      RECT 51.420 0.400 51.820 24.940 ;
      RECT 55.400 0.400 55.800 24.940 ;
      RECT 59.380 0.400 59.780 24.940 ;
      RECT 63.360 0.400 63.760 24.940 ;
      RECT 67.340 0.400 67.740 24.940 ;
      RECT 71.320 0.400 71.720 24.940 ;
      RECT 75.300 0.400 75.700 24.940 ;
      RECT 79.280 0.400 79.680 24.940 ;
      RECT 83.260 0.400 83.660 24.940 ;
      RECT 87.240 0.400 87.640 24.940 ;
      RECT 91.220 0.400 91.620 24.940 ;
      RECT 95.200 0.400 95.600 24.940 ;
      RECT 99.180 0.400 99.580 24.940 ;
      RECT 103.160 0.400 103.560 24.940 ;
      RECT 107.140 0.400 107.540 24.940 ;
      RECT 31.785 26.940 32.185 47.910 ;
      RECT 53.540 26.940 53.940 47.910 ;
      RECT 75.300 26.940 75.700 47.910 ;
      RECT 97.055 26.940 97.455 47.910 ;
      RECT 118.810 26.940 119.210 47.910 ;
      RECT 69.300 49.910 69.700 63.150 ;
      RECT 70.300 49.910 70.700 63.150 ;
      RECT 71.300 49.910 71.700 63.150 ;
      RECT 72.300 49.910 72.700 63.150 ;
      RECT 73.300 49.910 73.700 63.150 ;
      RECT 74.300 49.910 74.700 63.150 ;
      RECT 75.300 49.910 75.700 63.150 ;
      RECT 76.300 49.910 76.700 63.150 ;
      RECT 77.300 49.910 77.700 63.150 ;
      RECT 78.300 49.910 78.700 63.150 ;
      RECT 79.300 49.910 79.700 63.150 ;
      RECT 80.300 49.910 80.700 63.150 ;
      RECT 81.300 49.910 81.700 63.150 ;
      RECT 14.400 54.210 14.800 67.650 ;
      RECT 136.200 54.210 136.600 67.650 ;
      RECT 72.300 65.150 72.700 76.980 ;
      RECT 73.300 65.150 73.700 76.980 ;
      RECT 74.300 65.150 74.700 76.980 ;
      RECT 75.300 65.150 75.700 76.980 ;
      RECT 76.300 65.150 76.700 76.980 ;
      RECT 77.300 65.150 77.700 76.980 ;
      RECT 78.300 65.150 78.700 76.980 ;
      RECT 13.400 27.640 13.800 80.280 ;
      RECT 137.200 27.640 137.600 80.280 ;
      RECT 12.400 53.010 12.800 81.480 ;
      RECT 138.200 53.010 138.600 81.480 ;
      RECT 71.450 78.980 71.850 99.950 ;
      RECT 73.375 78.980 73.775 99.950 ;
      RECT 75.300 78.980 75.700 99.950 ;
      RECT 77.220 78.980 77.620 99.950 ;
      RECT 79.145 78.980 79.545 99.950 ;
      RECT 69.865 101.950 70.265 118.820 ;
      RECT 71.675 101.950 72.075 118.820 ;
      RECT 73.485 101.950 73.885 118.820 ;
      RECT 75.295 101.950 75.695 118.820 ;
      RECT 77.110 101.950 77.510 118.820 ;
      RECT 78.920 101.950 79.320 118.820 ;
      RECT 80.730 101.950 81.130 118.820 ;
      RECT 7.400 103.850 7.800 122.120 ;
      RECT 143.200 103.850 143.600 122.120 ;
      RECT 8.400 82.080 8.800 126.920 ;
      RECT 142.200 82.080 142.600 126.920 ;
      RECT 47.610 120.820 48.010 168.730 ;
      RECT 54.530 120.820 54.930 168.730 ;
      RECT 61.455 120.820 61.855 168.730 ;
      RECT 68.375 120.820 68.775 168.730 ;
      RECT 75.300 120.820 75.700 168.730 ;
      RECT 82.220 120.820 82.620 168.730 ;
      RECT 89.140 120.820 89.540 168.730 ;
      RECT 96.065 120.820 96.465 168.730 ;
      RECT 102.985 120.820 103.385 168.730 ;
      RECT 5.400 2.300 5.800 172.030 ;
      RECT 145.200 2.300 145.600 172.030 ;
      RECT 3.400 7.100 3.800 173.230 ;
      RECT 147.200 7.100 147.600 173.230 ;
      RECT 4.400 3.500 4.800 175.630 ;
      RECT 146.200 3.500 146.600 175.630 ;
      RECT 2.400 4.700 2.800 176.830 ;
      RECT 148.200 4.700 148.600 176.830 ;
      RECT 39.960 170.730 40.360 224.365 ;
      RECT 45.850 170.730 46.250 224.365 ;
      RECT 51.740 170.730 52.140 224.365 ;
      RECT 57.630 170.730 58.030 224.365 ;
      RECT 63.520 170.730 63.920 224.365 ;
      RECT 69.410 170.730 69.810 224.365 ;
      RECT 75.300 170.730 75.700 224.365 ;
      RECT 81.190 170.730 81.590 224.365 ;
      RECT 87.080 170.730 87.480 224.365 ;
      RECT 92.970 170.730 93.370 224.365 ;
      RECT 98.860 170.730 99.260 224.365 ;
      RECT 104.750 170.730 105.150 224.365 ;
      RECT 110.640 170.730 111.040 224.365 ;
    LAYER met4 ;
      RECT 11.400 1.100 43.860 1.700 ;
      RECT 107.140 1.100 139.600 1.700 ;
      RECT 5.400 2.300 47.840 2.900 ;
      RECT 103.160 2.300 145.600 2.900 ;
      RECT 4.400 3.500 51.820 4.100 ;
      RECT 99.180 3.500 146.600 4.100 ;
      RECT 2.400 4.700 55.800 5.300 ;
      RECT 95.200 4.700 148.600 5.300 ;
      RECT 6.400 5.900 59.780 6.500 ;
      RECT 91.220 5.900 144.600 6.500 ;
      RECT 3.400 7.100 63.760 7.700 ;
      RECT 87.240 7.100 147.600 7.700 ;
      RECT 0.400 8.300 150.600 8.900 ;
      RECT 13.400 27.640 32.185 28.240 ;
      RECT 118.810 27.640 137.600 28.240 ;
      RECT 6.400 28.840 53.940 29.440 ;
      RECT 97.055 28.840 135.600 29.440 ;
      RECT 0.400 30.040 150.600 30.640 ;
      RECT 10.400 50.610 69.700 51.210 ;
      RECT 81.300 50.610 140.600 51.210 ;
      RECT 13.400 51.810 70.700 52.410 ;
      RECT 80.300 51.810 137.600 52.410 ;
      RECT 12.400 53.010 71.700 53.610 ;
      RECT 79.300 53.010 138.600 53.610 ;
      RECT 14.400 54.210 72.700 54.810 ;
      RECT 78.300 54.210 136.600 54.810 ;
      RECT 17.400 55.410 73.700 56.010 ;
      RECT 77.300 55.410 133.600 56.010 ;
      RECT 16.400 56.610 74.700 57.210 ;
      RECT 76.300 56.610 134.600 57.210 ;
      RECT 0.400 57.810 150.600 58.410 ;
      RECT 9.400 65.850 72.700 66.450 ;
      RECT 78.300 65.850 141.600 66.450 ;
      RECT 14.400 67.050 73.700 67.650 ;
      RECT 77.300 67.050 136.600 67.650 ;
      RECT 3.400 68.250 74.700 68.850 ;
      RECT 76.300 68.250 147.600 68.850 ;
      RECT 0.400 69.450 150.600 70.050 ;
      RECT 13.400 79.680 71.850 80.280 ;
      RECT 79.145 79.680 137.600 80.280 ;
      RECT 12.400 80.880 73.775 81.480 ;
      RECT 77.220 80.880 138.600 81.480 ;
      RECT 8.400 82.080 142.600 82.680 ;
      RECT 9.400 102.650 70.265 103.250 ;
      RECT 80.730 102.650 141.600 103.250 ;
      RECT 7.400 103.850 72.075 104.450 ;
      RECT 78.920 103.850 143.600 104.450 ;
      RECT 2.400 105.050 73.885 105.650 ;
      RECT 77.110 105.050 148.600 105.650 ;
      RECT 1.400 106.250 75.695 106.850 ;
      RECT 7.400 121.520 48.010 122.120 ;
      RECT 102.985 121.520 143.600 122.120 ;
      RECT 5.400 122.720 54.930 123.320 ;
      RECT 96.065 122.720 145.600 123.320 ;
      RECT 4.400 123.920 61.855 124.520 ;
      RECT 89.140 123.920 146.600 124.520 ;
      RECT 1.400 125.120 68.775 125.720 ;
      RECT 82.220 125.120 149.600 125.720 ;
      RECT 8.400 126.320 142.600 126.920 ;
      RECT 5.400 171.430 40.360 172.030 ;
      RECT 110.640 171.430 145.600 172.030 ;
      RECT 3.400 172.630 46.250 173.230 ;
      RECT 104.750 172.630 147.600 173.230 ;
      RECT 6.400 173.830 52.140 174.430 ;
      RECT 98.860 173.830 144.600 174.430 ;
      RECT 4.400 175.030 58.030 175.630 ;
      RECT 92.970 175.030 146.600 175.630 ;
      RECT 2.400 176.230 63.920 176.830 ;
      RECT 87.080 176.230 148.600 176.830 ;
      RECT 1.400 177.430 149.600 178.030 ;
  END
END ota

END LIBRARY
