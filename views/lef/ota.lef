# ota, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota
  CLASS BLOCK ;
  FOREIGN ota 0 0 ;
  ORIGIN 0 0 ;
  SIZE 151 BY 231.275 ;
  SYMMETRY X Y ;
  PIN chop
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.400 55.410 1.800 231.275 ;
        RECT 149.200 55.410 149.600 231.275 ;
    END
  END chop
  PIN chop_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.400 56.610 0.800 231.275 ;
        RECT 150.200 56.610 150.600 231.275 ;
    END
  END chop_b
  PIN cmfb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 133.200 28.840 133.600 231.275 ;
    END
  END cmfb
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.400 1.100 13.800 231.275 ;
        RECT 137.200 1.100 137.600 231.275 ;
    END
  END ibias
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 138.200 50.610 138.600 231.275 ;
    END
  END inn
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 12.400 50.610 12.800 231.275 ;
    END
  END inp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.400 66.360 11.800 231.275 ;
    END
  END outn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 139.200 66.360 139.600 231.275 ;
    END
  END outp
  PIN vbn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.400 5.900 8.800 231.275 ;
        RECT 142.200 5.900 142.600 231.275 ;
    END
  END vbn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 3.400 112.760 3.800 231.275 ;
        RECT 147.200 131.630 147.600 231.275 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 2.400 8.300 2.800 231.275 ;
        RECT 148.200 8.300 148.600 231.275 ;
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
      RECT 68.090 62.850 82.910 63.260 ;
      RECT 71.090 66.060 79.910 66.470 ;
      RECT 71.090 76.680 79.910 77.090 ;
      RECT 75.415 81.050 75.585 90.900 ;
      RECT 75.415 93.300 75.585 103.150 ;
      RECT 69.780 79.890 81.220 80.300 ;
      RECT 69.780 105.650 81.220 106.060 ;
      RECT 69.285 110.085 69.455 122.655 ;
      RECT 70.205 110.085 70.375 122.655 ;
      RECT 71.125 110.085 71.295 122.655 ;
      RECT 72.045 110.085 72.215 122.655 ;
      RECT 73.065 110.085 73.235 122.655 ;
      RECT 73.985 110.085 74.155 122.655 ;
      RECT 74.905 110.085 75.075 122.655 ;
      RECT 75.925 110.085 76.095 122.655 ;
      RECT 76.845 110.085 77.015 122.655 ;
      RECT 77.765 110.085 77.935 122.655 ;
      RECT 78.785 110.085 78.955 122.655 ;
      RECT 79.705 110.085 79.875 122.655 ;
      RECT 80.625 110.085 80.795 122.655 ;
      RECT 81.545 110.085 81.715 122.655 ;
      RECT 68.250 108.860 82.750 109.270 ;
      RECT 68.250 109.270 68.660 124.520 ;
      RECT 82.340 109.270 82.750 124.520 ;
      RECT 68.250 124.520 82.750 124.930 ;
      RECT 75.415 128.910 75.585 142.160 ;
      RECT 74.625 142.500 76.375 142.830 ;
      RECT 75.415 145.095 75.585 158.005 ;
      RECT 75.415 159.765 75.585 172.675 ;
      RECT 43.440 127.730 107.560 128.140 ;
      RECT 43.440 143.980 107.560 144.390 ;
      RECT 43.440 174.430 107.560 174.840 ;
      RECT 75.330 181.420 75.660 181.750 ;
      RECT 75.415 184.125 75.585 196.695 ;
      RECT 74.875 197.080 76.125 197.410 ;
      RECT 75.335 213.915 75.665 214.245 ;
      RECT 36.300 177.640 114.700 178.050 ;
      RECT 36.300 182.900 114.700 183.310 ;
      RECT 36.300 198.560 114.700 198.970 ;
      RECT 36.300 230.065 114.700 230.475 ;
      RECT 107.150 128.140 107.560 143.980 ;
      RECT 114.290 183.310 114.700 198.560 ;
      RECT 107.150 144.390 107.560 174.430 ;
      RECT 114.290 198.970 114.700 230.065 ;
      RECT 114.290 178.050 114.700 182.900 ;
      RECT 80.305 142.500 80.635 142.830 ;
      RECT 76.305 123.040 77.555 123.370 ;
      RECT 79.835 145.095 80.005 158.005 ;
      RECT 84.255 145.095 84.425 158.005 ;
      RECT 88.675 145.095 88.845 158.005 ;
      RECT 93.095 145.095 93.265 158.005 ;
      RECT 97.515 145.095 97.685 158.005 ;
      RECT 101.935 145.095 102.105 158.005 ;
      RECT 106.355 145.095 106.525 158.005 ;
      RECT 77.545 158.280 82.295 158.610 ;
      RECT 86.385 158.280 91.135 158.610 ;
      RECT 95.225 158.280 99.975 158.610 ;
      RECT 104.065 158.280 104.395 158.610 ;
      RECT 79.165 123.040 80.415 123.370 ;
      RECT 79.835 159.765 80.005 172.675 ;
      RECT 84.255 159.765 84.425 172.675 ;
      RECT 88.675 159.765 88.845 172.675 ;
      RECT 93.095 159.765 93.265 172.675 ;
      RECT 97.515 159.765 97.685 172.675 ;
      RECT 101.935 159.765 102.105 172.675 ;
      RECT 106.355 159.765 106.525 172.675 ;
      RECT 77.545 172.950 82.295 173.280 ;
      RECT 86.385 172.950 91.135 173.280 ;
      RECT 95.225 172.950 99.975 173.280 ;
      RECT 104.065 172.950 104.395 173.280 ;
      RECT 76.835 128.910 77.005 142.160 ;
      RECT 76.025 178.765 76.195 181.135 ;
      RECT 78.255 128.910 78.425 142.160 ;
      RECT 79.675 128.910 79.845 142.160 ;
      RECT 76.335 184.125 76.505 196.695 ;
      RECT 81.095 128.910 81.265 142.160 ;
      RECT 76.125 199.690 76.295 213.620 ;
      RECT 81.005 123.040 81.335 123.370 ;
      RECT 77.115 215.400 77.285 228.310 ;
      RECT 81.535 215.400 81.705 228.310 ;
      RECT 85.955 215.400 86.125 228.310 ;
      RECT 90.375 215.400 90.545 228.310 ;
      RECT 94.795 215.400 94.965 228.310 ;
      RECT 99.215 215.400 99.385 228.310 ;
      RECT 100.235 215.400 100.405 228.310 ;
      RECT 104.655 215.400 104.825 228.310 ;
      RECT 109.075 215.400 109.245 228.310 ;
      RECT 113.495 215.400 113.665 228.310 ;
      RECT 79.245 228.585 83.995 228.915 ;
      RECT 88.085 228.585 92.835 228.915 ;
      RECT 96.925 228.585 97.255 228.915 ;
      RECT 102.365 228.585 111.535 228.915 ;
      RECT 77.465 142.500 79.215 142.830 ;
      RECT 43.440 128.140 43.850 143.980 ;
      RECT 36.300 183.310 36.710 198.560 ;
      RECT 36.300 178.050 36.710 182.900 ;
      RECT 43.440 144.390 43.850 174.430 ;
      RECT 36.300 198.970 36.710 230.065 ;
      RECT 46.605 172.950 46.935 173.280 ;
      RECT 51.025 172.950 55.775 173.280 ;
      RECT 59.865 172.950 64.615 173.280 ;
      RECT 68.705 172.950 73.455 173.280 ;
      RECT 70.365 142.500 70.695 142.830 ;
      RECT 71.785 142.500 73.535 142.830 ;
      RECT 72.575 128.910 72.745 142.160 ;
      RECT 73.995 128.910 74.165 142.160 ;
      RECT 46.605 158.280 46.935 158.610 ;
      RECT 74.800 178.765 74.970 181.135 ;
      RECT 51.025 158.280 55.775 158.610 ;
      RECT 59.865 158.280 64.615 158.610 ;
      RECT 74.495 184.125 74.665 196.695 ;
      RECT 68.705 158.280 73.455 158.610 ;
      RECT 70.585 123.040 71.835 123.370 ;
      RECT 44.475 145.095 44.645 158.005 ;
      RECT 74.705 199.690 74.875 213.620 ;
      RECT 48.895 145.095 49.065 158.005 ;
      RECT 53.315 145.095 53.485 158.005 ;
      RECT 37.335 215.400 37.505 228.310 ;
      RECT 41.755 215.400 41.925 228.310 ;
      RECT 46.175 215.400 46.345 228.310 ;
      RECT 50.595 215.400 50.765 228.310 ;
      RECT 55.015 215.400 55.185 228.310 ;
      RECT 59.435 215.400 59.605 228.310 ;
      RECT 63.855 215.400 64.025 228.310 ;
      RECT 68.275 215.400 68.445 228.310 ;
      RECT 72.695 215.400 72.865 228.310 ;
      RECT 44.475 159.765 44.645 172.675 ;
      RECT 48.895 159.765 49.065 172.675 ;
      RECT 53.315 159.765 53.485 172.675 ;
      RECT 57.735 159.765 57.905 172.675 ;
      RECT 62.155 159.765 62.325 172.675 ;
      RECT 66.575 159.765 66.745 172.675 ;
      RECT 70.995 159.765 71.165 172.675 ;
      RECT 57.735 145.095 57.905 158.005 ;
      RECT 62.155 145.095 62.325 158.005 ;
      RECT 66.575 145.095 66.745 158.005 ;
      RECT 39.465 228.585 39.795 228.915 ;
      RECT 43.885 228.585 48.635 228.915 ;
      RECT 52.725 228.585 57.475 228.915 ;
      RECT 61.565 228.585 66.315 228.915 ;
      RECT 70.405 228.585 75.155 228.915 ;
      RECT 70.995 145.095 71.165 158.005 ;
      RECT 73.445 123.040 74.695 123.370 ;
      RECT 69.665 123.040 69.995 123.370 ;
      RECT 69.735 128.910 69.905 142.160 ;
      RECT 71.155 128.910 71.325 142.160 ;
      RECT 68.090 50.720 68.500 62.850 ;
      RECT 40.760 1.210 41.170 24.130 ;
      RECT 20.200 27.750 20.610 47.100 ;
      RECT 71.090 66.470 71.500 76.680 ;
      RECT 69.780 80.300 70.190 105.650 ;
      RECT 74.540 60.670 74.870 61.000 ;
      RECT 47.815 10.170 47.985 21.720 ;
      RECT 73.065 67.145 73.235 74.955 ;
      RECT 73.985 67.145 74.155 74.955 ;
      RECT 74.905 67.145 75.075 74.955 ;
      RECT 73.445 75.200 73.775 75.530 ;
      RECT 74.365 75.200 74.695 75.530 ;
      RECT 53.835 10.170 54.005 21.720 ;
      RECT 70.815 81.050 70.985 90.900 ;
      RECT 71.735 81.050 71.905 90.900 ;
      RECT 72.655 81.050 72.825 90.900 ;
      RECT 73.575 81.050 73.745 90.900 ;
      RECT 74.495 81.050 74.665 90.900 ;
      RECT 59.855 10.170 60.025 21.720 ;
      RECT 71.195 91.220 71.525 91.550 ;
      RECT 72.115 91.220 73.365 91.550 ;
      RECT 73.955 91.220 75.205 91.550 ;
      RECT 70.815 93.300 70.985 103.150 ;
      RECT 71.735 93.300 71.905 103.150 ;
      RECT 72.655 93.300 72.825 103.150 ;
      RECT 73.575 93.300 73.745 103.150 ;
      RECT 74.495 93.300 74.665 103.150 ;
      RECT 65.875 10.170 66.045 21.720 ;
      RECT 71.195 103.470 71.525 103.800 ;
      RECT 72.115 103.470 73.365 103.800 ;
      RECT 73.955 103.470 75.205 103.800 ;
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
      RECT 72.745 54.245 72.915 54.575 ;
      RECT 73.315 54.245 73.485 54.575 ;
      RECT 74.335 54.245 74.505 54.575 ;
      RECT 74.905 54.245 75.075 54.575 ;
      RECT 72.950 54.870 73.280 55.200 ;
      RECT 74.540 54.870 74.870 55.200 ;
      RECT 72.745 57.030 72.915 60.420 ;
      RECT 73.315 57.030 73.485 60.420 ;
      RECT 74.335 57.030 74.505 60.420 ;
      RECT 74.905 57.030 75.075 60.420 ;
      RECT 72.950 60.670 73.280 61.000 ;
      RECT 80.810 80.300 81.220 105.650 ;
      RECT 109.830 1.210 110.240 24.130 ;
      RECT 82.500 50.720 82.910 62.850 ;
      RECT 79.500 66.470 79.910 76.680 ;
      RECT 130.390 27.750 130.800 47.100 ;
      RECT 76.335 81.050 76.505 90.900 ;
      RECT 77.255 81.050 77.425 90.900 ;
      RECT 78.175 81.050 78.345 90.900 ;
      RECT 79.095 81.050 79.265 90.900 ;
      RECT 80.015 81.050 80.185 90.900 ;
      RECT 99.495 37.780 99.665 44.570 ;
      RECT 105.515 37.780 105.685 44.570 ;
      RECT 111.535 37.780 111.705 44.570 ;
      RECT 75.795 91.220 77.045 91.550 ;
      RECT 77.635 91.220 78.885 91.550 ;
      RECT 79.475 91.220 79.805 91.550 ;
      RECT 117.555 37.780 117.725 44.570 ;
      RECT 123.575 37.780 123.745 44.570 ;
      RECT 129.595 37.780 129.765 44.570 ;
      RECT 87.455 28.530 87.625 35.320 ;
      RECT 93.475 28.530 93.645 35.320 ;
      RECT 99.495 28.530 99.665 35.320 ;
      RECT 76.335 93.300 76.505 103.150 ;
      RECT 77.255 93.300 77.425 103.150 ;
      RECT 78.175 93.300 78.345 103.150 ;
      RECT 79.095 93.300 79.265 103.150 ;
      RECT 80.015 93.300 80.185 103.150 ;
      RECT 105.515 28.530 105.685 35.320 ;
      RECT 111.535 28.530 111.705 35.320 ;
      RECT 78.345 44.920 84.695 45.250 ;
      RECT 75.795 103.470 77.045 103.800 ;
      RECT 77.635 103.470 78.885 103.800 ;
      RECT 79.475 103.470 79.805 103.800 ;
      RECT 90.385 44.920 96.735 45.250 ;
      RECT 102.425 44.920 108.775 45.250 ;
      RECT 114.465 44.920 120.815 45.250 ;
      RECT 126.505 44.920 126.835 45.250 ;
      RECT 117.555 28.530 117.725 35.320 ;
      RECT 123.575 28.530 123.745 35.320 ;
      RECT 129.595 28.530 129.765 35.320 ;
      RECT 86.865 21.950 93.215 22.280 ;
      RECT 98.905 21.950 99.235 22.280 ;
      RECT 75.925 54.245 76.095 54.575 ;
      RECT 76.495 54.245 76.665 54.575 ;
      RECT 77.515 54.245 77.685 54.575 ;
      RECT 78.085 54.245 78.255 54.575 ;
      RECT 105.945 21.950 106.275 22.280 ;
      RECT 77.915 10.170 78.085 21.720 ;
      RECT 76.130 54.870 76.460 55.200 ;
      RECT 77.720 54.870 78.050 55.200 ;
      RECT 83.935 10.170 84.105 21.720 ;
      RECT 78.345 35.670 84.695 36.000 ;
      RECT 90.385 35.670 96.735 36.000 ;
      RECT 102.425 35.670 108.775 36.000 ;
      RECT 75.925 57.030 76.095 60.420 ;
      RECT 76.495 57.030 76.665 60.420 ;
      RECT 77.515 57.030 77.685 60.420 ;
      RECT 78.085 57.030 78.255 60.420 ;
      RECT 114.465 35.670 120.815 36.000 ;
      RECT 126.505 35.670 126.835 36.000 ;
      RECT 76.130 60.670 76.460 61.000 ;
      RECT 77.720 60.670 78.050 61.000 ;
      RECT 89.955 10.170 90.125 21.720 ;
      RECT 95.975 10.170 96.145 21.720 ;
      RECT 101.995 10.170 102.165 21.720 ;
      RECT 103.015 10.170 103.185 21.720 ;
      RECT 75.925 67.145 76.095 74.955 ;
      RECT 76.845 67.145 77.015 74.955 ;
      RECT 77.765 67.145 77.935 74.955 ;
      RECT 109.035 10.170 109.205 21.720 ;
      RECT 77.835 6.075 78.005 8.445 ;
      RECT 76.305 75.200 76.635 75.530 ;
      RECT 77.225 75.200 77.555 75.530 ;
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
      RECT 68.090 62.850 82.910 63.260 ;
      RECT 71.090 66.060 79.910 66.470 ;
      RECT 71.090 76.680 79.910 77.090 ;
      RECT 75.355 81.150 75.645 90.800 ;
      RECT 75.355 93.400 75.645 103.050 ;
      RECT 69.780 79.890 81.220 80.300 ;
      RECT 69.780 105.650 81.220 106.060 ;
      RECT 70.145 110.105 70.435 122.635 ;
      RECT 71.065 110.105 71.355 122.635 ;
      RECT 71.985 110.105 72.275 122.635 ;
      RECT 73.005 110.105 73.295 122.635 ;
      RECT 73.925 110.105 74.215 122.635 ;
      RECT 74.845 110.105 75.135 122.635 ;
      RECT 75.865 110.105 76.155 122.635 ;
      RECT 76.785 110.105 77.075 122.635 ;
      RECT 77.705 110.105 77.995 122.635 ;
      RECT 78.725 110.105 79.015 122.635 ;
      RECT 79.645 110.105 79.935 122.635 ;
      RECT 80.565 110.105 80.855 122.635 ;
      RECT 69.225 110.105 69.515 123.090 ;
      RECT 81.485 110.105 81.775 123.090 ;
      RECT 68.250 108.860 82.750 109.270 ;
      RECT 68.250 109.270 68.660 124.520 ;
      RECT 82.340 109.270 82.750 124.520 ;
      RECT 68.250 124.520 82.750 124.930 ;
      RECT 75.355 128.910 75.645 142.160 ;
      RECT 74.645 142.550 76.355 142.780 ;
      RECT 75.355 142.780 75.645 143.440 ;
      RECT 75.355 145.105 75.645 157.995 ;
      RECT 75.355 159.775 75.645 172.665 ;
      RECT 43.440 127.730 107.560 128.140 ;
      RECT 43.440 143.980 107.560 144.390 ;
      RECT 43.440 174.430 107.560 174.840 ;
      RECT 75.350 181.470 75.640 182.360 ;
      RECT 75.355 184.145 75.645 196.675 ;
      RECT 74.895 197.130 76.105 197.360 ;
      RECT 75.355 197.360 75.645 198.020 ;
      RECT 75.355 213.965 75.645 214.855 ;
      RECT 36.300 177.640 114.700 178.050 ;
      RECT 36.300 182.900 114.700 183.310 ;
      RECT 36.300 198.560 114.700 198.970 ;
      RECT 36.300 230.065 114.700 230.475 ;
      RECT 114.290 178.050 114.700 182.900 ;
      RECT 81.025 123.090 81.775 123.320 ;
      RECT 114.290 183.310 114.700 198.560 ;
      RECT 107.150 144.390 107.560 174.430 ;
      RECT 114.290 198.970 114.700 230.065 ;
      RECT 107.150 128.140 107.560 143.980 ;
      RECT 79.775 145.105 80.065 157.995 ;
      RECT 84.195 145.105 84.485 157.995 ;
      RECT 88.615 145.105 88.905 157.995 ;
      RECT 93.035 145.105 93.325 157.995 ;
      RECT 97.455 145.105 97.745 157.995 ;
      RECT 101.875 145.105 102.165 157.995 ;
      RECT 106.295 145.105 106.585 158.330 ;
      RECT 104.085 158.330 106.585 158.560 ;
      RECT 77.565 158.330 82.275 158.560 ;
      RECT 79.775 158.560 80.065 159.220 ;
      RECT 86.405 158.330 91.115 158.560 ;
      RECT 88.615 158.560 88.905 159.220 ;
      RECT 95.245 158.330 99.955 158.560 ;
      RECT 97.455 158.560 97.745 159.220 ;
      RECT 76.775 128.910 77.065 142.160 ;
      RECT 79.775 159.775 80.065 172.665 ;
      RECT 84.195 159.775 84.485 172.665 ;
      RECT 88.615 159.775 88.905 172.665 ;
      RECT 93.035 159.775 93.325 172.665 ;
      RECT 97.455 159.775 97.745 172.665 ;
      RECT 101.875 159.775 102.165 172.665 ;
      RECT 106.295 159.775 106.585 173.000 ;
      RECT 104.085 173.000 106.585 173.230 ;
      RECT 77.565 173.000 82.275 173.230 ;
      RECT 79.775 173.230 80.065 173.890 ;
      RECT 86.405 173.000 91.115 173.230 ;
      RECT 88.615 173.230 88.905 173.890 ;
      RECT 95.245 173.000 99.955 173.230 ;
      RECT 97.455 173.230 97.745 173.890 ;
      RECT 78.195 128.910 78.485 142.160 ;
      RECT 75.965 178.725 76.255 181.175 ;
      RECT 79.615 128.910 79.905 142.160 ;
      RECT 81.035 128.910 81.325 142.550 ;
      RECT 80.325 142.550 81.325 142.780 ;
      RECT 76.275 184.145 76.565 196.675 ;
      RECT 76.325 123.090 77.535 123.320 ;
      RECT 76.785 123.320 77.075 123.980 ;
      RECT 76.065 199.670 76.355 213.640 ;
      RECT 77.485 142.550 79.195 142.780 ;
      RECT 78.195 142.780 78.485 143.440 ;
      RECT 77.055 215.410 77.345 228.300 ;
      RECT 81.475 215.410 81.765 228.300 ;
      RECT 85.895 215.410 86.185 228.300 ;
      RECT 90.315 215.410 90.605 228.300 ;
      RECT 94.735 215.410 95.025 228.300 ;
      RECT 100.175 215.410 100.465 228.300 ;
      RECT 104.595 215.410 104.885 228.300 ;
      RECT 109.015 215.410 109.305 228.300 ;
      RECT 113.435 215.410 113.725 228.300 ;
      RECT 99.155 215.410 99.445 228.635 ;
      RECT 96.945 228.635 99.445 228.865 ;
      RECT 79.265 228.635 83.975 228.865 ;
      RECT 81.475 228.865 81.765 229.525 ;
      RECT 88.105 228.635 92.815 228.865 ;
      RECT 90.315 228.865 90.605 229.525 ;
      RECT 102.385 228.635 111.515 228.865 ;
      RECT 104.595 228.865 104.885 229.525 ;
      RECT 79.185 123.090 80.395 123.320 ;
      RECT 79.645 123.320 79.935 123.980 ;
      RECT 69.225 123.090 69.975 123.320 ;
      RECT 36.300 183.310 36.710 198.560 ;
      RECT 43.440 128.140 43.850 143.980 ;
      RECT 36.300 178.050 36.710 182.900 ;
      RECT 36.300 198.970 36.710 230.065 ;
      RECT 43.440 144.390 43.850 174.430 ;
      RECT 59.885 173.000 64.595 173.230 ;
      RECT 62.095 173.230 62.385 173.890 ;
      RECT 68.725 173.000 73.435 173.230 ;
      RECT 70.935 173.230 71.225 173.890 ;
      RECT 70.605 123.090 71.815 123.320 ;
      RECT 71.065 123.320 71.355 123.980 ;
      RECT 44.415 145.105 44.705 158.330 ;
      RECT 44.415 158.330 46.915 158.560 ;
      RECT 48.835 145.105 49.125 157.995 ;
      RECT 51.045 158.330 55.755 158.560 ;
      RECT 53.255 158.560 53.545 159.220 ;
      RECT 74.740 178.725 75.030 181.175 ;
      RECT 59.885 158.330 64.595 158.560 ;
      RECT 62.095 158.560 62.385 159.220 ;
      RECT 68.725 158.330 73.435 158.560 ;
      RECT 70.935 158.560 71.225 159.220 ;
      RECT 74.435 184.145 74.725 196.675 ;
      RECT 53.255 145.105 53.545 157.995 ;
      RECT 57.675 145.105 57.965 157.995 ;
      RECT 62.095 145.105 62.385 157.995 ;
      RECT 74.645 199.670 74.935 213.640 ;
      RECT 48.835 159.775 49.125 172.665 ;
      RECT 53.255 159.775 53.545 172.665 ;
      RECT 41.695 215.410 41.985 228.300 ;
      RECT 46.115 215.410 46.405 228.300 ;
      RECT 50.535 215.410 50.825 228.300 ;
      RECT 54.955 215.410 55.245 228.300 ;
      RECT 59.375 215.410 59.665 228.300 ;
      RECT 63.795 215.410 64.085 228.300 ;
      RECT 68.215 215.410 68.505 228.300 ;
      RECT 72.635 215.410 72.925 228.300 ;
      RECT 57.675 159.775 57.965 172.665 ;
      RECT 62.095 159.775 62.385 172.665 ;
      RECT 66.515 159.775 66.805 172.665 ;
      RECT 70.935 159.775 71.225 172.665 ;
      RECT 66.515 145.105 66.805 157.995 ;
      RECT 70.935 145.105 71.225 157.995 ;
      RECT 71.095 128.910 71.385 142.160 ;
      RECT 72.515 128.910 72.805 142.160 ;
      RECT 69.675 128.910 69.965 142.550 ;
      RECT 69.675 142.550 70.675 142.780 ;
      RECT 37.275 215.410 37.565 228.635 ;
      RECT 37.275 228.635 39.775 228.865 ;
      RECT 73.935 128.910 74.225 142.160 ;
      RECT 43.905 228.635 48.615 228.865 ;
      RECT 46.115 228.865 46.405 229.525 ;
      RECT 52.745 228.635 57.455 228.865 ;
      RECT 54.955 228.865 55.245 229.525 ;
      RECT 61.585 228.635 66.295 228.865 ;
      RECT 63.795 228.865 64.085 229.525 ;
      RECT 70.425 228.635 75.135 228.865 ;
      RECT 72.635 228.865 72.925 229.525 ;
      RECT 71.805 142.550 73.515 142.780 ;
      RECT 72.515 142.780 72.805 143.440 ;
      RECT 44.415 159.775 44.705 173.000 ;
      RECT 44.415 173.000 46.915 173.230 ;
      RECT 73.465 123.090 74.675 123.320 ;
      RECT 73.925 123.320 74.215 123.980 ;
      RECT 51.045 173.000 55.755 173.230 ;
      RECT 53.255 173.230 53.545 173.890 ;
      RECT 20.200 27.750 20.610 47.100 ;
      RECT 71.090 66.470 71.500 76.680 ;
      RECT 69.780 80.300 70.190 105.650 ;
      RECT 68.090 50.720 68.500 62.850 ;
      RECT 40.760 1.210 41.170 24.130 ;
      RECT 72.970 60.720 73.260 61.610 ;
      RECT 74.560 60.720 74.850 62.310 ;
      RECT 53.775 10.220 54.065 21.670 ;
      RECT 73.925 67.125 74.215 74.975 ;
      RECT 74.845 67.125 75.135 74.975 ;
      RECT 73.005 67.125 73.295 75.250 ;
      RECT 73.005 75.250 73.755 75.480 ;
      RECT 74.385 75.250 74.675 76.140 ;
      RECT 59.795 10.220 60.085 21.670 ;
      RECT 71.675 81.150 71.965 90.800 ;
      RECT 72.595 81.150 72.885 90.800 ;
      RECT 73.515 81.150 73.805 90.800 ;
      RECT 74.435 81.150 74.725 90.800 ;
      RECT 65.815 10.220 66.105 21.670 ;
      RECT 70.755 81.150 71.045 91.270 ;
      RECT 70.755 91.270 71.505 91.500 ;
      RECT 72.135 91.270 73.345 91.500 ;
      RECT 72.595 91.500 72.885 92.160 ;
      RECT 73.975 91.270 75.185 91.500 ;
      RECT 74.435 91.500 74.725 92.860 ;
      RECT 71.675 93.400 71.965 103.050 ;
      RECT 72.595 93.400 72.885 103.050 ;
      RECT 73.515 93.400 73.805 103.050 ;
      RECT 74.435 93.400 74.725 103.050 ;
      RECT 71.835 10.220 72.125 21.670 ;
      RECT 70.755 93.400 71.045 103.520 ;
      RECT 70.755 103.520 71.505 103.750 ;
      RECT 72.135 103.520 73.345 103.750 ;
      RECT 72.595 103.750 72.885 104.410 ;
      RECT 73.975 103.520 75.185 103.750 ;
      RECT 74.435 103.750 74.725 105.110 ;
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
      RECT 72.685 52.620 72.975 54.555 ;
      RECT 73.255 53.320 73.545 54.555 ;
      RECT 74.275 51.920 74.565 54.555 ;
      RECT 74.845 53.320 75.135 54.555 ;
      RECT 72.970 54.920 73.260 55.810 ;
      RECT 74.560 54.920 74.850 56.510 ;
      RECT 72.685 57.140 72.975 60.310 ;
      RECT 73.255 57.140 73.545 60.310 ;
      RECT 74.275 57.140 74.565 60.310 ;
      RECT 74.845 57.140 75.135 60.310 ;
      RECT 79.500 66.470 79.910 76.680 ;
      RECT 80.810 80.300 81.220 105.650 ;
      RECT 82.500 50.720 82.910 62.850 ;
      RECT 109.830 1.210 110.240 24.130 ;
      RECT 77.855 22.230 78.145 22.890 ;
      RECT 130.390 27.750 130.800 47.100 ;
      RECT 93.415 37.790 93.705 44.560 ;
      RECT 76.275 81.150 76.565 90.800 ;
      RECT 77.195 81.150 77.485 90.800 ;
      RECT 78.115 81.150 78.405 90.800 ;
      RECT 79.035 81.150 79.325 90.800 ;
      RECT 99.435 37.790 99.725 44.560 ;
      RECT 79.955 81.150 80.245 91.270 ;
      RECT 79.495 91.270 80.245 91.500 ;
      RECT 105.455 37.790 105.745 44.560 ;
      RECT 77.655 91.270 78.865 91.500 ;
      RECT 78.115 91.500 78.405 92.160 ;
      RECT 111.475 37.790 111.765 44.560 ;
      RECT 75.815 91.270 77.025 91.500 ;
      RECT 76.275 91.500 76.565 92.860 ;
      RECT 117.495 37.790 117.785 44.560 ;
      RECT 123.515 37.790 123.805 44.560 ;
      RECT 87.395 28.540 87.685 35.310 ;
      RECT 129.535 37.790 129.825 44.970 ;
      RECT 126.525 44.970 129.825 45.200 ;
      RECT 93.415 28.540 93.705 35.310 ;
      RECT 76.275 93.400 76.565 103.050 ;
      RECT 77.195 93.400 77.485 103.050 ;
      RECT 78.115 93.400 78.405 103.050 ;
      RECT 79.035 93.400 79.325 103.050 ;
      RECT 99.435 28.540 99.725 35.310 ;
      RECT 79.955 93.400 80.245 103.520 ;
      RECT 79.495 103.520 80.245 103.750 ;
      RECT 102.445 44.970 108.755 45.200 ;
      RECT 105.455 45.200 105.745 45.860 ;
      RECT 77.655 103.520 78.865 103.750 ;
      RECT 78.115 103.750 78.405 104.410 ;
      RECT 114.485 44.970 120.795 45.200 ;
      RECT 117.495 45.200 117.785 45.860 ;
      RECT 75.815 103.520 77.025 103.750 ;
      RECT 76.275 103.750 76.565 105.110 ;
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
      RECT 75.865 51.220 76.155 54.555 ;
      RECT 76.435 52.620 76.725 54.555 ;
      RECT 77.455 51.220 77.745 54.555 ;
      RECT 78.025 51.920 78.315 54.555 ;
      RECT 105.965 22.000 106.255 23.590 ;
      RECT 77.740 54.920 78.030 55.810 ;
      RECT 102.445 35.720 108.755 35.950 ;
      RECT 105.455 35.950 105.745 36.610 ;
      RECT 76.150 54.920 76.440 56.510 ;
      RECT 114.485 35.720 120.795 35.950 ;
      RECT 117.495 35.950 117.785 36.610 ;
      RECT 77.855 10.220 78.145 21.670 ;
      RECT 83.875 10.220 84.165 21.670 ;
      RECT 78.365 35.720 84.675 35.950 ;
      RECT 81.375 35.950 81.665 37.310 ;
      RECT 75.865 57.140 76.155 60.310 ;
      RECT 76.435 57.140 76.725 60.310 ;
      RECT 77.455 57.140 77.745 60.310 ;
      RECT 78.025 57.140 78.315 60.310 ;
      RECT 90.405 35.720 96.715 35.950 ;
      RECT 93.415 35.950 93.705 37.310 ;
      RECT 77.740 60.720 78.030 61.610 ;
      RECT 89.895 10.220 90.185 21.670 ;
      RECT 76.150 60.720 76.440 62.310 ;
      RECT 95.915 10.220 96.205 21.670 ;
      RECT 102.955 10.220 103.245 21.670 ;
      RECT 108.975 10.220 109.265 21.670 ;
      RECT 75.865 67.125 76.155 74.975 ;
      RECT 76.785 67.125 77.075 74.975 ;
      RECT 77.245 1.885 77.535 4.335 ;
      RECT 77.705 67.125 77.995 75.250 ;
      RECT 77.245 75.250 77.995 75.480 ;
      RECT 101.935 10.220 102.225 22.000 ;
      RECT 98.925 22.000 102.225 22.230 ;
      RECT 76.325 75.250 76.615 76.140 ;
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
      RECT 69.000 55.450 82.000 55.850 ;
      RECT 69.000 56.150 82.000 56.550 ;
      RECT 69.000 57.000 82.000 57.635 ;
      RECT 69.000 57.935 82.000 58.570 ;
      RECT 69.000 58.870 82.000 59.505 ;
      RECT 69.000 59.805 82.000 60.440 ;
      RECT 69.000 61.250 82.000 61.650 ;
      RECT 69.000 61.950 82.000 62.350 ;
      RECT 75.000 62.850 75.700 63.260 ;
      RECT 75.000 66.060 75.700 66.470 ;
      RECT 72.000 67.120 79.000 68.860 ;
      RECT 72.000 69.160 79.000 70.900 ;
      RECT 72.000 71.200 79.000 72.940 ;
      RECT 72.000 73.240 79.000 74.980 ;
      RECT 72.000 75.780 79.000 76.180 ;
      RECT 75.000 76.680 75.700 77.090 ;
      RECT 75.000 79.890 75.700 80.300 ;
      RECT 70.690 80.950 80.310 84.100 ;
      RECT 70.690 84.400 80.310 87.550 ;
      RECT 70.690 87.850 80.310 91.000 ;
      RECT 70.690 91.800 80.310 92.200 ;
      RECT 70.690 92.500 80.310 92.900 ;
      RECT 70.690 93.200 80.310 96.350 ;
      RECT 70.690 96.650 80.310 99.800 ;
      RECT 70.690 100.100 80.310 103.250 ;
      RECT 70.690 104.050 80.310 104.450 ;
      RECT 70.690 104.750 80.310 105.150 ;
      RECT 75.000 105.650 75.700 106.060 ;
      RECT 74.995 108.860 75.695 109.270 ;
      RECT 69.160 109.920 81.840 112.920 ;
      RECT 69.160 113.220 81.840 116.220 ;
      RECT 69.160 116.520 81.840 119.520 ;
      RECT 69.160 119.820 81.840 122.820 ;
      RECT 69.160 123.620 81.840 124.020 ;
      RECT 74.995 124.520 75.695 124.930 ;
      RECT 44.350 128.790 106.650 135.385 ;
      RECT 44.350 135.685 106.650 142.280 ;
      RECT 44.350 143.080 106.650 143.480 ;
      RECT 44.350 145.040 106.650 149.180 ;
      RECT 44.350 149.480 106.650 153.620 ;
      RECT 44.350 153.920 106.650 158.060 ;
      RECT 44.350 158.860 106.650 159.260 ;
      RECT 44.350 159.710 106.650 163.850 ;
      RECT 44.350 164.150 106.650 168.290 ;
      RECT 44.350 168.590 106.650 172.730 ;
      RECT 44.350 173.530 106.650 173.930 ;
      RECT 75.000 177.640 75.700 178.050 ;
      RECT 37.210 178.700 113.790 179.800 ;
      RECT 37.210 180.100 113.790 181.200 ;
      RECT 37.210 182.000 113.790 182.400 ;
      RECT 37.210 183.960 113.790 190.260 ;
      RECT 37.210 190.560 113.790 196.860 ;
      RECT 37.210 197.660 113.790 198.060 ;
      RECT 37.210 199.620 113.790 206.505 ;
      RECT 37.210 206.805 113.790 213.690 ;
      RECT 37.210 214.495 113.790 214.895 ;
      RECT 37.210 215.345 113.790 218.375 ;
      RECT 37.210 218.675 113.790 221.705 ;
      RECT 37.210 222.005 113.790 225.035 ;
      RECT 37.210 225.335 113.790 228.365 ;
      RECT 37.210 229.165 113.790 229.565 ;
      RECT 75.000 230.065 75.700 230.475 ;
      RECT 81.920 127.730 82.620 128.140 ;
      RECT 81.920 174.430 82.620 174.840 ;
      RECT 68.075 174.430 68.775 174.840 ;
      RECT 68.075 127.730 68.775 128.140 ;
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
      RECT 69.300 49.910 69.700 63.660 ;
      RECT 70.300 49.910 70.700 63.660 ;
      RECT 71.300 49.910 71.700 63.660 ;
      RECT 72.300 49.910 72.700 63.660 ;
      RECT 73.300 49.910 73.700 63.660 ;
      RECT 74.300 49.910 74.700 63.660 ;
      RECT 75.300 49.910 75.700 63.660 ;
      RECT 76.300 49.910 76.700 63.660 ;
      RECT 77.300 49.910 77.700 63.660 ;
      RECT 78.300 49.910 78.700 63.660 ;
      RECT 79.300 49.910 79.700 63.660 ;
      RECT 80.300 49.910 80.700 63.660 ;
      RECT 81.300 49.910 81.700 63.660 ;
      RECT 16.400 54.210 16.800 68.160 ;
      RECT 134.200 54.210 134.600 68.160 ;
      RECT 72.300 65.660 72.700 77.490 ;
      RECT 73.300 65.660 73.700 77.490 ;
      RECT 74.300 65.660 74.700 77.490 ;
      RECT 75.300 65.660 75.700 77.490 ;
      RECT 76.300 65.660 76.700 77.490 ;
      RECT 77.300 65.660 77.700 77.490 ;
      RECT 78.300 65.660 78.700 77.490 ;
      RECT 15.400 27.640 15.800 80.790 ;
      RECT 135.200 27.640 135.600 80.790 ;
      RECT 14.400 53.010 14.800 81.990 ;
      RECT 136.200 53.010 136.600 81.990 ;
      RECT 71.450 79.490 71.850 106.460 ;
      RECT 73.375 79.490 73.775 106.460 ;
      RECT 75.300 79.490 75.700 106.460 ;
      RECT 77.220 79.490 77.620 106.460 ;
      RECT 79.145 79.490 79.545 106.460 ;
      RECT 69.865 108.460 70.265 125.330 ;
      RECT 71.675 108.460 72.075 125.330 ;
      RECT 73.485 108.460 73.885 125.330 ;
      RECT 75.295 108.460 75.695 125.330 ;
      RECT 77.110 108.460 77.510 125.330 ;
      RECT 78.920 108.460 79.320 125.330 ;
      RECT 80.730 108.460 81.130 125.330 ;
      RECT 9.400 110.360 9.800 128.630 ;
      RECT 141.200 110.360 141.600 128.630 ;
      RECT 10.400 82.590 10.800 133.430 ;
      RECT 140.200 82.590 140.600 133.430 ;
      RECT 47.610 127.330 48.010 175.240 ;
      RECT 54.530 127.330 54.930 175.240 ;
      RECT 61.455 127.330 61.855 175.240 ;
      RECT 68.375 127.330 68.775 175.240 ;
      RECT 75.300 127.330 75.700 175.240 ;
      RECT 82.220 127.330 82.620 175.240 ;
      RECT 89.140 127.330 89.540 175.240 ;
      RECT 96.065 127.330 96.465 175.240 ;
      RECT 102.985 127.330 103.385 175.240 ;
      RECT 7.400 2.300 7.800 178.540 ;
      RECT 143.200 2.300 143.600 178.540 ;
      RECT 5.400 7.100 5.800 179.740 ;
      RECT 145.200 7.100 145.600 179.740 ;
      RECT 6.400 3.500 6.800 182.140 ;
      RECT 144.200 3.500 144.600 182.140 ;
      RECT 4.400 4.700 4.800 183.340 ;
      RECT 146.200 4.700 146.600 183.340 ;
      RECT 39.960 177.240 40.360 230.875 ;
      RECT 45.850 177.240 46.250 230.875 ;
      RECT 51.740 177.240 52.140 230.875 ;
      RECT 57.630 177.240 58.030 230.875 ;
      RECT 63.520 177.240 63.920 230.875 ;
      RECT 69.410 177.240 69.810 230.875 ;
      RECT 75.300 177.240 75.700 230.875 ;
      RECT 81.190 177.240 81.590 230.875 ;
      RECT 87.080 177.240 87.480 230.875 ;
      RECT 92.970 177.240 93.370 230.875 ;
      RECT 98.860 177.240 99.260 230.875 ;
      RECT 104.750 177.240 105.150 230.875 ;
      RECT 110.640 177.240 111.040 230.875 ;
    LAYER met4 ;
      RECT 13.400 1.100 43.860 1.700 ;
      RECT 107.140 1.100 137.600 1.700 ;
      RECT 7.400 2.300 47.840 2.900 ;
      RECT 103.160 2.300 143.600 2.900 ;
      RECT 6.400 3.500 51.820 4.100 ;
      RECT 99.180 3.500 144.600 4.100 ;
      RECT 4.400 4.700 55.800 5.300 ;
      RECT 95.200 4.700 146.600 5.300 ;
      RECT 8.400 5.900 59.780 6.500 ;
      RECT 91.220 5.900 142.600 6.500 ;
      RECT 5.400 7.100 63.760 7.700 ;
      RECT 87.240 7.100 145.600 7.700 ;
      RECT 2.400 8.300 148.600 8.900 ;
      RECT 15.400 27.640 32.185 28.240 ;
      RECT 118.810 27.640 135.600 28.240 ;
      RECT 8.400 28.840 53.940 29.440 ;
      RECT 97.055 28.840 133.600 29.440 ;
      RECT 2.400 30.040 148.600 30.640 ;
      RECT 12.400 50.610 69.700 51.210 ;
      RECT 81.300 50.610 138.600 51.210 ;
      RECT 15.400 51.810 70.700 52.410 ;
      RECT 80.300 51.810 135.600 52.410 ;
      RECT 14.400 53.010 71.700 53.610 ;
      RECT 79.300 53.010 136.600 53.610 ;
      RECT 16.400 54.210 72.700 54.810 ;
      RECT 78.300 54.210 134.600 54.810 ;
      RECT 1.400 55.410 73.700 56.010 ;
      RECT 77.300 55.410 149.600 56.010 ;
      RECT 0.400 56.610 74.700 57.210 ;
      RECT 76.300 56.610 150.600 57.210 ;
      RECT 2.400 57.810 148.600 58.410 ;
      RECT 11.400 66.360 72.700 66.960 ;
      RECT 78.300 66.360 139.600 66.960 ;
      RECT 16.400 67.560 73.700 68.160 ;
      RECT 77.300 67.560 134.600 68.160 ;
      RECT 5.400 68.760 74.700 69.360 ;
      RECT 76.300 68.760 145.600 69.360 ;
      RECT 2.400 69.960 148.600 70.560 ;
      RECT 15.400 80.190 71.850 80.790 ;
      RECT 79.145 80.190 135.600 80.790 ;
      RECT 14.400 81.390 73.775 81.990 ;
      RECT 77.220 81.390 136.600 81.990 ;
      RECT 10.400 82.590 140.600 83.190 ;
      RECT 11.400 109.160 70.265 109.760 ;
      RECT 80.730 109.160 139.600 109.760 ;
      RECT 9.400 110.360 72.075 110.960 ;
      RECT 78.920 110.360 141.600 110.960 ;
      RECT 4.400 111.560 73.885 112.160 ;
      RECT 77.110 111.560 146.600 112.160 ;
      RECT 3.400 112.760 75.695 113.360 ;
      RECT 9.400 128.030 48.010 128.630 ;
      RECT 102.985 128.030 141.600 128.630 ;
      RECT 7.400 129.230 54.930 129.830 ;
      RECT 96.065 129.230 143.600 129.830 ;
      RECT 6.400 130.430 61.855 131.030 ;
      RECT 89.140 130.430 144.600 131.030 ;
      RECT 3.400 131.630 68.775 132.230 ;
      RECT 82.220 131.630 147.600 132.230 ;
      RECT 10.400 132.830 140.600 133.430 ;
      RECT 7.400 177.940 40.360 178.540 ;
      RECT 110.640 177.940 143.600 178.540 ;
      RECT 5.400 179.140 46.250 179.740 ;
      RECT 104.750 179.140 145.600 179.740 ;
      RECT 8.400 180.340 52.140 180.940 ;
      RECT 98.860 180.340 142.600 180.940 ;
      RECT 6.400 181.540 58.030 182.140 ;
      RECT 92.970 181.540 144.600 182.140 ;
      RECT 4.400 182.740 63.920 183.340 ;
      RECT 87.080 182.740 146.600 183.340 ;
      RECT 3.400 183.940 147.600 184.540 ;
  END
END ota

END LIBRARY
