# ota, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota
  CLASS BLOCK ;
  FOREIGN ota 0 0 ;
  ORIGIN 0 0 ;
  SIZE 151 BY 230.765 ;
  SYMMETRY X Y ;
  PIN chop
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.400 55.410 17.800 230.765 ;
        RECT 133.200 55.410 133.600 230.765 ;
    END
  END chop
  PIN chop_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 16.400 56.610 16.800 230.765 ;
        RECT 134.200 56.610 134.600 230.765 ;
    END
  END chop_b
  PIN cmfb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 135.200 28.840 135.600 230.765 ;
    END
  END cmfb
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.400 1.100 11.800 230.765 ;
        RECT 139.200 1.100 139.600 230.765 ;
    END
  END ibias
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 140.200 50.610 140.600 230.765 ;
    END
  END inn
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.400 50.610 10.800 230.765 ;
    END
  END inp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.400 65.850 9.800 230.765 ;
    END
  END outn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 141.200 65.850 141.600 230.765 ;
    END
  END outp
  PIN vbn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.400 5.900 6.800 230.765 ;
        RECT 144.200 5.900 144.600 230.765 ;
    END
  END vbn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 1.400 112.250 1.800 230.765 ;
        RECT 149.200 131.120 149.600 230.765 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.400 8.300 0.800 230.765 ;
        RECT 150.200 8.300 150.600 230.765 ;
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
      RECT 75.415 80.540 75.585 90.390 ;
      RECT 75.415 92.790 75.585 102.640 ;
      RECT 69.780 79.380 81.220 79.790 ;
      RECT 69.780 105.140 81.220 105.550 ;
      RECT 69.285 109.575 69.455 122.145 ;
      RECT 70.205 109.575 70.375 122.145 ;
      RECT 71.125 109.575 71.295 122.145 ;
      RECT 72.045 109.575 72.215 122.145 ;
      RECT 73.065 109.575 73.235 122.145 ;
      RECT 73.985 109.575 74.155 122.145 ;
      RECT 74.905 109.575 75.075 122.145 ;
      RECT 75.925 109.575 76.095 122.145 ;
      RECT 76.845 109.575 77.015 122.145 ;
      RECT 77.765 109.575 77.935 122.145 ;
      RECT 78.785 109.575 78.955 122.145 ;
      RECT 79.705 109.575 79.875 122.145 ;
      RECT 80.625 109.575 80.795 122.145 ;
      RECT 81.545 109.575 81.715 122.145 ;
      RECT 68.250 108.350 82.750 108.760 ;
      RECT 68.250 108.760 68.660 124.010 ;
      RECT 82.340 108.760 82.750 124.010 ;
      RECT 68.250 124.010 82.750 124.420 ;
      RECT 75.415 128.400 75.585 141.650 ;
      RECT 74.625 141.990 76.375 142.320 ;
      RECT 75.415 144.585 75.585 157.495 ;
      RECT 75.415 159.255 75.585 172.165 ;
      RECT 43.440 127.220 107.560 127.630 ;
      RECT 43.440 143.470 107.560 143.880 ;
      RECT 43.440 173.920 107.560 174.330 ;
      RECT 75.330 180.910 75.660 181.240 ;
      RECT 75.415 183.615 75.585 196.185 ;
      RECT 74.875 196.570 76.125 196.900 ;
      RECT 75.335 213.405 75.665 213.735 ;
      RECT 36.300 177.130 114.700 177.540 ;
      RECT 36.300 182.390 114.700 182.800 ;
      RECT 36.300 198.050 114.700 198.460 ;
      RECT 36.300 229.555 114.700 229.965 ;
      RECT 107.150 127.630 107.560 143.470 ;
      RECT 114.290 182.800 114.700 198.050 ;
      RECT 107.150 143.880 107.560 173.920 ;
      RECT 114.290 198.460 114.700 229.555 ;
      RECT 114.290 177.540 114.700 182.390 ;
      RECT 80.305 141.990 80.635 142.320 ;
      RECT 76.305 122.530 77.555 122.860 ;
      RECT 79.835 144.585 80.005 157.495 ;
      RECT 84.255 144.585 84.425 157.495 ;
      RECT 88.675 144.585 88.845 157.495 ;
      RECT 93.095 144.585 93.265 157.495 ;
      RECT 97.515 144.585 97.685 157.495 ;
      RECT 101.935 144.585 102.105 157.495 ;
      RECT 106.355 144.585 106.525 157.495 ;
      RECT 77.545 157.770 82.295 158.100 ;
      RECT 86.385 157.770 91.135 158.100 ;
      RECT 95.225 157.770 99.975 158.100 ;
      RECT 104.065 157.770 104.395 158.100 ;
      RECT 79.165 122.530 80.415 122.860 ;
      RECT 79.835 159.255 80.005 172.165 ;
      RECT 84.255 159.255 84.425 172.165 ;
      RECT 88.675 159.255 88.845 172.165 ;
      RECT 93.095 159.255 93.265 172.165 ;
      RECT 97.515 159.255 97.685 172.165 ;
      RECT 101.935 159.255 102.105 172.165 ;
      RECT 106.355 159.255 106.525 172.165 ;
      RECT 77.545 172.440 82.295 172.770 ;
      RECT 86.385 172.440 91.135 172.770 ;
      RECT 95.225 172.440 99.975 172.770 ;
      RECT 104.065 172.440 104.395 172.770 ;
      RECT 76.835 128.400 77.005 141.650 ;
      RECT 76.025 178.255 76.195 180.625 ;
      RECT 78.255 128.400 78.425 141.650 ;
      RECT 79.675 128.400 79.845 141.650 ;
      RECT 76.335 183.615 76.505 196.185 ;
      RECT 81.095 128.400 81.265 141.650 ;
      RECT 76.125 199.180 76.295 213.110 ;
      RECT 81.005 122.530 81.335 122.860 ;
      RECT 77.115 214.890 77.285 227.800 ;
      RECT 81.535 214.890 81.705 227.800 ;
      RECT 85.955 214.890 86.125 227.800 ;
      RECT 90.375 214.890 90.545 227.800 ;
      RECT 94.795 214.890 94.965 227.800 ;
      RECT 99.215 214.890 99.385 227.800 ;
      RECT 100.235 214.890 100.405 227.800 ;
      RECT 104.655 214.890 104.825 227.800 ;
      RECT 109.075 214.890 109.245 227.800 ;
      RECT 113.495 214.890 113.665 227.800 ;
      RECT 79.245 228.075 83.995 228.405 ;
      RECT 88.085 228.075 92.835 228.405 ;
      RECT 96.925 228.075 97.255 228.405 ;
      RECT 102.365 228.075 111.535 228.405 ;
      RECT 77.465 141.990 79.215 142.320 ;
      RECT 43.440 127.630 43.850 143.470 ;
      RECT 36.300 182.800 36.710 198.050 ;
      RECT 36.300 177.540 36.710 182.390 ;
      RECT 43.440 143.880 43.850 173.920 ;
      RECT 36.300 198.460 36.710 229.555 ;
      RECT 46.605 172.440 46.935 172.770 ;
      RECT 51.025 172.440 55.775 172.770 ;
      RECT 59.865 172.440 64.615 172.770 ;
      RECT 68.705 172.440 73.455 172.770 ;
      RECT 70.365 141.990 70.695 142.320 ;
      RECT 71.785 141.990 73.535 142.320 ;
      RECT 72.575 128.400 72.745 141.650 ;
      RECT 73.995 128.400 74.165 141.650 ;
      RECT 46.605 157.770 46.935 158.100 ;
      RECT 74.800 178.255 74.970 180.625 ;
      RECT 51.025 157.770 55.775 158.100 ;
      RECT 59.865 157.770 64.615 158.100 ;
      RECT 74.495 183.615 74.665 196.185 ;
      RECT 68.705 157.770 73.455 158.100 ;
      RECT 70.585 122.530 71.835 122.860 ;
      RECT 44.475 144.585 44.645 157.495 ;
      RECT 74.705 199.180 74.875 213.110 ;
      RECT 48.895 144.585 49.065 157.495 ;
      RECT 53.315 144.585 53.485 157.495 ;
      RECT 37.335 214.890 37.505 227.800 ;
      RECT 41.755 214.890 41.925 227.800 ;
      RECT 46.175 214.890 46.345 227.800 ;
      RECT 50.595 214.890 50.765 227.800 ;
      RECT 55.015 214.890 55.185 227.800 ;
      RECT 59.435 214.890 59.605 227.800 ;
      RECT 63.855 214.890 64.025 227.800 ;
      RECT 68.275 214.890 68.445 227.800 ;
      RECT 72.695 214.890 72.865 227.800 ;
      RECT 44.475 159.255 44.645 172.165 ;
      RECT 48.895 159.255 49.065 172.165 ;
      RECT 53.315 159.255 53.485 172.165 ;
      RECT 57.735 159.255 57.905 172.165 ;
      RECT 62.155 159.255 62.325 172.165 ;
      RECT 66.575 159.255 66.745 172.165 ;
      RECT 70.995 159.255 71.165 172.165 ;
      RECT 57.735 144.585 57.905 157.495 ;
      RECT 62.155 144.585 62.325 157.495 ;
      RECT 66.575 144.585 66.745 157.495 ;
      RECT 39.465 228.075 39.795 228.405 ;
      RECT 43.885 228.075 48.635 228.405 ;
      RECT 52.725 228.075 57.475 228.405 ;
      RECT 61.565 228.075 66.315 228.405 ;
      RECT 70.405 228.075 75.155 228.405 ;
      RECT 70.995 144.585 71.165 157.495 ;
      RECT 73.445 122.530 74.695 122.860 ;
      RECT 69.665 122.530 69.995 122.860 ;
      RECT 69.735 128.400 69.905 141.650 ;
      RECT 71.155 128.400 71.325 141.650 ;
      RECT 68.090 50.720 68.500 62.340 ;
      RECT 40.760 1.210 41.170 24.130 ;
      RECT 20.200 27.750 20.610 47.100 ;
      RECT 71.090 65.960 71.500 76.170 ;
      RECT 69.780 79.790 70.190 105.140 ;
      RECT 74.540 60.160 74.870 60.490 ;
      RECT 47.815 10.170 47.985 21.720 ;
      RECT 73.065 66.635 73.235 74.445 ;
      RECT 73.985 66.635 74.155 74.445 ;
      RECT 74.905 66.635 75.075 74.445 ;
      RECT 73.445 74.690 73.775 75.020 ;
      RECT 74.365 74.690 74.695 75.020 ;
      RECT 53.835 10.170 54.005 21.720 ;
      RECT 70.815 80.540 70.985 90.390 ;
      RECT 71.735 80.540 71.905 90.390 ;
      RECT 72.655 80.540 72.825 90.390 ;
      RECT 73.575 80.540 73.745 90.390 ;
      RECT 74.495 80.540 74.665 90.390 ;
      RECT 59.855 10.170 60.025 21.720 ;
      RECT 71.195 90.710 71.525 91.040 ;
      RECT 72.115 90.710 73.365 91.040 ;
      RECT 73.955 90.710 75.205 91.040 ;
      RECT 70.815 92.790 70.985 102.640 ;
      RECT 71.735 92.790 71.905 102.640 ;
      RECT 72.655 92.790 72.825 102.640 ;
      RECT 73.575 92.790 73.745 102.640 ;
      RECT 74.495 92.790 74.665 102.640 ;
      RECT 65.875 10.170 66.045 21.720 ;
      RECT 71.195 102.960 71.525 103.290 ;
      RECT 72.115 102.960 73.365 103.290 ;
      RECT 73.955 102.960 75.205 103.290 ;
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
      RECT 80.810 79.790 81.220 105.140 ;
      RECT 109.830 1.210 110.240 24.130 ;
      RECT 82.500 50.720 82.910 62.340 ;
      RECT 79.500 65.960 79.910 76.170 ;
      RECT 130.390 27.750 130.800 47.100 ;
      RECT 76.335 80.540 76.505 90.390 ;
      RECT 77.255 80.540 77.425 90.390 ;
      RECT 78.175 80.540 78.345 90.390 ;
      RECT 79.095 80.540 79.265 90.390 ;
      RECT 80.015 80.540 80.185 90.390 ;
      RECT 99.495 37.780 99.665 44.570 ;
      RECT 105.515 37.780 105.685 44.570 ;
      RECT 111.535 37.780 111.705 44.570 ;
      RECT 75.795 90.710 77.045 91.040 ;
      RECT 77.635 90.710 78.885 91.040 ;
      RECT 79.475 90.710 79.805 91.040 ;
      RECT 117.555 37.780 117.725 44.570 ;
      RECT 123.575 37.780 123.745 44.570 ;
      RECT 129.595 37.780 129.765 44.570 ;
      RECT 87.455 28.530 87.625 35.320 ;
      RECT 93.475 28.530 93.645 35.320 ;
      RECT 99.495 28.530 99.665 35.320 ;
      RECT 76.335 92.790 76.505 102.640 ;
      RECT 77.255 92.790 77.425 102.640 ;
      RECT 78.175 92.790 78.345 102.640 ;
      RECT 79.095 92.790 79.265 102.640 ;
      RECT 80.015 92.790 80.185 102.640 ;
      RECT 105.515 28.530 105.685 35.320 ;
      RECT 111.535 28.530 111.705 35.320 ;
      RECT 78.345 44.920 84.695 45.250 ;
      RECT 75.795 102.960 77.045 103.290 ;
      RECT 77.635 102.960 78.885 103.290 ;
      RECT 79.475 102.960 79.805 103.290 ;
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
      RECT 75.355 80.640 75.645 90.290 ;
      RECT 75.355 92.890 75.645 102.540 ;
      RECT 69.780 79.380 81.220 79.790 ;
      RECT 69.780 105.140 81.220 105.550 ;
      RECT 70.145 109.595 70.435 122.125 ;
      RECT 71.065 109.595 71.355 122.125 ;
      RECT 71.985 109.595 72.275 122.125 ;
      RECT 73.005 109.595 73.295 122.125 ;
      RECT 73.925 109.595 74.215 122.125 ;
      RECT 74.845 109.595 75.135 122.125 ;
      RECT 75.865 109.595 76.155 122.125 ;
      RECT 76.785 109.595 77.075 122.125 ;
      RECT 77.705 109.595 77.995 122.125 ;
      RECT 78.725 109.595 79.015 122.125 ;
      RECT 79.645 109.595 79.935 122.125 ;
      RECT 80.565 109.595 80.855 122.125 ;
      RECT 69.225 109.595 69.515 122.580 ;
      RECT 81.485 109.595 81.775 122.580 ;
      RECT 68.250 108.350 82.750 108.760 ;
      RECT 68.250 108.760 68.660 124.010 ;
      RECT 82.340 108.760 82.750 124.010 ;
      RECT 68.250 124.010 82.750 124.420 ;
      RECT 75.355 128.400 75.645 141.650 ;
      RECT 74.645 142.040 76.355 142.270 ;
      RECT 75.355 142.270 75.645 142.930 ;
      RECT 75.355 144.595 75.645 157.485 ;
      RECT 75.355 159.265 75.645 172.155 ;
      RECT 43.440 127.220 107.560 127.630 ;
      RECT 43.440 143.470 107.560 143.880 ;
      RECT 43.440 173.920 107.560 174.330 ;
      RECT 75.350 180.960 75.640 181.850 ;
      RECT 75.355 183.635 75.645 196.165 ;
      RECT 74.895 196.620 76.105 196.850 ;
      RECT 75.355 196.850 75.645 197.510 ;
      RECT 75.355 213.455 75.645 214.345 ;
      RECT 36.300 177.130 114.700 177.540 ;
      RECT 36.300 182.390 114.700 182.800 ;
      RECT 36.300 198.050 114.700 198.460 ;
      RECT 36.300 229.555 114.700 229.965 ;
      RECT 114.290 177.540 114.700 182.390 ;
      RECT 81.025 122.580 81.775 122.810 ;
      RECT 114.290 182.800 114.700 198.050 ;
      RECT 107.150 143.880 107.560 173.920 ;
      RECT 114.290 198.460 114.700 229.555 ;
      RECT 107.150 127.630 107.560 143.470 ;
      RECT 79.775 144.595 80.065 157.485 ;
      RECT 84.195 144.595 84.485 157.485 ;
      RECT 88.615 144.595 88.905 157.485 ;
      RECT 93.035 144.595 93.325 157.485 ;
      RECT 97.455 144.595 97.745 157.485 ;
      RECT 101.875 144.595 102.165 157.485 ;
      RECT 106.295 144.595 106.585 157.820 ;
      RECT 104.085 157.820 106.585 158.050 ;
      RECT 77.565 157.820 82.275 158.050 ;
      RECT 79.775 158.050 80.065 158.710 ;
      RECT 86.405 157.820 91.115 158.050 ;
      RECT 88.615 158.050 88.905 158.710 ;
      RECT 95.245 157.820 99.955 158.050 ;
      RECT 97.455 158.050 97.745 158.710 ;
      RECT 76.775 128.400 77.065 141.650 ;
      RECT 79.775 159.265 80.065 172.155 ;
      RECT 84.195 159.265 84.485 172.155 ;
      RECT 88.615 159.265 88.905 172.155 ;
      RECT 93.035 159.265 93.325 172.155 ;
      RECT 97.455 159.265 97.745 172.155 ;
      RECT 101.875 159.265 102.165 172.155 ;
      RECT 106.295 159.265 106.585 172.490 ;
      RECT 104.085 172.490 106.585 172.720 ;
      RECT 77.565 172.490 82.275 172.720 ;
      RECT 79.775 172.720 80.065 173.380 ;
      RECT 86.405 172.490 91.115 172.720 ;
      RECT 88.615 172.720 88.905 173.380 ;
      RECT 95.245 172.490 99.955 172.720 ;
      RECT 97.455 172.720 97.745 173.380 ;
      RECT 78.195 128.400 78.485 141.650 ;
      RECT 75.965 178.215 76.255 180.665 ;
      RECT 79.615 128.400 79.905 141.650 ;
      RECT 81.035 128.400 81.325 142.040 ;
      RECT 80.325 142.040 81.325 142.270 ;
      RECT 76.275 183.635 76.565 196.165 ;
      RECT 76.325 122.580 77.535 122.810 ;
      RECT 76.785 122.810 77.075 123.470 ;
      RECT 76.065 199.160 76.355 213.130 ;
      RECT 77.485 142.040 79.195 142.270 ;
      RECT 78.195 142.270 78.485 142.930 ;
      RECT 77.055 214.900 77.345 227.790 ;
      RECT 81.475 214.900 81.765 227.790 ;
      RECT 85.895 214.900 86.185 227.790 ;
      RECT 90.315 214.900 90.605 227.790 ;
      RECT 94.735 214.900 95.025 227.790 ;
      RECT 100.175 214.900 100.465 227.790 ;
      RECT 104.595 214.900 104.885 227.790 ;
      RECT 109.015 214.900 109.305 227.790 ;
      RECT 113.435 214.900 113.725 227.790 ;
      RECT 99.155 214.900 99.445 228.125 ;
      RECT 96.945 228.125 99.445 228.355 ;
      RECT 79.265 228.125 83.975 228.355 ;
      RECT 81.475 228.355 81.765 229.015 ;
      RECT 88.105 228.125 92.815 228.355 ;
      RECT 90.315 228.355 90.605 229.015 ;
      RECT 102.385 228.125 111.515 228.355 ;
      RECT 104.595 228.355 104.885 229.015 ;
      RECT 79.185 122.580 80.395 122.810 ;
      RECT 79.645 122.810 79.935 123.470 ;
      RECT 69.225 122.580 69.975 122.810 ;
      RECT 36.300 182.800 36.710 198.050 ;
      RECT 43.440 127.630 43.850 143.470 ;
      RECT 36.300 177.540 36.710 182.390 ;
      RECT 36.300 198.460 36.710 229.555 ;
      RECT 43.440 143.880 43.850 173.920 ;
      RECT 59.885 172.490 64.595 172.720 ;
      RECT 62.095 172.720 62.385 173.380 ;
      RECT 68.725 172.490 73.435 172.720 ;
      RECT 70.935 172.720 71.225 173.380 ;
      RECT 70.605 122.580 71.815 122.810 ;
      RECT 71.065 122.810 71.355 123.470 ;
      RECT 44.415 144.595 44.705 157.820 ;
      RECT 44.415 157.820 46.915 158.050 ;
      RECT 48.835 144.595 49.125 157.485 ;
      RECT 51.045 157.820 55.755 158.050 ;
      RECT 53.255 158.050 53.545 158.710 ;
      RECT 74.740 178.215 75.030 180.665 ;
      RECT 59.885 157.820 64.595 158.050 ;
      RECT 62.095 158.050 62.385 158.710 ;
      RECT 68.725 157.820 73.435 158.050 ;
      RECT 70.935 158.050 71.225 158.710 ;
      RECT 74.435 183.635 74.725 196.165 ;
      RECT 53.255 144.595 53.545 157.485 ;
      RECT 57.675 144.595 57.965 157.485 ;
      RECT 62.095 144.595 62.385 157.485 ;
      RECT 74.645 199.160 74.935 213.130 ;
      RECT 48.835 159.265 49.125 172.155 ;
      RECT 53.255 159.265 53.545 172.155 ;
      RECT 41.695 214.900 41.985 227.790 ;
      RECT 46.115 214.900 46.405 227.790 ;
      RECT 50.535 214.900 50.825 227.790 ;
      RECT 54.955 214.900 55.245 227.790 ;
      RECT 59.375 214.900 59.665 227.790 ;
      RECT 63.795 214.900 64.085 227.790 ;
      RECT 68.215 214.900 68.505 227.790 ;
      RECT 72.635 214.900 72.925 227.790 ;
      RECT 57.675 159.265 57.965 172.155 ;
      RECT 62.095 159.265 62.385 172.155 ;
      RECT 66.515 159.265 66.805 172.155 ;
      RECT 70.935 159.265 71.225 172.155 ;
      RECT 66.515 144.595 66.805 157.485 ;
      RECT 70.935 144.595 71.225 157.485 ;
      RECT 71.095 128.400 71.385 141.650 ;
      RECT 72.515 128.400 72.805 141.650 ;
      RECT 69.675 128.400 69.965 142.040 ;
      RECT 69.675 142.040 70.675 142.270 ;
      RECT 37.275 214.900 37.565 228.125 ;
      RECT 37.275 228.125 39.775 228.355 ;
      RECT 73.935 128.400 74.225 141.650 ;
      RECT 43.905 228.125 48.615 228.355 ;
      RECT 46.115 228.355 46.405 229.015 ;
      RECT 52.745 228.125 57.455 228.355 ;
      RECT 54.955 228.355 55.245 229.015 ;
      RECT 61.585 228.125 66.295 228.355 ;
      RECT 63.795 228.355 64.085 229.015 ;
      RECT 70.425 228.125 75.135 228.355 ;
      RECT 72.635 228.355 72.925 229.015 ;
      RECT 71.805 142.040 73.515 142.270 ;
      RECT 72.515 142.270 72.805 142.930 ;
      RECT 44.415 159.265 44.705 172.490 ;
      RECT 44.415 172.490 46.915 172.720 ;
      RECT 73.465 122.580 74.675 122.810 ;
      RECT 73.925 122.810 74.215 123.470 ;
      RECT 51.045 172.490 55.755 172.720 ;
      RECT 53.255 172.720 53.545 173.380 ;
      RECT 20.200 27.750 20.610 47.100 ;
      RECT 71.090 65.960 71.500 76.170 ;
      RECT 69.780 79.790 70.190 105.140 ;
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
      RECT 71.675 80.640 71.965 90.290 ;
      RECT 72.595 80.640 72.885 90.290 ;
      RECT 73.515 80.640 73.805 90.290 ;
      RECT 74.435 80.640 74.725 90.290 ;
      RECT 65.815 10.220 66.105 21.670 ;
      RECT 70.755 80.640 71.045 90.760 ;
      RECT 70.755 90.760 71.505 90.990 ;
      RECT 72.135 90.760 73.345 90.990 ;
      RECT 72.595 90.990 72.885 91.650 ;
      RECT 73.975 90.760 75.185 90.990 ;
      RECT 74.435 90.990 74.725 92.350 ;
      RECT 71.675 92.890 71.965 102.540 ;
      RECT 72.595 92.890 72.885 102.540 ;
      RECT 73.515 92.890 73.805 102.540 ;
      RECT 74.435 92.890 74.725 102.540 ;
      RECT 71.835 10.220 72.125 21.670 ;
      RECT 70.755 92.890 71.045 103.010 ;
      RECT 70.755 103.010 71.505 103.240 ;
      RECT 72.135 103.010 73.345 103.240 ;
      RECT 72.595 103.240 72.885 103.900 ;
      RECT 73.975 103.010 75.185 103.240 ;
      RECT 74.435 103.240 74.725 104.600 ;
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
      RECT 80.810 79.790 81.220 105.140 ;
      RECT 82.500 50.720 82.910 62.340 ;
      RECT 109.830 1.210 110.240 24.130 ;
      RECT 77.855 22.230 78.145 22.890 ;
      RECT 130.390 27.750 130.800 47.100 ;
      RECT 93.415 37.790 93.705 44.560 ;
      RECT 76.275 80.640 76.565 90.290 ;
      RECT 77.195 80.640 77.485 90.290 ;
      RECT 78.115 80.640 78.405 90.290 ;
      RECT 79.035 80.640 79.325 90.290 ;
      RECT 99.435 37.790 99.725 44.560 ;
      RECT 79.955 80.640 80.245 90.760 ;
      RECT 79.495 90.760 80.245 90.990 ;
      RECT 105.455 37.790 105.745 44.560 ;
      RECT 77.655 90.760 78.865 90.990 ;
      RECT 78.115 90.990 78.405 91.650 ;
      RECT 111.475 37.790 111.765 44.560 ;
      RECT 75.815 90.760 77.025 90.990 ;
      RECT 76.275 90.990 76.565 92.350 ;
      RECT 117.495 37.790 117.785 44.560 ;
      RECT 123.515 37.790 123.805 44.560 ;
      RECT 87.395 28.540 87.685 35.310 ;
      RECT 129.535 37.790 129.825 44.970 ;
      RECT 126.525 44.970 129.825 45.200 ;
      RECT 93.415 28.540 93.705 35.310 ;
      RECT 76.275 92.890 76.565 102.540 ;
      RECT 77.195 92.890 77.485 102.540 ;
      RECT 78.115 92.890 78.405 102.540 ;
      RECT 79.035 92.890 79.325 102.540 ;
      RECT 99.435 28.540 99.725 35.310 ;
      RECT 79.955 92.890 80.245 103.010 ;
      RECT 79.495 103.010 80.245 103.240 ;
      RECT 102.445 44.970 108.755 45.200 ;
      RECT 105.455 45.200 105.745 45.860 ;
      RECT 77.655 103.010 78.865 103.240 ;
      RECT 78.115 103.240 78.405 103.900 ;
      RECT 114.485 44.970 120.795 45.200 ;
      RECT 117.495 45.200 117.785 45.860 ;
      RECT 75.815 103.010 77.025 103.240 ;
      RECT 76.275 103.240 76.565 104.600 ;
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
      RECT 70.690 80.440 80.310 83.590 ;
      RECT 70.690 83.890 80.310 87.040 ;
      RECT 70.690 87.340 80.310 90.490 ;
      RECT 70.690 91.290 80.310 91.690 ;
      RECT 70.690 91.990 80.310 92.390 ;
      RECT 70.690 92.690 80.310 95.840 ;
      RECT 70.690 96.140 80.310 99.290 ;
      RECT 70.690 99.590 80.310 102.740 ;
      RECT 70.690 103.540 80.310 103.940 ;
      RECT 70.690 104.240 80.310 104.640 ;
      RECT 75.000 105.140 75.700 105.550 ;
      RECT 74.995 108.350 75.695 108.760 ;
      RECT 69.160 109.410 81.840 112.410 ;
      RECT 69.160 112.710 81.840 115.710 ;
      RECT 69.160 116.010 81.840 119.010 ;
      RECT 69.160 119.310 81.840 122.310 ;
      RECT 69.160 123.110 81.840 123.510 ;
      RECT 74.995 124.010 75.695 124.420 ;
      RECT 44.350 128.280 106.650 134.875 ;
      RECT 44.350 135.175 106.650 141.770 ;
      RECT 44.350 142.570 106.650 142.970 ;
      RECT 44.350 144.530 106.650 148.670 ;
      RECT 44.350 148.970 106.650 153.110 ;
      RECT 44.350 153.410 106.650 157.550 ;
      RECT 44.350 158.350 106.650 158.750 ;
      RECT 44.350 159.200 106.650 163.340 ;
      RECT 44.350 163.640 106.650 167.780 ;
      RECT 44.350 168.080 106.650 172.220 ;
      RECT 44.350 173.020 106.650 173.420 ;
      RECT 75.000 177.130 75.700 177.540 ;
      RECT 37.210 178.190 113.790 179.290 ;
      RECT 37.210 179.590 113.790 180.690 ;
      RECT 37.210 181.490 113.790 181.890 ;
      RECT 37.210 183.450 113.790 189.750 ;
      RECT 37.210 190.050 113.790 196.350 ;
      RECT 37.210 197.150 113.790 197.550 ;
      RECT 37.210 199.110 113.790 205.995 ;
      RECT 37.210 206.295 113.790 213.180 ;
      RECT 37.210 213.985 113.790 214.385 ;
      RECT 37.210 214.835 113.790 217.865 ;
      RECT 37.210 218.165 113.790 221.195 ;
      RECT 37.210 221.495 113.790 224.525 ;
      RECT 37.210 224.825 113.790 227.855 ;
      RECT 37.210 228.655 113.790 229.055 ;
      RECT 75.000 229.555 75.700 229.965 ;
      RECT 81.920 127.220 82.620 127.630 ;
      RECT 81.920 173.920 82.620 174.330 ;
      RECT 68.075 173.920 68.775 174.330 ;
      RECT 68.075 127.220 68.775 127.630 ;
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
      RECT 71.450 78.980 71.850 105.950 ;
      RECT 73.375 78.980 73.775 105.950 ;
      RECT 75.300 78.980 75.700 105.950 ;
      RECT 77.220 78.980 77.620 105.950 ;
      RECT 79.145 78.980 79.545 105.950 ;
      RECT 69.865 107.950 70.265 124.820 ;
      RECT 71.675 107.950 72.075 124.820 ;
      RECT 73.485 107.950 73.885 124.820 ;
      RECT 75.295 107.950 75.695 124.820 ;
      RECT 77.110 107.950 77.510 124.820 ;
      RECT 78.920 107.950 79.320 124.820 ;
      RECT 80.730 107.950 81.130 124.820 ;
      RECT 7.400 109.850 7.800 128.120 ;
      RECT 143.200 109.850 143.600 128.120 ;
      RECT 8.400 82.080 8.800 132.920 ;
      RECT 142.200 82.080 142.600 132.920 ;
      RECT 47.610 126.820 48.010 174.730 ;
      RECT 54.530 126.820 54.930 174.730 ;
      RECT 61.455 126.820 61.855 174.730 ;
      RECT 68.375 126.820 68.775 174.730 ;
      RECT 75.300 126.820 75.700 174.730 ;
      RECT 82.220 126.820 82.620 174.730 ;
      RECT 89.140 126.820 89.540 174.730 ;
      RECT 96.065 126.820 96.465 174.730 ;
      RECT 102.985 126.820 103.385 174.730 ;
      RECT 5.400 2.300 5.800 178.030 ;
      RECT 145.200 2.300 145.600 178.030 ;
      RECT 3.400 7.100 3.800 179.230 ;
      RECT 147.200 7.100 147.600 179.230 ;
      RECT 4.400 3.500 4.800 181.630 ;
      RECT 146.200 3.500 146.600 181.630 ;
      RECT 2.400 4.700 2.800 182.830 ;
      RECT 148.200 4.700 148.600 182.830 ;
      RECT 39.960 176.730 40.360 230.365 ;
      RECT 45.850 176.730 46.250 230.365 ;
      RECT 51.740 176.730 52.140 230.365 ;
      RECT 57.630 176.730 58.030 230.365 ;
      RECT 63.520 176.730 63.920 230.365 ;
      RECT 69.410 176.730 69.810 230.365 ;
      RECT 75.300 176.730 75.700 230.365 ;
      RECT 81.190 176.730 81.590 230.365 ;
      RECT 87.080 176.730 87.480 230.365 ;
      RECT 92.970 176.730 93.370 230.365 ;
      RECT 98.860 176.730 99.260 230.365 ;
      RECT 104.750 176.730 105.150 230.365 ;
      RECT 110.640 176.730 111.040 230.365 ;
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
      RECT 9.400 108.650 70.265 109.250 ;
      RECT 80.730 108.650 141.600 109.250 ;
      RECT 7.400 109.850 72.075 110.450 ;
      RECT 78.920 109.850 143.600 110.450 ;
      RECT 2.400 111.050 73.885 111.650 ;
      RECT 77.110 111.050 148.600 111.650 ;
      RECT 1.400 112.250 75.695 112.850 ;
      RECT 7.400 127.520 48.010 128.120 ;
      RECT 102.985 127.520 143.600 128.120 ;
      RECT 5.400 128.720 54.930 129.320 ;
      RECT 96.065 128.720 145.600 129.320 ;
      RECT 4.400 129.920 61.855 130.520 ;
      RECT 89.140 129.920 146.600 130.520 ;
      RECT 1.400 131.120 68.775 131.720 ;
      RECT 82.220 131.120 149.600 131.720 ;
      RECT 8.400 132.320 142.600 132.920 ;
      RECT 5.400 177.430 40.360 178.030 ;
      RECT 110.640 177.430 145.600 178.030 ;
      RECT 3.400 178.630 46.250 179.230 ;
      RECT 104.750 178.630 147.600 179.230 ;
      RECT 6.400 179.830 52.140 180.430 ;
      RECT 98.860 179.830 144.600 180.430 ;
      RECT 4.400 181.030 58.030 181.630 ;
      RECT 92.970 181.030 146.600 181.630 ;
      RECT 2.400 182.230 63.920 182.830 ;
      RECT 87.080 182.230 148.600 182.830 ;
      RECT 1.400 183.430 149.600 184.030 ;
  END
END ota

END LIBRARY
