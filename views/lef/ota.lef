# ota, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota
  CLASS BLOCK ;
  FOREIGN ota 0 0 ;
  ORIGIN 0 0 ;
  SIZE 151 BY 231.105 ;
  SYMMETRY X Y ;
  PIN chop
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.400 55.240 1.800 231.105 ;
        RECT 149.200 55.240 149.600 231.105 ;
    END
  END chop
  PIN chop_b
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.400 56.440 0.800 231.105 ;
        RECT 150.200 56.440 150.600 231.105 ;
    END
  END chop_b
  PIN cmfb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 133.200 28.840 133.600 231.105 ;
    END
  END cmfb
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.400 1.100 13.800 231.105 ;
        RECT 137.200 1.100 137.600 231.105 ;
    END
  END ibias
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 138.200 50.440 138.600 231.105 ;
    END
  END inn
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 12.400 50.440 12.800 231.105 ;
    END
  END inp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.400 66.190 11.800 231.105 ;
    END
  END outn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 139.200 66.190 139.600 231.105 ;
    END
  END outp
  PIN vbn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.400 5.900 8.800 231.105 ;
        RECT 142.200 5.900 142.600 231.105 ;
    END
  END vbn
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 3.400 112.590 3.800 231.105 ;
        RECT 147.200 131.460 147.600 231.105 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 2.400 8.300 2.800 231.105 ;
        RECT 148.200 8.300 148.600 231.105 ;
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
      RECT 75.415 37.015 75.585 45.165 ;
      RECT 20.200 27.340 130.800 27.750 ;
      RECT 20.200 46.930 130.800 47.340 ;
      RECT 68.090 50.140 82.910 50.550 ;
      RECT 68.090 62.680 82.910 63.090 ;
      RECT 71.090 65.890 79.910 66.300 ;
      RECT 71.090 76.510 79.910 76.920 ;
      RECT 75.415 80.880 75.585 90.730 ;
      RECT 75.415 93.130 75.585 102.980 ;
      RECT 69.780 79.720 81.220 80.130 ;
      RECT 69.780 105.480 81.220 105.890 ;
      RECT 69.285 109.915 69.455 122.485 ;
      RECT 70.205 109.915 70.375 122.485 ;
      RECT 71.125 109.915 71.295 122.485 ;
      RECT 72.045 109.915 72.215 122.485 ;
      RECT 73.065 109.915 73.235 122.485 ;
      RECT 73.985 109.915 74.155 122.485 ;
      RECT 74.905 109.915 75.075 122.485 ;
      RECT 75.925 109.915 76.095 122.485 ;
      RECT 76.845 109.915 77.015 122.485 ;
      RECT 77.765 109.915 77.935 122.485 ;
      RECT 78.785 109.915 78.955 122.485 ;
      RECT 79.705 109.915 79.875 122.485 ;
      RECT 80.625 109.915 80.795 122.485 ;
      RECT 81.545 109.915 81.715 122.485 ;
      RECT 68.250 108.690 82.750 109.100 ;
      RECT 68.250 109.100 68.660 124.350 ;
      RECT 82.340 109.100 82.750 124.350 ;
      RECT 68.250 124.350 82.750 124.760 ;
      RECT 75.415 128.740 75.585 141.990 ;
      RECT 74.625 142.330 76.375 142.660 ;
      RECT 75.415 144.925 75.585 157.835 ;
      RECT 75.415 159.595 75.585 172.505 ;
      RECT 43.440 127.560 107.560 127.970 ;
      RECT 43.440 143.810 107.560 144.220 ;
      RECT 43.440 174.260 107.560 174.670 ;
      RECT 75.330 181.250 75.660 181.580 ;
      RECT 75.415 183.955 75.585 196.525 ;
      RECT 74.875 196.910 76.125 197.240 ;
      RECT 75.335 213.745 75.665 214.075 ;
      RECT 36.300 177.470 114.700 177.880 ;
      RECT 36.300 182.730 114.700 183.140 ;
      RECT 36.300 198.390 114.700 198.800 ;
      RECT 36.300 229.895 114.700 230.305 ;
      RECT 107.150 127.970 107.560 143.810 ;
      RECT 114.290 183.140 114.700 198.390 ;
      RECT 107.150 144.220 107.560 174.260 ;
      RECT 114.290 198.800 114.700 229.895 ;
      RECT 114.290 177.880 114.700 182.730 ;
      RECT 80.305 142.330 80.635 142.660 ;
      RECT 76.305 122.870 77.555 123.200 ;
      RECT 79.835 144.925 80.005 157.835 ;
      RECT 84.255 144.925 84.425 157.835 ;
      RECT 88.675 144.925 88.845 157.835 ;
      RECT 93.095 144.925 93.265 157.835 ;
      RECT 97.515 144.925 97.685 157.835 ;
      RECT 101.935 144.925 102.105 157.835 ;
      RECT 106.355 144.925 106.525 157.835 ;
      RECT 77.545 158.110 82.295 158.440 ;
      RECT 86.385 158.110 91.135 158.440 ;
      RECT 95.225 158.110 99.975 158.440 ;
      RECT 104.065 158.110 104.395 158.440 ;
      RECT 79.165 122.870 80.415 123.200 ;
      RECT 79.835 159.595 80.005 172.505 ;
      RECT 84.255 159.595 84.425 172.505 ;
      RECT 88.675 159.595 88.845 172.505 ;
      RECT 93.095 159.595 93.265 172.505 ;
      RECT 97.515 159.595 97.685 172.505 ;
      RECT 101.935 159.595 102.105 172.505 ;
      RECT 106.355 159.595 106.525 172.505 ;
      RECT 77.545 172.780 82.295 173.110 ;
      RECT 86.385 172.780 91.135 173.110 ;
      RECT 95.225 172.780 99.975 173.110 ;
      RECT 104.065 172.780 104.395 173.110 ;
      RECT 76.835 128.740 77.005 141.990 ;
      RECT 76.025 178.595 76.195 180.965 ;
      RECT 78.255 128.740 78.425 141.990 ;
      RECT 79.675 128.740 79.845 141.990 ;
      RECT 76.335 183.955 76.505 196.525 ;
      RECT 81.095 128.740 81.265 141.990 ;
      RECT 76.125 199.520 76.295 213.450 ;
      RECT 81.005 122.870 81.335 123.200 ;
      RECT 77.115 215.230 77.285 228.140 ;
      RECT 81.535 215.230 81.705 228.140 ;
      RECT 85.955 215.230 86.125 228.140 ;
      RECT 90.375 215.230 90.545 228.140 ;
      RECT 94.795 215.230 94.965 228.140 ;
      RECT 99.215 215.230 99.385 228.140 ;
      RECT 100.235 215.230 100.405 228.140 ;
      RECT 104.655 215.230 104.825 228.140 ;
      RECT 109.075 215.230 109.245 228.140 ;
      RECT 113.495 215.230 113.665 228.140 ;
      RECT 79.245 228.415 83.995 228.745 ;
      RECT 88.085 228.415 92.835 228.745 ;
      RECT 96.925 228.415 97.255 228.745 ;
      RECT 102.365 228.415 111.535 228.745 ;
      RECT 77.465 142.330 79.215 142.660 ;
      RECT 43.440 127.970 43.850 143.810 ;
      RECT 36.300 183.140 36.710 198.390 ;
      RECT 36.300 177.880 36.710 182.730 ;
      RECT 43.440 144.220 43.850 174.260 ;
      RECT 36.300 198.800 36.710 229.895 ;
      RECT 46.605 172.780 46.935 173.110 ;
      RECT 51.025 172.780 55.775 173.110 ;
      RECT 59.865 172.780 64.615 173.110 ;
      RECT 68.705 172.780 73.455 173.110 ;
      RECT 70.365 142.330 70.695 142.660 ;
      RECT 71.785 142.330 73.535 142.660 ;
      RECT 72.575 128.740 72.745 141.990 ;
      RECT 73.995 128.740 74.165 141.990 ;
      RECT 46.605 158.110 46.935 158.440 ;
      RECT 74.800 178.595 74.970 180.965 ;
      RECT 51.025 158.110 55.775 158.440 ;
      RECT 59.865 158.110 64.615 158.440 ;
      RECT 74.495 183.955 74.665 196.525 ;
      RECT 68.705 158.110 73.455 158.440 ;
      RECT 70.585 122.870 71.835 123.200 ;
      RECT 44.475 144.925 44.645 157.835 ;
      RECT 74.705 199.520 74.875 213.450 ;
      RECT 48.895 144.925 49.065 157.835 ;
      RECT 53.315 144.925 53.485 157.835 ;
      RECT 37.335 215.230 37.505 228.140 ;
      RECT 41.755 215.230 41.925 228.140 ;
      RECT 46.175 215.230 46.345 228.140 ;
      RECT 50.595 215.230 50.765 228.140 ;
      RECT 55.015 215.230 55.185 228.140 ;
      RECT 59.435 215.230 59.605 228.140 ;
      RECT 63.855 215.230 64.025 228.140 ;
      RECT 68.275 215.230 68.445 228.140 ;
      RECT 72.695 215.230 72.865 228.140 ;
      RECT 44.475 159.595 44.645 172.505 ;
      RECT 48.895 159.595 49.065 172.505 ;
      RECT 53.315 159.595 53.485 172.505 ;
      RECT 57.735 159.595 57.905 172.505 ;
      RECT 62.155 159.595 62.325 172.505 ;
      RECT 66.575 159.595 66.745 172.505 ;
      RECT 70.995 159.595 71.165 172.505 ;
      RECT 57.735 144.925 57.905 157.835 ;
      RECT 62.155 144.925 62.325 157.835 ;
      RECT 66.575 144.925 66.745 157.835 ;
      RECT 39.465 228.415 39.795 228.745 ;
      RECT 43.885 228.415 48.635 228.745 ;
      RECT 52.725 228.415 57.475 228.745 ;
      RECT 61.565 228.415 66.315 228.745 ;
      RECT 70.405 228.415 75.155 228.745 ;
      RECT 70.995 144.925 71.165 157.835 ;
      RECT 73.445 122.870 74.695 123.200 ;
      RECT 69.665 122.870 69.995 123.200 ;
      RECT 69.735 128.740 69.905 141.990 ;
      RECT 71.155 128.740 71.325 141.990 ;
      RECT 68.090 50.550 68.500 62.680 ;
      RECT 40.760 1.210 41.170 24.130 ;
      RECT 20.200 27.750 20.610 46.930 ;
      RECT 71.090 66.300 71.500 76.510 ;
      RECT 69.780 80.130 70.190 105.480 ;
      RECT 74.495 80.880 74.665 90.730 ;
      RECT 59.855 10.170 60.025 21.720 ;
      RECT 71.195 91.050 71.525 91.380 ;
      RECT 72.115 91.050 73.365 91.380 ;
      RECT 73.955 91.050 75.205 91.380 ;
      RECT 70.815 93.130 70.985 102.980 ;
      RECT 71.735 93.130 71.905 102.980 ;
      RECT 72.655 93.130 72.825 102.980 ;
      RECT 73.575 93.130 73.745 102.980 ;
      RECT 74.495 93.130 74.665 102.980 ;
      RECT 65.875 10.170 66.045 21.720 ;
      RECT 71.195 103.300 71.525 103.630 ;
      RECT 72.115 103.300 73.365 103.630 ;
      RECT 73.955 103.300 75.205 103.630 ;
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
      RECT 59.315 37.015 59.485 45.165 ;
      RECT 62.535 37.015 62.705 45.165 ;
      RECT 65.755 37.015 65.925 45.165 ;
      RECT 68.975 37.015 69.145 45.165 ;
      RECT 72.195 37.015 72.365 45.165 ;
      RECT 74.445 1.925 74.615 4.295 ;
      RECT 60.845 45.450 61.175 45.780 ;
      RECT 64.065 45.450 67.615 45.780 ;
      RECT 70.505 45.450 74.055 45.780 ;
      RECT 41.795 10.170 41.965 21.720 ;
      RECT 72.745 54.075 72.915 54.405 ;
      RECT 73.315 54.075 73.485 54.405 ;
      RECT 74.335 54.075 74.505 54.405 ;
      RECT 74.905 54.075 75.075 54.405 ;
      RECT 72.950 54.700 73.280 55.030 ;
      RECT 74.540 54.700 74.870 55.030 ;
      RECT 72.745 56.860 72.915 60.250 ;
      RECT 73.315 56.860 73.485 60.250 ;
      RECT 74.335 56.860 74.505 60.250 ;
      RECT 74.905 56.860 75.075 60.250 ;
      RECT 72.950 60.500 73.280 60.830 ;
      RECT 74.540 60.500 74.870 60.830 ;
      RECT 47.815 10.170 47.985 21.720 ;
      RECT 73.065 66.975 73.235 74.785 ;
      RECT 73.985 66.975 74.155 74.785 ;
      RECT 74.905 66.975 75.075 74.785 ;
      RECT 73.445 75.030 73.775 75.360 ;
      RECT 74.365 75.030 74.695 75.360 ;
      RECT 53.835 10.170 54.005 21.720 ;
      RECT 70.815 80.880 70.985 90.730 ;
      RECT 71.735 80.880 71.905 90.730 ;
      RECT 72.655 80.880 72.825 90.730 ;
      RECT 73.575 80.880 73.745 90.730 ;
      RECT 130.390 27.750 130.800 46.930 ;
      RECT 80.810 80.130 81.220 105.480 ;
      RECT 109.830 1.210 110.240 24.130 ;
      RECT 82.500 50.550 82.910 62.680 ;
      RECT 79.500 66.300 79.910 76.510 ;
      RECT 76.385 1.925 76.555 4.295 ;
      RECT 76.765 4.580 77.095 4.910 ;
      RECT 77.305 1.925 77.475 4.295 ;
      RECT 76.945 45.450 80.495 45.780 ;
      RECT 83.385 45.450 86.935 45.780 ;
      RECT 76.335 93.130 76.505 102.980 ;
      RECT 77.255 93.130 77.425 102.980 ;
      RECT 78.175 93.130 78.345 102.980 ;
      RECT 79.095 93.130 79.265 102.980 ;
      RECT 80.015 93.130 80.185 102.980 ;
      RECT 89.825 45.450 90.155 45.780 ;
      RECT 81.435 28.530 81.605 35.320 ;
      RECT 87.455 28.530 87.625 35.320 ;
      RECT 75.795 103.300 77.045 103.630 ;
      RECT 77.635 103.300 78.885 103.630 ;
      RECT 79.475 103.300 79.805 103.630 ;
      RECT 93.475 28.530 93.645 35.320 ;
      RECT 99.495 28.530 99.665 35.320 ;
      RECT 105.515 28.530 105.685 35.320 ;
      RECT 75.925 54.075 76.095 54.405 ;
      RECT 76.495 54.075 76.665 54.405 ;
      RECT 77.515 54.075 77.685 54.405 ;
      RECT 78.085 54.075 78.255 54.405 ;
      RECT 111.535 28.530 111.705 35.320 ;
      RECT 117.555 28.530 117.725 35.320 ;
      RECT 76.130 54.700 76.460 55.030 ;
      RECT 77.720 54.700 78.050 55.030 ;
      RECT 123.575 28.530 123.745 35.320 ;
      RECT 129.595 28.530 129.765 35.320 ;
      RECT 86.865 21.950 93.215 22.280 ;
      RECT 98.905 21.950 99.235 22.280 ;
      RECT 75.925 56.860 76.095 60.250 ;
      RECT 76.495 56.860 76.665 60.250 ;
      RECT 77.515 56.860 77.685 60.250 ;
      RECT 78.085 56.860 78.255 60.250 ;
      RECT 105.945 21.950 106.275 22.280 ;
      RECT 77.915 10.170 78.085 21.720 ;
      RECT 76.130 60.500 76.460 60.830 ;
      RECT 77.720 60.500 78.050 60.830 ;
      RECT 83.935 10.170 84.105 21.720 ;
      RECT 78.345 35.670 84.695 36.000 ;
      RECT 90.385 35.670 96.735 36.000 ;
      RECT 102.425 35.670 108.775 36.000 ;
      RECT 75.925 66.975 76.095 74.785 ;
      RECT 76.845 66.975 77.015 74.785 ;
      RECT 77.765 66.975 77.935 74.785 ;
      RECT 114.465 35.670 120.815 36.000 ;
      RECT 126.505 35.670 126.835 36.000 ;
      RECT 76.305 75.030 76.635 75.360 ;
      RECT 77.225 75.030 77.555 75.360 ;
      RECT 89.955 10.170 90.125 21.720 ;
      RECT 95.975 10.170 96.145 21.720 ;
      RECT 101.995 10.170 102.165 21.720 ;
      RECT 103.015 10.170 103.185 21.720 ;
      RECT 109.035 10.170 109.205 21.720 ;
      RECT 77.835 6.075 78.005 8.445 ;
      RECT 78.635 37.015 78.805 45.165 ;
      RECT 76.335 80.880 76.505 90.730 ;
      RECT 77.255 80.880 77.425 90.730 ;
      RECT 78.175 80.880 78.345 90.730 ;
      RECT 79.095 80.880 79.265 90.730 ;
      RECT 80.015 80.880 80.185 90.730 ;
      RECT 81.855 37.015 82.025 45.165 ;
      RECT 85.075 37.015 85.245 45.165 ;
      RECT 88.295 37.015 88.465 45.165 ;
      RECT 75.795 91.050 77.045 91.380 ;
      RECT 77.635 91.050 78.885 91.380 ;
      RECT 79.475 91.050 79.805 91.380 ;
      RECT 91.515 37.015 91.685 45.165 ;
    LAYER met1 ;
      RECT 75.305 1.885 75.595 4.335 ;
      RECT 75.350 8.780 75.640 9.670 ;
      RECT 74.845 22.000 81.155 22.230 ;
      RECT 40.760 0.800 110.240 1.210 ;
      RECT 40.760 24.130 110.240 24.540 ;
      RECT 75.355 28.540 75.645 35.310 ;
      RECT 75.355 36.985 75.645 45.195 ;
      RECT 20.200 27.340 130.800 27.750 ;
      RECT 20.200 46.930 130.800 47.340 ;
      RECT 68.090 50.140 82.910 50.550 ;
      RECT 68.090 62.680 82.910 63.090 ;
      RECT 71.090 65.890 79.910 66.300 ;
      RECT 71.090 76.510 79.910 76.920 ;
      RECT 75.355 80.980 75.645 90.630 ;
      RECT 75.355 93.230 75.645 102.880 ;
      RECT 69.780 79.720 81.220 80.130 ;
      RECT 69.780 105.480 81.220 105.890 ;
      RECT 70.145 109.935 70.435 122.465 ;
      RECT 71.065 109.935 71.355 122.465 ;
      RECT 71.985 109.935 72.275 122.465 ;
      RECT 73.005 109.935 73.295 122.465 ;
      RECT 73.925 109.935 74.215 122.465 ;
      RECT 74.845 109.935 75.135 122.465 ;
      RECT 75.865 109.935 76.155 122.465 ;
      RECT 76.785 109.935 77.075 122.465 ;
      RECT 77.705 109.935 77.995 122.465 ;
      RECT 78.725 109.935 79.015 122.465 ;
      RECT 79.645 109.935 79.935 122.465 ;
      RECT 80.565 109.935 80.855 122.465 ;
      RECT 69.225 109.935 69.515 122.920 ;
      RECT 81.485 109.935 81.775 122.920 ;
      RECT 68.250 108.690 82.750 109.100 ;
      RECT 68.250 109.100 68.660 124.350 ;
      RECT 82.340 109.100 82.750 124.350 ;
      RECT 68.250 124.350 82.750 124.760 ;
      RECT 75.355 128.740 75.645 141.990 ;
      RECT 74.645 142.380 76.355 142.610 ;
      RECT 75.355 142.610 75.645 143.270 ;
      RECT 75.355 144.935 75.645 157.825 ;
      RECT 75.355 159.605 75.645 172.495 ;
      RECT 43.440 127.560 107.560 127.970 ;
      RECT 43.440 143.810 107.560 144.220 ;
      RECT 43.440 174.260 107.560 174.670 ;
      RECT 75.350 181.300 75.640 182.190 ;
      RECT 75.355 183.975 75.645 196.505 ;
      RECT 74.895 196.960 76.105 197.190 ;
      RECT 75.355 197.190 75.645 197.850 ;
      RECT 75.355 213.795 75.645 214.685 ;
      RECT 36.300 177.470 114.700 177.880 ;
      RECT 36.300 182.730 114.700 183.140 ;
      RECT 36.300 198.390 114.700 198.800 ;
      RECT 36.300 229.895 114.700 230.305 ;
      RECT 114.290 177.880 114.700 182.730 ;
      RECT 81.025 122.920 81.775 123.150 ;
      RECT 114.290 183.140 114.700 198.390 ;
      RECT 107.150 144.220 107.560 174.260 ;
      RECT 114.290 198.800 114.700 229.895 ;
      RECT 107.150 127.970 107.560 143.810 ;
      RECT 79.775 144.935 80.065 157.825 ;
      RECT 84.195 144.935 84.485 157.825 ;
      RECT 88.615 144.935 88.905 157.825 ;
      RECT 93.035 144.935 93.325 157.825 ;
      RECT 97.455 144.935 97.745 157.825 ;
      RECT 101.875 144.935 102.165 157.825 ;
      RECT 106.295 144.935 106.585 158.160 ;
      RECT 104.085 158.160 106.585 158.390 ;
      RECT 77.565 158.160 82.275 158.390 ;
      RECT 79.775 158.390 80.065 159.050 ;
      RECT 86.405 158.160 91.115 158.390 ;
      RECT 88.615 158.390 88.905 159.050 ;
      RECT 95.245 158.160 99.955 158.390 ;
      RECT 97.455 158.390 97.745 159.050 ;
      RECT 76.775 128.740 77.065 141.990 ;
      RECT 79.775 159.605 80.065 172.495 ;
      RECT 84.195 159.605 84.485 172.495 ;
      RECT 88.615 159.605 88.905 172.495 ;
      RECT 93.035 159.605 93.325 172.495 ;
      RECT 97.455 159.605 97.745 172.495 ;
      RECT 101.875 159.605 102.165 172.495 ;
      RECT 106.295 159.605 106.585 172.830 ;
      RECT 104.085 172.830 106.585 173.060 ;
      RECT 77.565 172.830 82.275 173.060 ;
      RECT 79.775 173.060 80.065 173.720 ;
      RECT 86.405 172.830 91.115 173.060 ;
      RECT 88.615 173.060 88.905 173.720 ;
      RECT 95.245 172.830 99.955 173.060 ;
      RECT 97.455 173.060 97.745 173.720 ;
      RECT 78.195 128.740 78.485 141.990 ;
      RECT 75.965 178.555 76.255 181.005 ;
      RECT 79.615 128.740 79.905 141.990 ;
      RECT 81.035 128.740 81.325 142.380 ;
      RECT 80.325 142.380 81.325 142.610 ;
      RECT 76.275 183.975 76.565 196.505 ;
      RECT 76.325 122.920 77.535 123.150 ;
      RECT 76.785 123.150 77.075 123.810 ;
      RECT 76.065 199.500 76.355 213.470 ;
      RECT 77.485 142.380 79.195 142.610 ;
      RECT 78.195 142.610 78.485 143.270 ;
      RECT 77.055 215.240 77.345 228.130 ;
      RECT 81.475 215.240 81.765 228.130 ;
      RECT 85.895 215.240 86.185 228.130 ;
      RECT 90.315 215.240 90.605 228.130 ;
      RECT 94.735 215.240 95.025 228.130 ;
      RECT 100.175 215.240 100.465 228.130 ;
      RECT 104.595 215.240 104.885 228.130 ;
      RECT 109.015 215.240 109.305 228.130 ;
      RECT 113.435 215.240 113.725 228.130 ;
      RECT 99.155 215.240 99.445 228.465 ;
      RECT 96.945 228.465 99.445 228.695 ;
      RECT 79.265 228.465 83.975 228.695 ;
      RECT 81.475 228.695 81.765 229.355 ;
      RECT 88.105 228.465 92.815 228.695 ;
      RECT 90.315 228.695 90.605 229.355 ;
      RECT 102.385 228.465 111.515 228.695 ;
      RECT 104.595 228.695 104.885 229.355 ;
      RECT 79.185 122.920 80.395 123.150 ;
      RECT 79.645 123.150 79.935 123.810 ;
      RECT 69.225 122.920 69.975 123.150 ;
      RECT 36.300 183.140 36.710 198.390 ;
      RECT 43.440 127.970 43.850 143.810 ;
      RECT 36.300 177.880 36.710 182.730 ;
      RECT 36.300 198.800 36.710 229.895 ;
      RECT 43.440 144.220 43.850 174.260 ;
      RECT 59.885 172.830 64.595 173.060 ;
      RECT 62.095 173.060 62.385 173.720 ;
      RECT 68.725 172.830 73.435 173.060 ;
      RECT 70.935 173.060 71.225 173.720 ;
      RECT 70.605 122.920 71.815 123.150 ;
      RECT 71.065 123.150 71.355 123.810 ;
      RECT 44.415 144.935 44.705 158.160 ;
      RECT 44.415 158.160 46.915 158.390 ;
      RECT 48.835 144.935 49.125 157.825 ;
      RECT 51.045 158.160 55.755 158.390 ;
      RECT 53.255 158.390 53.545 159.050 ;
      RECT 74.740 178.555 75.030 181.005 ;
      RECT 59.885 158.160 64.595 158.390 ;
      RECT 62.095 158.390 62.385 159.050 ;
      RECT 68.725 158.160 73.435 158.390 ;
      RECT 70.935 158.390 71.225 159.050 ;
      RECT 74.435 183.975 74.725 196.505 ;
      RECT 53.255 144.935 53.545 157.825 ;
      RECT 57.675 144.935 57.965 157.825 ;
      RECT 62.095 144.935 62.385 157.825 ;
      RECT 74.645 199.500 74.935 213.470 ;
      RECT 48.835 159.605 49.125 172.495 ;
      RECT 53.255 159.605 53.545 172.495 ;
      RECT 41.695 215.240 41.985 228.130 ;
      RECT 46.115 215.240 46.405 228.130 ;
      RECT 50.535 215.240 50.825 228.130 ;
      RECT 54.955 215.240 55.245 228.130 ;
      RECT 59.375 215.240 59.665 228.130 ;
      RECT 63.795 215.240 64.085 228.130 ;
      RECT 68.215 215.240 68.505 228.130 ;
      RECT 72.635 215.240 72.925 228.130 ;
      RECT 57.675 159.605 57.965 172.495 ;
      RECT 62.095 159.605 62.385 172.495 ;
      RECT 66.515 159.605 66.805 172.495 ;
      RECT 70.935 159.605 71.225 172.495 ;
      RECT 66.515 144.935 66.805 157.825 ;
      RECT 70.935 144.935 71.225 157.825 ;
      RECT 71.095 128.740 71.385 141.990 ;
      RECT 72.515 128.740 72.805 141.990 ;
      RECT 69.675 128.740 69.965 142.380 ;
      RECT 69.675 142.380 70.675 142.610 ;
      RECT 37.275 215.240 37.565 228.465 ;
      RECT 37.275 228.465 39.775 228.695 ;
      RECT 73.935 128.740 74.225 141.990 ;
      RECT 43.905 228.465 48.615 228.695 ;
      RECT 46.115 228.695 46.405 229.355 ;
      RECT 52.745 228.465 57.455 228.695 ;
      RECT 54.955 228.695 55.245 229.355 ;
      RECT 61.585 228.465 66.295 228.695 ;
      RECT 63.795 228.695 64.085 229.355 ;
      RECT 70.425 228.465 75.135 228.695 ;
      RECT 72.635 228.695 72.925 229.355 ;
      RECT 71.805 142.380 73.515 142.610 ;
      RECT 72.515 142.610 72.805 143.270 ;
      RECT 44.415 159.605 44.705 172.830 ;
      RECT 44.415 172.830 46.915 173.060 ;
      RECT 73.465 122.920 74.675 123.150 ;
      RECT 73.925 123.150 74.215 123.810 ;
      RECT 51.045 172.830 55.755 173.060 ;
      RECT 53.255 173.060 53.545 173.720 ;
      RECT 20.200 27.750 20.610 46.930 ;
      RECT 71.090 66.300 71.500 76.510 ;
      RECT 69.780 80.130 70.190 105.480 ;
      RECT 68.090 50.550 68.500 62.680 ;
      RECT 40.760 1.210 41.170 24.130 ;
      RECT 65.815 10.220 66.105 21.670 ;
      RECT 70.755 80.980 71.045 91.100 ;
      RECT 70.755 91.100 71.505 91.330 ;
      RECT 72.135 91.100 73.345 91.330 ;
      RECT 72.595 91.330 72.885 91.990 ;
      RECT 73.975 91.100 75.185 91.330 ;
      RECT 74.435 91.330 74.725 92.690 ;
      RECT 71.675 93.230 71.965 102.880 ;
      RECT 72.595 93.230 72.885 102.880 ;
      RECT 73.515 93.230 73.805 102.880 ;
      RECT 74.435 93.230 74.725 102.880 ;
      RECT 71.835 10.220 72.125 21.670 ;
      RECT 70.755 93.230 71.045 103.350 ;
      RECT 70.755 103.350 71.505 103.580 ;
      RECT 72.135 103.350 73.345 103.580 ;
      RECT 72.595 103.580 72.885 104.240 ;
      RECT 73.975 103.350 75.185 103.580 ;
      RECT 74.435 103.580 74.725 104.940 ;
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
      RECT 62.475 36.985 62.765 45.195 ;
      RECT 65.695 36.985 65.985 45.195 ;
      RECT 68.915 36.985 69.205 45.195 ;
      RECT 72.135 36.985 72.425 45.195 ;
      RECT 74.385 1.885 74.675 4.335 ;
      RECT 59.255 36.985 59.545 45.500 ;
      RECT 59.255 45.500 61.155 45.730 ;
      RECT 64.085 45.500 67.595 45.730 ;
      RECT 65.695 45.730 65.985 46.390 ;
      RECT 70.525 45.500 74.035 45.730 ;
      RECT 72.135 45.730 72.425 46.390 ;
      RECT 47.755 10.220 48.045 21.670 ;
      RECT 72.685 52.450 72.975 54.385 ;
      RECT 73.255 53.150 73.545 54.385 ;
      RECT 74.275 51.750 74.565 54.385 ;
      RECT 74.845 53.150 75.135 54.385 ;
      RECT 72.970 54.750 73.260 55.640 ;
      RECT 74.560 54.750 74.850 56.340 ;
      RECT 72.685 56.970 72.975 60.140 ;
      RECT 73.255 56.970 73.545 60.140 ;
      RECT 74.275 56.970 74.565 60.140 ;
      RECT 74.845 56.970 75.135 60.140 ;
      RECT 72.970 60.550 73.260 61.440 ;
      RECT 74.560 60.550 74.850 62.140 ;
      RECT 53.775 10.220 54.065 21.670 ;
      RECT 73.925 66.955 74.215 74.805 ;
      RECT 74.845 66.955 75.135 74.805 ;
      RECT 73.005 66.955 73.295 75.080 ;
      RECT 73.005 75.080 73.755 75.310 ;
      RECT 74.385 75.080 74.675 75.970 ;
      RECT 59.795 10.220 60.085 21.670 ;
      RECT 71.675 80.980 71.965 90.630 ;
      RECT 72.595 80.980 72.885 90.630 ;
      RECT 73.515 80.980 73.805 90.630 ;
      RECT 74.435 80.980 74.725 90.630 ;
      RECT 77.855 22.230 78.145 22.890 ;
      RECT 130.390 27.750 130.800 46.930 ;
      RECT 79.500 66.300 79.910 76.510 ;
      RECT 80.810 80.130 81.220 105.480 ;
      RECT 82.500 50.550 82.910 62.680 ;
      RECT 109.830 1.210 110.240 24.130 ;
      RECT 91.455 36.985 91.745 45.500 ;
      RECT 89.845 45.500 91.745 45.730 ;
      RECT 77.775 6.035 78.065 8.485 ;
      RECT 76.325 1.885 76.615 4.335 ;
      RECT 76.965 45.500 80.475 45.730 ;
      RECT 78.575 45.730 78.865 46.390 ;
      RECT 76.275 93.230 76.565 102.880 ;
      RECT 77.195 93.230 77.485 102.880 ;
      RECT 78.115 93.230 78.405 102.880 ;
      RECT 79.035 93.230 79.325 102.880 ;
      RECT 83.405 45.500 86.915 45.730 ;
      RECT 85.015 45.730 85.305 46.390 ;
      RECT 79.955 93.230 80.245 103.350 ;
      RECT 79.495 103.350 80.245 103.580 ;
      RECT 81.375 28.540 81.665 35.310 ;
      RECT 77.655 103.350 78.865 103.580 ;
      RECT 78.115 103.580 78.405 104.240 ;
      RECT 87.395 28.540 87.685 35.310 ;
      RECT 75.815 103.350 77.025 103.580 ;
      RECT 76.275 103.580 76.565 104.940 ;
      RECT 93.415 28.540 93.705 35.310 ;
      RECT 99.435 28.540 99.725 35.310 ;
      RECT 105.455 28.540 105.745 35.310 ;
      RECT 75.865 51.050 76.155 54.385 ;
      RECT 76.435 52.450 76.725 54.385 ;
      RECT 77.455 51.050 77.745 54.385 ;
      RECT 78.025 51.750 78.315 54.385 ;
      RECT 111.475 28.540 111.765 35.310 ;
      RECT 77.740 54.750 78.030 55.640 ;
      RECT 117.495 28.540 117.785 35.310 ;
      RECT 76.150 54.750 76.440 56.340 ;
      RECT 123.515 28.540 123.805 35.310 ;
      RECT 76.785 4.630 77.075 5.520 ;
      RECT 129.535 28.540 129.825 35.720 ;
      RECT 126.525 35.720 129.825 35.950 ;
      RECT 86.885 22.000 93.195 22.230 ;
      RECT 89.895 22.230 90.185 22.890 ;
      RECT 75.865 56.970 76.155 60.140 ;
      RECT 76.435 56.970 76.725 60.140 ;
      RECT 77.455 56.970 77.745 60.140 ;
      RECT 78.025 56.970 78.315 60.140 ;
      RECT 105.965 22.000 106.255 23.590 ;
      RECT 77.740 60.550 78.030 61.440 ;
      RECT 77.855 10.220 78.145 21.670 ;
      RECT 76.150 60.550 76.440 62.140 ;
      RECT 83.875 10.220 84.165 21.670 ;
      RECT 78.365 35.720 84.675 35.950 ;
      RECT 81.375 35.950 81.665 36.610 ;
      RECT 90.405 35.720 96.715 35.950 ;
      RECT 93.415 35.950 93.705 36.610 ;
      RECT 75.865 66.955 76.155 74.805 ;
      RECT 76.785 66.955 77.075 74.805 ;
      RECT 102.445 35.720 108.755 35.950 ;
      RECT 105.455 35.950 105.745 36.610 ;
      RECT 77.705 66.955 77.995 75.080 ;
      RECT 77.245 75.080 77.995 75.310 ;
      RECT 114.485 35.720 120.795 35.950 ;
      RECT 117.495 35.950 117.785 36.610 ;
      RECT 76.325 75.080 76.615 75.970 ;
      RECT 89.895 10.220 90.185 21.670 ;
      RECT 95.915 10.220 96.205 21.670 ;
      RECT 102.955 10.220 103.245 21.670 ;
      RECT 108.975 10.220 109.265 21.670 ;
      RECT 77.245 1.885 77.535 4.335 ;
      RECT 78.575 36.985 78.865 45.195 ;
      RECT 76.275 80.980 76.565 90.630 ;
      RECT 77.195 80.980 77.485 90.630 ;
      RECT 78.115 80.980 78.405 90.630 ;
      RECT 79.035 80.980 79.325 90.630 ;
      RECT 81.795 36.985 82.085 45.195 ;
      RECT 79.955 80.980 80.245 91.100 ;
      RECT 79.495 91.100 80.245 91.330 ;
      RECT 85.015 36.985 85.305 45.195 ;
      RECT 77.655 91.100 78.865 91.330 ;
      RECT 78.115 91.330 78.405 91.990 ;
      RECT 88.235 36.985 88.525 45.195 ;
      RECT 75.815 91.100 77.025 91.330 ;
      RECT 76.275 91.330 76.565 92.690 ;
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
      RECT 21.110 36.950 129.890 39.510 ;
      RECT 21.110 39.810 129.890 42.370 ;
      RECT 21.110 42.670 129.890 45.230 ;
      RECT 21.110 46.030 129.890 46.430 ;
      RECT 75.000 46.930 75.700 47.340 ;
      RECT 75.000 50.140 75.700 50.550 ;
      RECT 69.000 51.050 82.000 51.450 ;
      RECT 69.000 51.750 82.000 52.150 ;
      RECT 69.000 52.450 82.000 52.850 ;
      RECT 69.000 53.150 82.000 53.550 ;
      RECT 69.000 55.280 82.000 55.680 ;
      RECT 69.000 55.980 82.000 56.380 ;
      RECT 69.000 56.830 82.000 57.465 ;
      RECT 69.000 57.765 82.000 58.400 ;
      RECT 69.000 58.700 82.000 59.335 ;
      RECT 69.000 59.635 82.000 60.270 ;
      RECT 69.000 61.080 82.000 61.480 ;
      RECT 69.000 61.780 82.000 62.180 ;
      RECT 75.000 62.680 75.700 63.090 ;
      RECT 75.000 65.890 75.700 66.300 ;
      RECT 72.000 66.950 79.000 68.690 ;
      RECT 72.000 68.990 79.000 70.730 ;
      RECT 72.000 71.030 79.000 72.770 ;
      RECT 72.000 73.070 79.000 74.810 ;
      RECT 72.000 75.610 79.000 76.010 ;
      RECT 75.000 76.510 75.700 76.920 ;
      RECT 75.000 79.720 75.700 80.130 ;
      RECT 70.690 80.780 80.310 83.930 ;
      RECT 70.690 84.230 80.310 87.380 ;
      RECT 70.690 87.680 80.310 90.830 ;
      RECT 70.690 91.630 80.310 92.030 ;
      RECT 70.690 92.330 80.310 92.730 ;
      RECT 70.690 93.030 80.310 96.180 ;
      RECT 70.690 96.480 80.310 99.630 ;
      RECT 70.690 99.930 80.310 103.080 ;
      RECT 70.690 103.880 80.310 104.280 ;
      RECT 70.690 104.580 80.310 104.980 ;
      RECT 75.000 105.480 75.700 105.890 ;
      RECT 74.995 108.690 75.695 109.100 ;
      RECT 69.160 109.750 81.840 112.750 ;
      RECT 69.160 113.050 81.840 116.050 ;
      RECT 69.160 116.350 81.840 119.350 ;
      RECT 69.160 119.650 81.840 122.650 ;
      RECT 69.160 123.450 81.840 123.850 ;
      RECT 74.995 124.350 75.695 124.760 ;
      RECT 68.075 127.560 68.775 127.970 ;
      RECT 81.920 127.560 82.620 127.970 ;
      RECT 44.350 128.620 106.650 135.215 ;
      RECT 44.350 135.515 106.650 142.110 ;
      RECT 44.350 142.910 106.650 143.310 ;
      RECT 44.350 144.870 106.650 149.010 ;
      RECT 44.350 149.310 106.650 153.450 ;
      RECT 44.350 153.750 106.650 157.890 ;
      RECT 44.350 158.690 106.650 159.090 ;
      RECT 44.350 159.540 106.650 163.680 ;
      RECT 44.350 163.980 106.650 168.120 ;
      RECT 44.350 168.420 106.650 172.560 ;
      RECT 44.350 173.360 106.650 173.760 ;
      RECT 68.075 174.260 68.775 174.670 ;
      RECT 81.920 174.260 82.620 174.670 ;
      RECT 75.000 177.470 75.700 177.880 ;
      RECT 37.210 178.530 113.790 179.630 ;
      RECT 37.210 179.930 113.790 181.030 ;
      RECT 37.210 181.830 113.790 182.230 ;
      RECT 37.210 183.790 113.790 190.090 ;
      RECT 37.210 190.390 113.790 196.690 ;
      RECT 37.210 197.490 113.790 197.890 ;
      RECT 37.210 199.450 113.790 206.335 ;
      RECT 37.210 206.635 113.790 213.520 ;
      RECT 37.210 214.325 113.790 214.725 ;
      RECT 37.210 215.175 113.790 218.205 ;
      RECT 37.210 218.505 113.790 221.535 ;
      RECT 37.210 221.835 113.790 224.865 ;
      RECT 37.210 225.165 113.790 228.195 ;
      RECT 37.210 228.995 113.790 229.395 ;
      RECT 75.000 229.895 75.700 230.305 ;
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
      RECT 62.250 26.940 62.650 47.740 ;
      RECT 68.775 26.940 69.175 47.740 ;
      RECT 75.300 26.940 75.700 47.740 ;
      RECT 81.820 26.940 82.220 47.740 ;
      RECT 88.345 26.940 88.745 47.740 ;
      RECT 69.300 49.740 69.700 63.490 ;
      RECT 70.300 49.740 70.700 63.490 ;
      RECT 71.300 49.740 71.700 63.490 ;
      RECT 72.300 49.740 72.700 63.490 ;
      RECT 73.300 49.740 73.700 63.490 ;
      RECT 74.300 49.740 74.700 63.490 ;
      RECT 75.300 49.740 75.700 63.490 ;
      RECT 76.300 49.740 76.700 63.490 ;
      RECT 77.300 49.740 77.700 63.490 ;
      RECT 78.300 49.740 78.700 63.490 ;
      RECT 79.300 49.740 79.700 63.490 ;
      RECT 80.300 49.740 80.700 63.490 ;
      RECT 81.300 49.740 81.700 63.490 ;
      RECT 16.400 54.040 16.800 67.990 ;
      RECT 134.200 54.040 134.600 67.990 ;
      RECT 72.300 65.490 72.700 77.320 ;
      RECT 73.300 65.490 73.700 77.320 ;
      RECT 74.300 65.490 74.700 77.320 ;
      RECT 75.300 65.490 75.700 77.320 ;
      RECT 76.300 65.490 76.700 77.320 ;
      RECT 77.300 65.490 77.700 77.320 ;
      RECT 78.300 65.490 78.700 77.320 ;
      RECT 15.400 27.640 15.800 80.620 ;
      RECT 135.200 27.640 135.600 80.620 ;
      RECT 14.400 52.840 14.800 81.820 ;
      RECT 136.200 52.840 136.600 81.820 ;
      RECT 71.450 79.320 71.850 106.290 ;
      RECT 73.375 79.320 73.775 106.290 ;
      RECT 75.300 79.320 75.700 106.290 ;
      RECT 77.220 79.320 77.620 106.290 ;
      RECT 79.145 79.320 79.545 106.290 ;
      RECT 69.865 108.290 70.265 125.160 ;
      RECT 71.675 108.290 72.075 125.160 ;
      RECT 73.485 108.290 73.885 125.160 ;
      RECT 75.295 108.290 75.695 125.160 ;
      RECT 77.110 108.290 77.510 125.160 ;
      RECT 78.920 108.290 79.320 125.160 ;
      RECT 80.730 108.290 81.130 125.160 ;
      RECT 9.400 110.190 9.800 128.460 ;
      RECT 141.200 110.190 141.600 128.460 ;
      RECT 10.400 82.420 10.800 133.260 ;
      RECT 140.200 82.420 140.600 133.260 ;
      RECT 47.610 127.160 48.010 175.070 ;
      RECT 54.530 127.160 54.930 175.070 ;
      RECT 61.455 127.160 61.855 175.070 ;
      RECT 68.375 127.160 68.775 175.070 ;
      RECT 75.300 127.160 75.700 175.070 ;
      RECT 82.220 127.160 82.620 175.070 ;
      RECT 89.140 127.160 89.540 175.070 ;
      RECT 96.065 127.160 96.465 175.070 ;
      RECT 102.985 127.160 103.385 175.070 ;
      RECT 7.400 2.300 7.800 178.370 ;
      RECT 143.200 2.300 143.600 178.370 ;
      RECT 5.400 7.100 5.800 179.570 ;
      RECT 145.200 7.100 145.600 179.570 ;
      RECT 6.400 3.500 6.800 181.970 ;
      RECT 144.200 3.500 144.600 181.970 ;
      RECT 4.400 4.700 4.800 183.170 ;
      RECT 146.200 4.700 146.600 183.170 ;
      RECT 39.960 177.070 40.360 230.705 ;
      RECT 45.850 177.070 46.250 230.705 ;
      RECT 51.740 177.070 52.140 230.705 ;
      RECT 57.630 177.070 58.030 230.705 ;
      RECT 63.520 177.070 63.920 230.705 ;
      RECT 69.410 177.070 69.810 230.705 ;
      RECT 75.300 177.070 75.700 230.705 ;
      RECT 81.190 177.070 81.590 230.705 ;
      RECT 87.080 177.070 87.480 230.705 ;
      RECT 92.970 177.070 93.370 230.705 ;
      RECT 98.860 177.070 99.260 230.705 ;
      RECT 104.750 177.070 105.150 230.705 ;
      RECT 110.640 177.070 111.040 230.705 ;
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
      RECT 12.400 50.440 69.700 51.040 ;
      RECT 81.300 50.440 138.600 51.040 ;
      RECT 15.400 51.640 70.700 52.240 ;
      RECT 80.300 51.640 135.600 52.240 ;
      RECT 14.400 52.840 71.700 53.440 ;
      RECT 79.300 52.840 136.600 53.440 ;
      RECT 16.400 54.040 72.700 54.640 ;
      RECT 78.300 54.040 134.600 54.640 ;
      RECT 1.400 55.240 73.700 55.840 ;
      RECT 77.300 55.240 149.600 55.840 ;
      RECT 0.400 56.440 74.700 57.040 ;
      RECT 76.300 56.440 150.600 57.040 ;
      RECT 2.400 57.640 148.600 58.240 ;
      RECT 11.400 66.190 72.700 66.790 ;
      RECT 78.300 66.190 139.600 66.790 ;
      RECT 16.400 67.390 73.700 67.990 ;
      RECT 77.300 67.390 134.600 67.990 ;
      RECT 5.400 68.590 74.700 69.190 ;
      RECT 76.300 68.590 145.600 69.190 ;
      RECT 2.400 69.790 148.600 70.390 ;
      RECT 15.400 80.020 71.850 80.620 ;
      RECT 79.145 80.020 135.600 80.620 ;
      RECT 14.400 81.220 73.775 81.820 ;
      RECT 77.220 81.220 136.600 81.820 ;
      RECT 10.400 82.420 140.600 83.020 ;
      RECT 11.400 108.990 70.265 109.590 ;
      RECT 80.730 108.990 139.600 109.590 ;
      RECT 9.400 110.190 72.075 110.790 ;
      RECT 78.920 110.190 141.600 110.790 ;
      RECT 4.400 111.390 73.885 111.990 ;
      RECT 77.110 111.390 146.600 111.990 ;
      RECT 3.400 112.590 75.695 113.190 ;
      RECT 9.400 127.860 48.010 128.460 ;
      RECT 102.985 127.860 141.600 128.460 ;
      RECT 7.400 129.060 54.930 129.660 ;
      RECT 96.065 129.060 143.600 129.660 ;
      RECT 6.400 130.260 61.855 130.860 ;
      RECT 89.140 130.260 144.600 130.860 ;
      RECT 3.400 131.460 68.775 132.060 ;
      RECT 82.220 131.460 147.600 132.060 ;
      RECT 10.400 132.660 140.600 133.260 ;
      RECT 7.400 177.770 40.360 178.370 ;
      RECT 110.640 177.770 143.600 178.370 ;
      RECT 5.400 178.970 46.250 179.570 ;
      RECT 104.750 178.970 145.600 179.570 ;
      RECT 8.400 180.170 52.140 180.770 ;
      RECT 98.860 180.170 142.600 180.770 ;
      RECT 6.400 181.370 58.030 181.970 ;
      RECT 92.970 181.370 144.600 181.970 ;
      RECT 4.400 182.570 63.920 183.170 ;
      RECT 87.080 182.570 146.600 183.170 ;
      RECT 3.400 183.770 147.600 184.370 ;
  END
END ota

END LIBRARY
