# ota, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota
  CLASS BLOCK ;
  FOREIGN ota 0 0 ;
  ORIGIN 0 0 ;
  SIZE 151 BY 229.875 ;
  SYMMETRY X Y ;
  PIN chop
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.400 54.010 1.800 229.875 ;
        RECT 149.200 54.010 149.600 229.875 ;
    END
  END chop
  PIN chop_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.400 55.210 0.800 229.875 ;
        RECT 150.200 55.210 150.600 229.875 ;
    END
  END chop_b
  PIN cmfb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 133.200 28.840 133.600 229.875 ;
    END
  END cmfb
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.400 1.100 13.800 229.875 ;
        RECT 137.200 1.100 137.600 229.875 ;
    END
  END ibias
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 138.200 49.210 138.600 229.875 ;
    END
  END inn
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 12.400 49.210 12.800 229.875 ;
    END
  END inp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.400 64.960 11.800 229.875 ;
    END
  END outn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 139.200 64.960 139.600 229.875 ;
    END
  END outp
  PIN vbn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.400 5.900 8.800 229.875 ;
        RECT 142.200 5.900 142.600 229.875 ;
    END
  END vbn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 3.400 111.360 3.800 229.875 ;
        RECT 147.200 130.230 147.600 229.875 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 2.400 8.300 2.800 229.875 ;
        RECT 148.200 8.300 148.600 229.875 ;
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
      RECT 75.415 37.080 75.585 43.870 ;
      RECT 20.200 27.340 130.800 27.750 ;
      RECT 20.200 45.700 130.800 46.110 ;
      RECT 68.090 48.910 82.910 49.320 ;
      RECT 68.090 61.450 82.910 61.860 ;
      RECT 71.090 64.660 79.910 65.070 ;
      RECT 71.090 75.280 79.910 75.690 ;
      RECT 75.415 79.650 75.585 89.500 ;
      RECT 75.415 91.900 75.585 101.750 ;
      RECT 69.780 78.490 81.220 78.900 ;
      RECT 69.780 104.250 81.220 104.660 ;
      RECT 69.285 108.685 69.455 121.255 ;
      RECT 70.205 108.685 70.375 121.255 ;
      RECT 71.125 108.685 71.295 121.255 ;
      RECT 72.045 108.685 72.215 121.255 ;
      RECT 73.065 108.685 73.235 121.255 ;
      RECT 73.985 108.685 74.155 121.255 ;
      RECT 74.905 108.685 75.075 121.255 ;
      RECT 75.925 108.685 76.095 121.255 ;
      RECT 76.845 108.685 77.015 121.255 ;
      RECT 77.765 108.685 77.935 121.255 ;
      RECT 78.785 108.685 78.955 121.255 ;
      RECT 79.705 108.685 79.875 121.255 ;
      RECT 80.625 108.685 80.795 121.255 ;
      RECT 81.545 108.685 81.715 121.255 ;
      RECT 68.250 107.460 82.750 107.870 ;
      RECT 68.250 107.870 68.660 123.120 ;
      RECT 82.340 107.870 82.750 123.120 ;
      RECT 68.250 123.120 82.750 123.530 ;
      RECT 75.415 127.510 75.585 140.760 ;
      RECT 74.625 141.100 76.375 141.430 ;
      RECT 75.415 143.695 75.585 156.605 ;
      RECT 75.415 158.365 75.585 171.275 ;
      RECT 43.440 126.330 107.560 126.740 ;
      RECT 43.440 142.580 107.560 142.990 ;
      RECT 43.440 173.030 107.560 173.440 ;
      RECT 75.330 180.020 75.660 180.350 ;
      RECT 75.415 182.725 75.585 195.295 ;
      RECT 74.875 195.680 76.125 196.010 ;
      RECT 75.335 212.515 75.665 212.845 ;
      RECT 36.300 176.240 114.700 176.650 ;
      RECT 36.300 181.500 114.700 181.910 ;
      RECT 36.300 197.160 114.700 197.570 ;
      RECT 36.300 228.665 114.700 229.075 ;
      RECT 107.150 126.740 107.560 142.580 ;
      RECT 114.290 181.910 114.700 197.160 ;
      RECT 107.150 142.990 107.560 173.030 ;
      RECT 114.290 197.570 114.700 228.665 ;
      RECT 114.290 176.650 114.700 181.500 ;
      RECT 80.305 141.100 80.635 141.430 ;
      RECT 76.305 121.640 77.555 121.970 ;
      RECT 79.835 143.695 80.005 156.605 ;
      RECT 84.255 143.695 84.425 156.605 ;
      RECT 88.675 143.695 88.845 156.605 ;
      RECT 93.095 143.695 93.265 156.605 ;
      RECT 97.515 143.695 97.685 156.605 ;
      RECT 101.935 143.695 102.105 156.605 ;
      RECT 106.355 143.695 106.525 156.605 ;
      RECT 77.545 156.880 82.295 157.210 ;
      RECT 86.385 156.880 91.135 157.210 ;
      RECT 95.225 156.880 99.975 157.210 ;
      RECT 104.065 156.880 104.395 157.210 ;
      RECT 79.165 121.640 80.415 121.970 ;
      RECT 79.835 158.365 80.005 171.275 ;
      RECT 84.255 158.365 84.425 171.275 ;
      RECT 88.675 158.365 88.845 171.275 ;
      RECT 93.095 158.365 93.265 171.275 ;
      RECT 97.515 158.365 97.685 171.275 ;
      RECT 101.935 158.365 102.105 171.275 ;
      RECT 106.355 158.365 106.525 171.275 ;
      RECT 77.545 171.550 82.295 171.880 ;
      RECT 86.385 171.550 91.135 171.880 ;
      RECT 95.225 171.550 99.975 171.880 ;
      RECT 104.065 171.550 104.395 171.880 ;
      RECT 76.835 127.510 77.005 140.760 ;
      RECT 76.025 177.365 76.195 179.735 ;
      RECT 78.255 127.510 78.425 140.760 ;
      RECT 79.675 127.510 79.845 140.760 ;
      RECT 76.335 182.725 76.505 195.295 ;
      RECT 81.095 127.510 81.265 140.760 ;
      RECT 76.125 198.290 76.295 212.220 ;
      RECT 81.005 121.640 81.335 121.970 ;
      RECT 77.115 214.000 77.285 226.910 ;
      RECT 81.535 214.000 81.705 226.910 ;
      RECT 85.955 214.000 86.125 226.910 ;
      RECT 90.375 214.000 90.545 226.910 ;
      RECT 94.795 214.000 94.965 226.910 ;
      RECT 99.215 214.000 99.385 226.910 ;
      RECT 100.235 214.000 100.405 226.910 ;
      RECT 104.655 214.000 104.825 226.910 ;
      RECT 109.075 214.000 109.245 226.910 ;
      RECT 113.495 214.000 113.665 226.910 ;
      RECT 79.245 227.185 83.995 227.515 ;
      RECT 88.085 227.185 92.835 227.515 ;
      RECT 96.925 227.185 97.255 227.515 ;
      RECT 102.365 227.185 111.535 227.515 ;
      RECT 77.465 141.100 79.215 141.430 ;
      RECT 43.440 126.740 43.850 142.580 ;
      RECT 36.300 181.910 36.710 197.160 ;
      RECT 36.300 176.650 36.710 181.500 ;
      RECT 43.440 142.990 43.850 173.030 ;
      RECT 36.300 197.570 36.710 228.665 ;
      RECT 46.605 171.550 46.935 171.880 ;
      RECT 51.025 171.550 55.775 171.880 ;
      RECT 59.865 171.550 64.615 171.880 ;
      RECT 68.705 171.550 73.455 171.880 ;
      RECT 70.365 141.100 70.695 141.430 ;
      RECT 71.785 141.100 73.535 141.430 ;
      RECT 72.575 127.510 72.745 140.760 ;
      RECT 73.995 127.510 74.165 140.760 ;
      RECT 46.605 156.880 46.935 157.210 ;
      RECT 74.800 177.365 74.970 179.735 ;
      RECT 51.025 156.880 55.775 157.210 ;
      RECT 59.865 156.880 64.615 157.210 ;
      RECT 74.495 182.725 74.665 195.295 ;
      RECT 68.705 156.880 73.455 157.210 ;
      RECT 70.585 121.640 71.835 121.970 ;
      RECT 44.475 143.695 44.645 156.605 ;
      RECT 74.705 198.290 74.875 212.220 ;
      RECT 48.895 143.695 49.065 156.605 ;
      RECT 53.315 143.695 53.485 156.605 ;
      RECT 37.335 214.000 37.505 226.910 ;
      RECT 41.755 214.000 41.925 226.910 ;
      RECT 46.175 214.000 46.345 226.910 ;
      RECT 50.595 214.000 50.765 226.910 ;
      RECT 55.015 214.000 55.185 226.910 ;
      RECT 59.435 214.000 59.605 226.910 ;
      RECT 63.855 214.000 64.025 226.910 ;
      RECT 68.275 214.000 68.445 226.910 ;
      RECT 72.695 214.000 72.865 226.910 ;
      RECT 44.475 158.365 44.645 171.275 ;
      RECT 48.895 158.365 49.065 171.275 ;
      RECT 53.315 158.365 53.485 171.275 ;
      RECT 57.735 158.365 57.905 171.275 ;
      RECT 62.155 158.365 62.325 171.275 ;
      RECT 66.575 158.365 66.745 171.275 ;
      RECT 70.995 158.365 71.165 171.275 ;
      RECT 57.735 143.695 57.905 156.605 ;
      RECT 62.155 143.695 62.325 156.605 ;
      RECT 66.575 143.695 66.745 156.605 ;
      RECT 39.465 227.185 39.795 227.515 ;
      RECT 43.885 227.185 48.635 227.515 ;
      RECT 52.725 227.185 57.475 227.515 ;
      RECT 61.565 227.185 66.315 227.515 ;
      RECT 70.405 227.185 75.155 227.515 ;
      RECT 70.995 143.695 71.165 156.605 ;
      RECT 73.445 121.640 74.695 121.970 ;
      RECT 69.665 121.640 69.995 121.970 ;
      RECT 69.735 127.510 69.905 140.760 ;
      RECT 71.155 127.510 71.325 140.760 ;
      RECT 68.090 49.320 68.500 61.450 ;
      RECT 40.760 1.210 41.170 24.130 ;
      RECT 20.200 27.750 20.610 45.700 ;
      RECT 71.090 65.070 71.500 75.280 ;
      RECT 69.780 78.900 70.190 104.250 ;
      RECT 74.495 79.650 74.665 89.500 ;
      RECT 59.855 10.170 60.025 21.720 ;
      RECT 71.195 89.820 71.525 90.150 ;
      RECT 72.115 89.820 73.365 90.150 ;
      RECT 73.955 89.820 75.205 90.150 ;
      RECT 70.815 91.900 70.985 101.750 ;
      RECT 71.735 91.900 71.905 101.750 ;
      RECT 72.655 91.900 72.825 101.750 ;
      RECT 73.575 91.900 73.745 101.750 ;
      RECT 74.495 91.900 74.665 101.750 ;
      RECT 65.875 10.170 66.045 21.720 ;
      RECT 71.195 102.070 71.525 102.400 ;
      RECT 72.115 102.070 73.365 102.400 ;
      RECT 73.955 102.070 75.205 102.400 ;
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
      RECT 59.315 37.080 59.485 43.870 ;
      RECT 62.535 37.080 62.705 43.870 ;
      RECT 65.755 37.080 65.925 43.870 ;
      RECT 68.975 37.080 69.145 43.870 ;
      RECT 72.195 37.080 72.365 43.870 ;
      RECT 74.445 1.925 74.615 4.295 ;
      RECT 60.845 44.220 61.175 44.550 ;
      RECT 64.065 44.220 67.615 44.550 ;
      RECT 70.505 44.220 74.055 44.550 ;
      RECT 41.795 10.170 41.965 21.720 ;
      RECT 72.745 52.845 72.915 53.175 ;
      RECT 73.315 52.845 73.485 53.175 ;
      RECT 74.335 52.845 74.505 53.175 ;
      RECT 74.905 52.845 75.075 53.175 ;
      RECT 72.950 53.470 73.280 53.800 ;
      RECT 74.540 53.470 74.870 53.800 ;
      RECT 72.745 55.630 72.915 59.020 ;
      RECT 73.315 55.630 73.485 59.020 ;
      RECT 74.335 55.630 74.505 59.020 ;
      RECT 74.905 55.630 75.075 59.020 ;
      RECT 72.950 59.270 73.280 59.600 ;
      RECT 74.540 59.270 74.870 59.600 ;
      RECT 47.815 10.170 47.985 21.720 ;
      RECT 73.065 65.745 73.235 73.555 ;
      RECT 73.985 65.745 74.155 73.555 ;
      RECT 74.905 65.745 75.075 73.555 ;
      RECT 73.445 73.800 73.775 74.130 ;
      RECT 74.365 73.800 74.695 74.130 ;
      RECT 53.835 10.170 54.005 21.720 ;
      RECT 70.815 79.650 70.985 89.500 ;
      RECT 71.735 79.650 71.905 89.500 ;
      RECT 72.655 79.650 72.825 89.500 ;
      RECT 73.575 79.650 73.745 89.500 ;
      RECT 130.390 27.750 130.800 45.700 ;
      RECT 80.810 78.900 81.220 104.250 ;
      RECT 109.830 1.210 110.240 24.130 ;
      RECT 82.500 49.320 82.910 61.450 ;
      RECT 79.500 65.070 79.910 75.280 ;
      RECT 76.385 1.925 76.555 4.295 ;
      RECT 76.765 4.580 77.095 4.910 ;
      RECT 77.305 1.925 77.475 4.295 ;
      RECT 76.945 44.220 80.495 44.550 ;
      RECT 83.385 44.220 86.935 44.550 ;
      RECT 76.335 91.900 76.505 101.750 ;
      RECT 77.255 91.900 77.425 101.750 ;
      RECT 78.175 91.900 78.345 101.750 ;
      RECT 79.095 91.900 79.265 101.750 ;
      RECT 80.015 91.900 80.185 101.750 ;
      RECT 89.825 44.220 90.155 44.550 ;
      RECT 81.435 28.530 81.605 35.320 ;
      RECT 87.455 28.530 87.625 35.320 ;
      RECT 75.795 102.070 77.045 102.400 ;
      RECT 77.635 102.070 78.885 102.400 ;
      RECT 79.475 102.070 79.805 102.400 ;
      RECT 93.475 28.530 93.645 35.320 ;
      RECT 99.495 28.530 99.665 35.320 ;
      RECT 105.515 28.530 105.685 35.320 ;
      RECT 75.925 52.845 76.095 53.175 ;
      RECT 76.495 52.845 76.665 53.175 ;
      RECT 77.515 52.845 77.685 53.175 ;
      RECT 78.085 52.845 78.255 53.175 ;
      RECT 111.535 28.530 111.705 35.320 ;
      RECT 117.555 28.530 117.725 35.320 ;
      RECT 76.130 53.470 76.460 53.800 ;
      RECT 77.720 53.470 78.050 53.800 ;
      RECT 123.575 28.530 123.745 35.320 ;
      RECT 129.595 28.530 129.765 35.320 ;
      RECT 86.865 21.950 93.215 22.280 ;
      RECT 98.905 21.950 99.235 22.280 ;
      RECT 75.925 55.630 76.095 59.020 ;
      RECT 76.495 55.630 76.665 59.020 ;
      RECT 77.515 55.630 77.685 59.020 ;
      RECT 78.085 55.630 78.255 59.020 ;
      RECT 105.945 21.950 106.275 22.280 ;
      RECT 77.915 10.170 78.085 21.720 ;
      RECT 76.130 59.270 76.460 59.600 ;
      RECT 77.720 59.270 78.050 59.600 ;
      RECT 83.935 10.170 84.105 21.720 ;
      RECT 78.345 35.670 84.695 36.000 ;
      RECT 90.385 35.670 96.735 36.000 ;
      RECT 102.425 35.670 108.775 36.000 ;
      RECT 75.925 65.745 76.095 73.555 ;
      RECT 76.845 65.745 77.015 73.555 ;
      RECT 77.765 65.745 77.935 73.555 ;
      RECT 114.465 35.670 120.815 36.000 ;
      RECT 126.505 35.670 126.835 36.000 ;
      RECT 76.305 73.800 76.635 74.130 ;
      RECT 77.225 73.800 77.555 74.130 ;
      RECT 89.955 10.170 90.125 21.720 ;
      RECT 95.975 10.170 96.145 21.720 ;
      RECT 101.995 10.170 102.165 21.720 ;
      RECT 103.015 10.170 103.185 21.720 ;
      RECT 109.035 10.170 109.205 21.720 ;
      RECT 77.835 6.075 78.005 8.445 ;
      RECT 78.635 37.080 78.805 43.870 ;
      RECT 76.335 79.650 76.505 89.500 ;
      RECT 77.255 79.650 77.425 89.500 ;
      RECT 78.175 79.650 78.345 89.500 ;
      RECT 79.095 79.650 79.265 89.500 ;
      RECT 80.015 79.650 80.185 89.500 ;
      RECT 81.855 37.080 82.025 43.870 ;
      RECT 85.075 37.080 85.245 43.870 ;
      RECT 88.295 37.080 88.465 43.870 ;
      RECT 75.795 89.820 77.045 90.150 ;
      RECT 77.635 89.820 78.885 90.150 ;
      RECT 79.475 89.820 79.805 90.150 ;
      RECT 91.515 37.080 91.685 43.870 ;
    LAYER met1 ;
      RECT 75.305 1.885 75.595 4.335 ;
      RECT 75.350 8.780 75.640 9.670 ;
      RECT 74.845 22.000 81.155 22.230 ;
      RECT 40.760 0.800 110.240 1.210 ;
      RECT 40.760 24.130 110.240 24.540 ;
      RECT 75.355 28.540 75.645 35.310 ;
      RECT 75.355 37.090 75.645 43.860 ;
      RECT 20.200 27.340 130.800 27.750 ;
      RECT 20.200 45.700 130.800 46.110 ;
      RECT 68.090 48.910 82.910 49.320 ;
      RECT 68.090 61.450 82.910 61.860 ;
      RECT 71.090 64.660 79.910 65.070 ;
      RECT 71.090 75.280 79.910 75.690 ;
      RECT 75.355 79.750 75.645 89.400 ;
      RECT 75.355 92.000 75.645 101.650 ;
      RECT 69.780 78.490 81.220 78.900 ;
      RECT 69.780 104.250 81.220 104.660 ;
      RECT 70.145 108.705 70.435 121.235 ;
      RECT 71.065 108.705 71.355 121.235 ;
      RECT 71.985 108.705 72.275 121.235 ;
      RECT 73.005 108.705 73.295 121.235 ;
      RECT 73.925 108.705 74.215 121.235 ;
      RECT 74.845 108.705 75.135 121.235 ;
      RECT 75.865 108.705 76.155 121.235 ;
      RECT 76.785 108.705 77.075 121.235 ;
      RECT 77.705 108.705 77.995 121.235 ;
      RECT 78.725 108.705 79.015 121.235 ;
      RECT 79.645 108.705 79.935 121.235 ;
      RECT 80.565 108.705 80.855 121.235 ;
      RECT 69.225 108.705 69.515 121.690 ;
      RECT 81.485 108.705 81.775 121.690 ;
      RECT 68.250 107.460 82.750 107.870 ;
      RECT 68.250 107.870 68.660 123.120 ;
      RECT 82.340 107.870 82.750 123.120 ;
      RECT 68.250 123.120 82.750 123.530 ;
      RECT 75.355 127.510 75.645 140.760 ;
      RECT 74.645 141.150 76.355 141.380 ;
      RECT 75.355 141.380 75.645 142.040 ;
      RECT 75.355 143.705 75.645 156.595 ;
      RECT 75.355 158.375 75.645 171.265 ;
      RECT 43.440 126.330 107.560 126.740 ;
      RECT 43.440 142.580 107.560 142.990 ;
      RECT 43.440 173.030 107.560 173.440 ;
      RECT 75.350 180.070 75.640 180.960 ;
      RECT 75.355 182.745 75.645 195.275 ;
      RECT 74.895 195.730 76.105 195.960 ;
      RECT 75.355 195.960 75.645 196.620 ;
      RECT 75.355 212.565 75.645 213.455 ;
      RECT 36.300 176.240 114.700 176.650 ;
      RECT 36.300 181.500 114.700 181.910 ;
      RECT 36.300 197.160 114.700 197.570 ;
      RECT 36.300 228.665 114.700 229.075 ;
      RECT 114.290 176.650 114.700 181.500 ;
      RECT 81.025 121.690 81.775 121.920 ;
      RECT 114.290 181.910 114.700 197.160 ;
      RECT 107.150 142.990 107.560 173.030 ;
      RECT 114.290 197.570 114.700 228.665 ;
      RECT 107.150 126.740 107.560 142.580 ;
      RECT 79.775 143.705 80.065 156.595 ;
      RECT 84.195 143.705 84.485 156.595 ;
      RECT 88.615 143.705 88.905 156.595 ;
      RECT 93.035 143.705 93.325 156.595 ;
      RECT 97.455 143.705 97.745 156.595 ;
      RECT 101.875 143.705 102.165 156.595 ;
      RECT 106.295 143.705 106.585 156.930 ;
      RECT 104.085 156.930 106.585 157.160 ;
      RECT 77.565 156.930 82.275 157.160 ;
      RECT 79.775 157.160 80.065 157.820 ;
      RECT 86.405 156.930 91.115 157.160 ;
      RECT 88.615 157.160 88.905 157.820 ;
      RECT 95.245 156.930 99.955 157.160 ;
      RECT 97.455 157.160 97.745 157.820 ;
      RECT 76.775 127.510 77.065 140.760 ;
      RECT 79.775 158.375 80.065 171.265 ;
      RECT 84.195 158.375 84.485 171.265 ;
      RECT 88.615 158.375 88.905 171.265 ;
      RECT 93.035 158.375 93.325 171.265 ;
      RECT 97.455 158.375 97.745 171.265 ;
      RECT 101.875 158.375 102.165 171.265 ;
      RECT 106.295 158.375 106.585 171.600 ;
      RECT 104.085 171.600 106.585 171.830 ;
      RECT 77.565 171.600 82.275 171.830 ;
      RECT 79.775 171.830 80.065 172.490 ;
      RECT 86.405 171.600 91.115 171.830 ;
      RECT 88.615 171.830 88.905 172.490 ;
      RECT 95.245 171.600 99.955 171.830 ;
      RECT 97.455 171.830 97.745 172.490 ;
      RECT 78.195 127.510 78.485 140.760 ;
      RECT 75.965 177.325 76.255 179.775 ;
      RECT 79.615 127.510 79.905 140.760 ;
      RECT 81.035 127.510 81.325 141.150 ;
      RECT 80.325 141.150 81.325 141.380 ;
      RECT 76.275 182.745 76.565 195.275 ;
      RECT 76.325 121.690 77.535 121.920 ;
      RECT 76.785 121.920 77.075 122.580 ;
      RECT 76.065 198.270 76.355 212.240 ;
      RECT 77.485 141.150 79.195 141.380 ;
      RECT 78.195 141.380 78.485 142.040 ;
      RECT 77.055 214.010 77.345 226.900 ;
      RECT 81.475 214.010 81.765 226.900 ;
      RECT 85.895 214.010 86.185 226.900 ;
      RECT 90.315 214.010 90.605 226.900 ;
      RECT 94.735 214.010 95.025 226.900 ;
      RECT 100.175 214.010 100.465 226.900 ;
      RECT 104.595 214.010 104.885 226.900 ;
      RECT 109.015 214.010 109.305 226.900 ;
      RECT 113.435 214.010 113.725 226.900 ;
      RECT 99.155 214.010 99.445 227.235 ;
      RECT 96.945 227.235 99.445 227.465 ;
      RECT 79.265 227.235 83.975 227.465 ;
      RECT 81.475 227.465 81.765 228.125 ;
      RECT 88.105 227.235 92.815 227.465 ;
      RECT 90.315 227.465 90.605 228.125 ;
      RECT 102.385 227.235 111.515 227.465 ;
      RECT 104.595 227.465 104.885 228.125 ;
      RECT 79.185 121.690 80.395 121.920 ;
      RECT 79.645 121.920 79.935 122.580 ;
      RECT 69.225 121.690 69.975 121.920 ;
      RECT 36.300 181.910 36.710 197.160 ;
      RECT 43.440 126.740 43.850 142.580 ;
      RECT 36.300 176.650 36.710 181.500 ;
      RECT 36.300 197.570 36.710 228.665 ;
      RECT 43.440 142.990 43.850 173.030 ;
      RECT 59.885 171.600 64.595 171.830 ;
      RECT 62.095 171.830 62.385 172.490 ;
      RECT 68.725 171.600 73.435 171.830 ;
      RECT 70.935 171.830 71.225 172.490 ;
      RECT 70.605 121.690 71.815 121.920 ;
      RECT 71.065 121.920 71.355 122.580 ;
      RECT 44.415 143.705 44.705 156.930 ;
      RECT 44.415 156.930 46.915 157.160 ;
      RECT 48.835 143.705 49.125 156.595 ;
      RECT 51.045 156.930 55.755 157.160 ;
      RECT 53.255 157.160 53.545 157.820 ;
      RECT 74.740 177.325 75.030 179.775 ;
      RECT 59.885 156.930 64.595 157.160 ;
      RECT 62.095 157.160 62.385 157.820 ;
      RECT 68.725 156.930 73.435 157.160 ;
      RECT 70.935 157.160 71.225 157.820 ;
      RECT 74.435 182.745 74.725 195.275 ;
      RECT 53.255 143.705 53.545 156.595 ;
      RECT 57.675 143.705 57.965 156.595 ;
      RECT 62.095 143.705 62.385 156.595 ;
      RECT 74.645 198.270 74.935 212.240 ;
      RECT 48.835 158.375 49.125 171.265 ;
      RECT 53.255 158.375 53.545 171.265 ;
      RECT 41.695 214.010 41.985 226.900 ;
      RECT 46.115 214.010 46.405 226.900 ;
      RECT 50.535 214.010 50.825 226.900 ;
      RECT 54.955 214.010 55.245 226.900 ;
      RECT 59.375 214.010 59.665 226.900 ;
      RECT 63.795 214.010 64.085 226.900 ;
      RECT 68.215 214.010 68.505 226.900 ;
      RECT 72.635 214.010 72.925 226.900 ;
      RECT 57.675 158.375 57.965 171.265 ;
      RECT 62.095 158.375 62.385 171.265 ;
      RECT 66.515 158.375 66.805 171.265 ;
      RECT 70.935 158.375 71.225 171.265 ;
      RECT 66.515 143.705 66.805 156.595 ;
      RECT 70.935 143.705 71.225 156.595 ;
      RECT 71.095 127.510 71.385 140.760 ;
      RECT 72.515 127.510 72.805 140.760 ;
      RECT 69.675 127.510 69.965 141.150 ;
      RECT 69.675 141.150 70.675 141.380 ;
      RECT 37.275 214.010 37.565 227.235 ;
      RECT 37.275 227.235 39.775 227.465 ;
      RECT 73.935 127.510 74.225 140.760 ;
      RECT 43.905 227.235 48.615 227.465 ;
      RECT 46.115 227.465 46.405 228.125 ;
      RECT 52.745 227.235 57.455 227.465 ;
      RECT 54.955 227.465 55.245 228.125 ;
      RECT 61.585 227.235 66.295 227.465 ;
      RECT 63.795 227.465 64.085 228.125 ;
      RECT 70.425 227.235 75.135 227.465 ;
      RECT 72.635 227.465 72.925 228.125 ;
      RECT 71.805 141.150 73.515 141.380 ;
      RECT 72.515 141.380 72.805 142.040 ;
      RECT 44.415 158.375 44.705 171.600 ;
      RECT 44.415 171.600 46.915 171.830 ;
      RECT 73.465 121.690 74.675 121.920 ;
      RECT 73.925 121.920 74.215 122.580 ;
      RECT 51.045 171.600 55.755 171.830 ;
      RECT 53.255 171.830 53.545 172.490 ;
      RECT 20.200 27.750 20.610 45.700 ;
      RECT 71.090 65.070 71.500 75.280 ;
      RECT 69.780 78.900 70.190 104.250 ;
      RECT 68.090 49.320 68.500 61.450 ;
      RECT 40.760 1.210 41.170 24.130 ;
      RECT 65.815 10.220 66.105 21.670 ;
      RECT 70.755 79.750 71.045 89.870 ;
      RECT 70.755 89.870 71.505 90.100 ;
      RECT 72.135 89.870 73.345 90.100 ;
      RECT 72.595 90.100 72.885 90.760 ;
      RECT 73.975 89.870 75.185 90.100 ;
      RECT 74.435 90.100 74.725 91.460 ;
      RECT 71.675 92.000 71.965 101.650 ;
      RECT 72.595 92.000 72.885 101.650 ;
      RECT 73.515 92.000 73.805 101.650 ;
      RECT 74.435 92.000 74.725 101.650 ;
      RECT 71.835 10.220 72.125 21.670 ;
      RECT 70.755 92.000 71.045 102.120 ;
      RECT 70.755 102.120 71.505 102.350 ;
      RECT 72.135 102.120 73.345 102.350 ;
      RECT 72.595 102.350 72.885 103.010 ;
      RECT 73.975 102.120 75.185 102.350 ;
      RECT 74.435 102.350 74.725 103.710 ;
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
      RECT 57.295 35.950 57.585 36.610 ;
      RECT 66.325 35.720 72.635 35.950 ;
      RECT 69.335 35.950 69.625 36.610 ;
      RECT 62.475 37.090 62.765 43.860 ;
      RECT 65.695 37.090 65.985 43.860 ;
      RECT 68.915 37.090 69.205 43.860 ;
      RECT 72.135 37.090 72.425 43.860 ;
      RECT 74.385 1.885 74.675 4.335 ;
      RECT 59.255 37.090 59.545 44.270 ;
      RECT 59.255 44.270 61.155 44.500 ;
      RECT 64.085 44.270 67.595 44.500 ;
      RECT 65.695 44.500 65.985 45.160 ;
      RECT 70.525 44.270 74.035 44.500 ;
      RECT 72.135 44.500 72.425 45.160 ;
      RECT 47.755 10.220 48.045 21.670 ;
      RECT 72.685 51.220 72.975 53.155 ;
      RECT 73.255 51.920 73.545 53.155 ;
      RECT 74.275 50.520 74.565 53.155 ;
      RECT 74.845 51.920 75.135 53.155 ;
      RECT 72.970 53.520 73.260 54.410 ;
      RECT 74.560 53.520 74.850 55.110 ;
      RECT 72.685 55.740 72.975 58.910 ;
      RECT 73.255 55.740 73.545 58.910 ;
      RECT 74.275 55.740 74.565 58.910 ;
      RECT 74.845 55.740 75.135 58.910 ;
      RECT 72.970 59.320 73.260 60.210 ;
      RECT 74.560 59.320 74.850 60.910 ;
      RECT 53.775 10.220 54.065 21.670 ;
      RECT 73.925 65.725 74.215 73.575 ;
      RECT 74.845 65.725 75.135 73.575 ;
      RECT 73.005 65.725 73.295 73.850 ;
      RECT 73.005 73.850 73.755 74.080 ;
      RECT 74.385 73.850 74.675 74.740 ;
      RECT 59.795 10.220 60.085 21.670 ;
      RECT 71.675 79.750 71.965 89.400 ;
      RECT 72.595 79.750 72.885 89.400 ;
      RECT 73.515 79.750 73.805 89.400 ;
      RECT 74.435 79.750 74.725 89.400 ;
      RECT 77.855 22.230 78.145 22.890 ;
      RECT 130.390 27.750 130.800 45.700 ;
      RECT 79.500 65.070 79.910 75.280 ;
      RECT 80.810 78.900 81.220 104.250 ;
      RECT 82.500 49.320 82.910 61.450 ;
      RECT 109.830 1.210 110.240 24.130 ;
      RECT 91.455 37.090 91.745 44.270 ;
      RECT 89.845 44.270 91.745 44.500 ;
      RECT 77.775 6.035 78.065 8.485 ;
      RECT 76.325 1.885 76.615 4.335 ;
      RECT 76.965 44.270 80.475 44.500 ;
      RECT 78.575 44.500 78.865 45.160 ;
      RECT 76.275 92.000 76.565 101.650 ;
      RECT 77.195 92.000 77.485 101.650 ;
      RECT 78.115 92.000 78.405 101.650 ;
      RECT 79.035 92.000 79.325 101.650 ;
      RECT 83.405 44.270 86.915 44.500 ;
      RECT 85.015 44.500 85.305 45.160 ;
      RECT 79.955 92.000 80.245 102.120 ;
      RECT 79.495 102.120 80.245 102.350 ;
      RECT 81.375 28.540 81.665 35.310 ;
      RECT 77.655 102.120 78.865 102.350 ;
      RECT 78.115 102.350 78.405 103.010 ;
      RECT 87.395 28.540 87.685 35.310 ;
      RECT 75.815 102.120 77.025 102.350 ;
      RECT 76.275 102.350 76.565 103.710 ;
      RECT 93.415 28.540 93.705 35.310 ;
      RECT 99.435 28.540 99.725 35.310 ;
      RECT 105.455 28.540 105.745 35.310 ;
      RECT 75.865 49.820 76.155 53.155 ;
      RECT 76.435 51.220 76.725 53.155 ;
      RECT 77.455 49.820 77.745 53.155 ;
      RECT 78.025 50.520 78.315 53.155 ;
      RECT 111.475 28.540 111.765 35.310 ;
      RECT 77.740 53.520 78.030 54.410 ;
      RECT 117.495 28.540 117.785 35.310 ;
      RECT 76.150 53.520 76.440 55.110 ;
      RECT 123.515 28.540 123.805 35.310 ;
      RECT 76.785 4.630 77.075 5.520 ;
      RECT 129.535 28.540 129.825 35.720 ;
      RECT 126.525 35.720 129.825 35.950 ;
      RECT 86.885 22.000 93.195 22.230 ;
      RECT 89.895 22.230 90.185 22.890 ;
      RECT 75.865 55.740 76.155 58.910 ;
      RECT 76.435 55.740 76.725 58.910 ;
      RECT 77.455 55.740 77.745 58.910 ;
      RECT 78.025 55.740 78.315 58.910 ;
      RECT 105.965 22.000 106.255 23.590 ;
      RECT 77.740 59.320 78.030 60.210 ;
      RECT 77.855 10.220 78.145 21.670 ;
      RECT 76.150 59.320 76.440 60.910 ;
      RECT 83.875 10.220 84.165 21.670 ;
      RECT 78.365 35.720 84.675 35.950 ;
      RECT 81.375 35.950 81.665 36.610 ;
      RECT 90.405 35.720 96.715 35.950 ;
      RECT 93.415 35.950 93.705 36.610 ;
      RECT 75.865 65.725 76.155 73.575 ;
      RECT 76.785 65.725 77.075 73.575 ;
      RECT 102.445 35.720 108.755 35.950 ;
      RECT 105.455 35.950 105.745 36.610 ;
      RECT 77.705 65.725 77.995 73.850 ;
      RECT 77.245 73.850 77.995 74.080 ;
      RECT 114.485 35.720 120.795 35.950 ;
      RECT 117.495 35.950 117.785 36.610 ;
      RECT 76.325 73.850 76.615 74.740 ;
      RECT 89.895 10.220 90.185 21.670 ;
      RECT 95.915 10.220 96.205 21.670 ;
      RECT 102.955 10.220 103.245 21.670 ;
      RECT 108.975 10.220 109.265 21.670 ;
      RECT 77.245 1.885 77.535 4.335 ;
      RECT 78.575 37.090 78.865 43.860 ;
      RECT 76.275 79.750 76.565 89.400 ;
      RECT 77.195 79.750 77.485 89.400 ;
      RECT 78.115 79.750 78.405 89.400 ;
      RECT 79.035 79.750 79.325 89.400 ;
      RECT 81.795 37.090 82.085 43.860 ;
      RECT 79.955 79.750 80.245 89.870 ;
      RECT 79.495 89.870 80.245 90.100 ;
      RECT 85.015 37.090 85.305 43.860 ;
      RECT 77.655 89.870 78.865 90.100 ;
      RECT 78.115 90.100 78.405 90.760 ;
      RECT 88.235 37.090 88.525 43.860 ;
      RECT 75.815 89.870 77.025 90.100 ;
      RECT 76.275 90.100 76.565 91.460 ;
      RECT 101.935 10.220 102.225 22.000 ;
      RECT 98.925 22.000 102.225 22.230 ;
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
      RECT 21.110 36.950 129.890 39.100 ;
      RECT 21.110 39.400 129.890 41.550 ;
      RECT 21.110 41.850 129.890 44.000 ;
      RECT 21.110 44.800 129.890 45.200 ;
      RECT 75.000 45.700 75.700 46.110 ;
      RECT 75.000 48.910 75.700 49.320 ;
      RECT 69.000 49.820 82.000 50.220 ;
      RECT 69.000 50.520 82.000 50.920 ;
      RECT 69.000 51.220 82.000 51.620 ;
      RECT 69.000 51.920 82.000 52.320 ;
      RECT 69.000 54.050 82.000 54.450 ;
      RECT 69.000 54.750 82.000 55.150 ;
      RECT 69.000 55.600 82.000 56.235 ;
      RECT 69.000 56.535 82.000 57.170 ;
      RECT 69.000 57.470 82.000 58.105 ;
      RECT 69.000 58.405 82.000 59.040 ;
      RECT 69.000 59.850 82.000 60.250 ;
      RECT 69.000 60.550 82.000 60.950 ;
      RECT 75.000 61.450 75.700 61.860 ;
      RECT 75.000 64.660 75.700 65.070 ;
      RECT 72.000 65.720 79.000 67.460 ;
      RECT 72.000 67.760 79.000 69.500 ;
      RECT 72.000 69.800 79.000 71.540 ;
      RECT 72.000 71.840 79.000 73.580 ;
      RECT 72.000 74.380 79.000 74.780 ;
      RECT 75.000 75.280 75.700 75.690 ;
      RECT 75.000 78.490 75.700 78.900 ;
      RECT 70.690 79.550 80.310 82.700 ;
      RECT 70.690 83.000 80.310 86.150 ;
      RECT 70.690 86.450 80.310 89.600 ;
      RECT 70.690 90.400 80.310 90.800 ;
      RECT 70.690 91.100 80.310 91.500 ;
      RECT 70.690 91.800 80.310 94.950 ;
      RECT 70.690 95.250 80.310 98.400 ;
      RECT 70.690 98.700 80.310 101.850 ;
      RECT 70.690 102.650 80.310 103.050 ;
      RECT 70.690 103.350 80.310 103.750 ;
      RECT 75.000 104.250 75.700 104.660 ;
      RECT 74.995 107.460 75.695 107.870 ;
      RECT 69.160 108.520 81.840 111.520 ;
      RECT 69.160 111.820 81.840 114.820 ;
      RECT 69.160 115.120 81.840 118.120 ;
      RECT 69.160 118.420 81.840 121.420 ;
      RECT 69.160 122.220 81.840 122.620 ;
      RECT 74.995 123.120 75.695 123.530 ;
      RECT 68.075 126.330 68.775 126.740 ;
      RECT 81.920 126.330 82.620 126.740 ;
      RECT 44.350 127.390 106.650 133.985 ;
      RECT 44.350 134.285 106.650 140.880 ;
      RECT 44.350 141.680 106.650 142.080 ;
      RECT 44.350 143.640 106.650 147.780 ;
      RECT 44.350 148.080 106.650 152.220 ;
      RECT 44.350 152.520 106.650 156.660 ;
      RECT 44.350 157.460 106.650 157.860 ;
      RECT 44.350 158.310 106.650 162.450 ;
      RECT 44.350 162.750 106.650 166.890 ;
      RECT 44.350 167.190 106.650 171.330 ;
      RECT 44.350 172.130 106.650 172.530 ;
      RECT 68.075 173.030 68.775 173.440 ;
      RECT 81.920 173.030 82.620 173.440 ;
      RECT 75.000 176.240 75.700 176.650 ;
      RECT 37.210 177.300 113.790 178.400 ;
      RECT 37.210 178.700 113.790 179.800 ;
      RECT 37.210 180.600 113.790 181.000 ;
      RECT 37.210 182.560 113.790 188.860 ;
      RECT 37.210 189.160 113.790 195.460 ;
      RECT 37.210 196.260 113.790 196.660 ;
      RECT 37.210 198.220 113.790 205.105 ;
      RECT 37.210 205.405 113.790 212.290 ;
      RECT 37.210 213.095 113.790 213.495 ;
      RECT 37.210 213.945 113.790 216.975 ;
      RECT 37.210 217.275 113.790 220.305 ;
      RECT 37.210 220.605 113.790 223.635 ;
      RECT 37.210 223.935 113.790 226.965 ;
      RECT 37.210 227.765 113.790 228.165 ;
      RECT 75.000 228.665 75.700 229.075 ;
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
      RECT 62.250 26.940 62.650 46.510 ;
      RECT 68.775 26.940 69.175 46.510 ;
      RECT 75.300 26.940 75.700 46.510 ;
      RECT 81.820 26.940 82.220 46.510 ;
      RECT 88.345 26.940 88.745 46.510 ;
      RECT 69.300 48.510 69.700 62.260 ;
      RECT 70.300 48.510 70.700 62.260 ;
      RECT 71.300 48.510 71.700 62.260 ;
      RECT 72.300 48.510 72.700 62.260 ;
      RECT 73.300 48.510 73.700 62.260 ;
      RECT 74.300 48.510 74.700 62.260 ;
      RECT 75.300 48.510 75.700 62.260 ;
      RECT 76.300 48.510 76.700 62.260 ;
      RECT 77.300 48.510 77.700 62.260 ;
      RECT 78.300 48.510 78.700 62.260 ;
      RECT 79.300 48.510 79.700 62.260 ;
      RECT 80.300 48.510 80.700 62.260 ;
      RECT 81.300 48.510 81.700 62.260 ;
      RECT 16.400 52.810 16.800 66.760 ;
      RECT 134.200 52.810 134.600 66.760 ;
      RECT 72.300 64.260 72.700 76.090 ;
      RECT 73.300 64.260 73.700 76.090 ;
      RECT 74.300 64.260 74.700 76.090 ;
      RECT 75.300 64.260 75.700 76.090 ;
      RECT 76.300 64.260 76.700 76.090 ;
      RECT 77.300 64.260 77.700 76.090 ;
      RECT 78.300 64.260 78.700 76.090 ;
      RECT 15.400 27.640 15.800 79.390 ;
      RECT 135.200 27.640 135.600 79.390 ;
      RECT 14.400 51.610 14.800 80.590 ;
      RECT 136.200 51.610 136.600 80.590 ;
      RECT 71.450 78.090 71.850 105.060 ;
      RECT 73.375 78.090 73.775 105.060 ;
      RECT 75.300 78.090 75.700 105.060 ;
      RECT 77.220 78.090 77.620 105.060 ;
      RECT 79.145 78.090 79.545 105.060 ;
      RECT 69.865 107.060 70.265 123.930 ;
      RECT 71.675 107.060 72.075 123.930 ;
      RECT 73.485 107.060 73.885 123.930 ;
      RECT 75.295 107.060 75.695 123.930 ;
      RECT 77.110 107.060 77.510 123.930 ;
      RECT 78.920 107.060 79.320 123.930 ;
      RECT 80.730 107.060 81.130 123.930 ;
      RECT 9.400 108.960 9.800 127.230 ;
      RECT 141.200 108.960 141.600 127.230 ;
      RECT 10.400 81.190 10.800 132.030 ;
      RECT 140.200 81.190 140.600 132.030 ;
      RECT 47.610 125.930 48.010 173.840 ;
      RECT 54.530 125.930 54.930 173.840 ;
      RECT 61.455 125.930 61.855 173.840 ;
      RECT 68.375 125.930 68.775 173.840 ;
      RECT 75.300 125.930 75.700 173.840 ;
      RECT 82.220 125.930 82.620 173.840 ;
      RECT 89.140 125.930 89.540 173.840 ;
      RECT 96.065 125.930 96.465 173.840 ;
      RECT 102.985 125.930 103.385 173.840 ;
      RECT 7.400 2.300 7.800 177.140 ;
      RECT 143.200 2.300 143.600 177.140 ;
      RECT 5.400 7.100 5.800 178.340 ;
      RECT 145.200 7.100 145.600 178.340 ;
      RECT 6.400 3.500 6.800 180.740 ;
      RECT 144.200 3.500 144.600 180.740 ;
      RECT 4.400 4.700 4.800 181.940 ;
      RECT 146.200 4.700 146.600 181.940 ;
      RECT 39.960 175.840 40.360 229.475 ;
      RECT 45.850 175.840 46.250 229.475 ;
      RECT 51.740 175.840 52.140 229.475 ;
      RECT 57.630 175.840 58.030 229.475 ;
      RECT 63.520 175.840 63.920 229.475 ;
      RECT 69.410 175.840 69.810 229.475 ;
      RECT 75.300 175.840 75.700 229.475 ;
      RECT 81.190 175.840 81.590 229.475 ;
      RECT 87.080 175.840 87.480 229.475 ;
      RECT 92.970 175.840 93.370 229.475 ;
      RECT 98.860 175.840 99.260 229.475 ;
      RECT 104.750 175.840 105.150 229.475 ;
      RECT 110.640 175.840 111.040 229.475 ;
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
      RECT 15.400 27.640 62.650 28.240 ;
      RECT 88.345 27.640 135.600 28.240 ;
      RECT 8.400 28.840 69.175 29.440 ;
      RECT 81.820 28.840 133.600 29.440 ;
      RECT 2.400 30.040 148.600 30.640 ;
      RECT 12.400 49.210 69.700 49.810 ;
      RECT 81.300 49.210 138.600 49.810 ;
      RECT 15.400 50.410 70.700 51.010 ;
      RECT 80.300 50.410 135.600 51.010 ;
      RECT 14.400 51.610 71.700 52.210 ;
      RECT 79.300 51.610 136.600 52.210 ;
      RECT 16.400 52.810 72.700 53.410 ;
      RECT 78.300 52.810 134.600 53.410 ;
      RECT 1.400 54.010 73.700 54.610 ;
      RECT 77.300 54.010 149.600 54.610 ;
      RECT 0.400 55.210 74.700 55.810 ;
      RECT 76.300 55.210 150.600 55.810 ;
      RECT 2.400 56.410 148.600 57.010 ;
      RECT 11.400 64.960 72.700 65.560 ;
      RECT 78.300 64.960 139.600 65.560 ;
      RECT 16.400 66.160 73.700 66.760 ;
      RECT 77.300 66.160 134.600 66.760 ;
      RECT 5.400 67.360 74.700 67.960 ;
      RECT 76.300 67.360 145.600 67.960 ;
      RECT 2.400 68.560 148.600 69.160 ;
      RECT 15.400 78.790 71.850 79.390 ;
      RECT 79.145 78.790 135.600 79.390 ;
      RECT 14.400 79.990 73.775 80.590 ;
      RECT 77.220 79.990 136.600 80.590 ;
      RECT 10.400 81.190 140.600 81.790 ;
      RECT 11.400 107.760 70.265 108.360 ;
      RECT 80.730 107.760 139.600 108.360 ;
      RECT 9.400 108.960 72.075 109.560 ;
      RECT 78.920 108.960 141.600 109.560 ;
      RECT 4.400 110.160 73.885 110.760 ;
      RECT 77.110 110.160 146.600 110.760 ;
      RECT 3.400 111.360 75.695 111.960 ;
      RECT 9.400 126.630 48.010 127.230 ;
      RECT 102.985 126.630 141.600 127.230 ;
      RECT 7.400 127.830 54.930 128.430 ;
      RECT 96.065 127.830 143.600 128.430 ;
      RECT 6.400 129.030 61.855 129.630 ;
      RECT 89.140 129.030 144.600 129.630 ;
      RECT 3.400 130.230 68.775 130.830 ;
      RECT 82.220 130.230 147.600 130.830 ;
      RECT 10.400 131.430 140.600 132.030 ;
      RECT 7.400 176.540 40.360 177.140 ;
      RECT 110.640 176.540 143.600 177.140 ;
      RECT 5.400 177.740 46.250 178.340 ;
      RECT 104.750 177.740 145.600 178.340 ;
      RECT 8.400 178.940 52.140 179.540 ;
      RECT 98.860 178.940 142.600 179.540 ;
      RECT 6.400 180.140 58.030 180.740 ;
      RECT 92.970 180.140 144.600 180.740 ;
      RECT 4.400 181.340 63.920 181.940 ;
      RECT 87.080 181.340 146.600 181.940 ;
      RECT 3.400 182.540 147.600 183.140 ;
  END
END ota

END LIBRARY
