# source_mirror, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO source_mirror
  CLASS BLOCK ;
  FOREIGN source_mirror 0 0 ;
  ORIGIN 0 0 ;
  SIZE 64.92 BY 47.91 ;
  SYMMETRY X Y ;
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 32.260 0.000 32.660 47.910 ;
    END
  END tail
  PIN top_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.570 0.000 4.970 47.910 ;
    END
  END top_n
  PIN top_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 59.945 0.000 60.345 47.910 ;
    END
  END top_p
  PIN vbp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.490 0.000 11.890 47.910 ;
        RECT 53.025 0.000 53.425 47.910 ;
    END
  END vbp
  PIN vbt
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.415 0.000 18.815 47.910 ;
        RECT 46.100 0.000 46.500 47.910 ;
    END
  END vbt
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 25.335 0.000 25.735 47.910 ;
        RECT 39.180 0.000 39.580 47.910 ;
    END
  END vdd
  OBS
    LAYER li1 ;
      RECT 26.695 1.580 26.865 14.830 ;
      RECT 28.115 1.580 28.285 14.830 ;
      RECT 29.535 1.580 29.705 14.830 ;
      RECT 30.955 1.580 31.125 14.830 ;
      RECT 32.375 1.580 32.545 14.830 ;
      RECT 33.795 1.580 33.965 14.830 ;
      RECT 35.215 1.580 35.385 14.830 ;
      RECT 36.635 1.580 36.805 14.830 ;
      RECT 38.055 1.580 38.225 14.830 ;
      RECT 27.325 15.170 27.655 15.500 ;
      RECT 28.745 15.170 30.495 15.500 ;
      RECT 31.585 15.170 33.335 15.500 ;
      RECT 34.425 15.170 36.175 15.500 ;
      RECT 37.265 15.170 37.595 15.500 ;
      RECT 1.435 17.765 1.605 30.675 ;
      RECT 5.855 17.765 6.025 30.675 ;
      RECT 10.275 17.765 10.445 30.675 ;
      RECT 14.695 17.765 14.865 30.675 ;
      RECT 19.115 17.765 19.285 30.675 ;
      RECT 23.535 17.765 23.705 30.675 ;
      RECT 27.955 17.765 28.125 30.675 ;
      RECT 32.375 17.765 32.545 30.675 ;
      RECT 36.795 17.765 36.965 30.675 ;
      RECT 41.215 17.765 41.385 30.675 ;
      RECT 45.635 17.765 45.805 30.675 ;
      RECT 50.055 17.765 50.225 30.675 ;
      RECT 54.475 17.765 54.645 30.675 ;
      RECT 58.895 17.765 59.065 30.675 ;
      RECT 63.315 17.765 63.485 30.675 ;
      RECT 3.565 30.950 3.895 31.280 ;
      RECT 7.985 30.950 12.735 31.280 ;
      RECT 16.825 30.950 21.575 31.280 ;
      RECT 25.665 30.950 30.415 31.280 ;
      RECT 34.505 30.950 39.255 31.280 ;
      RECT 43.345 30.950 48.095 31.280 ;
      RECT 52.185 30.950 56.935 31.280 ;
      RECT 61.025 30.950 61.355 31.280 ;
      RECT 1.435 32.435 1.605 45.345 ;
      RECT 5.855 32.435 6.025 45.345 ;
      RECT 10.275 32.435 10.445 45.345 ;
      RECT 14.695 32.435 14.865 45.345 ;
      RECT 19.115 32.435 19.285 45.345 ;
      RECT 23.535 32.435 23.705 45.345 ;
      RECT 27.955 32.435 28.125 45.345 ;
      RECT 32.375 32.435 32.545 45.345 ;
      RECT 36.795 32.435 36.965 45.345 ;
      RECT 41.215 32.435 41.385 45.345 ;
      RECT 45.635 32.435 45.805 45.345 ;
      RECT 50.055 32.435 50.225 45.345 ;
      RECT 54.475 32.435 54.645 45.345 ;
      RECT 58.895 32.435 59.065 45.345 ;
      RECT 63.315 32.435 63.485 45.345 ;
      RECT 3.565 45.620 3.895 45.950 ;
      RECT 7.985 45.620 12.735 45.950 ;
      RECT 16.825 45.620 21.575 45.950 ;
      RECT 25.665 45.620 30.415 45.950 ;
      RECT 34.505 45.620 39.255 45.950 ;
      RECT 43.345 45.620 48.095 45.950 ;
      RECT 52.185 45.620 56.935 45.950 ;
      RECT 61.025 45.620 61.355 45.950 ;
      RECT 0.400 0.400 64.520 0.810 ;
      RECT 0.400 0.810 0.810 16.650 ;
      RECT 64.110 0.810 64.520 16.650 ;
      RECT 0.400 16.650 64.520 17.060 ;
      RECT 0.400 17.060 0.810 47.100 ;
      RECT 64.110 17.060 64.520 47.100 ;
      RECT 0.400 47.100 64.520 47.510 ;
    LAYER met1 ;
      RECT 28.055 1.580 28.345 14.830 ;
      RECT 29.475 1.580 29.765 14.830 ;
      RECT 30.895 1.580 31.185 14.830 ;
      RECT 32.315 1.580 32.605 14.830 ;
      RECT 33.735 1.580 34.025 14.830 ;
      RECT 35.155 1.580 35.445 14.830 ;
      RECT 36.575 1.580 36.865 14.830 ;
      RECT 26.635 1.580 26.925 15.220 ;
      RECT 26.635 15.220 27.635 15.450 ;
      RECT 37.995 1.580 38.285 15.220 ;
      RECT 37.285 15.220 38.285 15.450 ;
      RECT 28.765 15.220 30.475 15.450 ;
      RECT 29.475 15.450 29.765 16.110 ;
      RECT 31.605 15.220 33.315 15.450 ;
      RECT 32.315 15.450 32.605 16.110 ;
      RECT 34.445 15.220 36.155 15.450 ;
      RECT 35.155 15.450 35.445 16.110 ;
      RECT 5.795 17.775 6.085 30.665 ;
      RECT 10.215 17.775 10.505 30.665 ;
      RECT 14.635 17.775 14.925 30.665 ;
      RECT 19.055 17.775 19.345 30.665 ;
      RECT 23.475 17.775 23.765 30.665 ;
      RECT 27.895 17.775 28.185 30.665 ;
      RECT 32.315 17.775 32.605 30.665 ;
      RECT 36.735 17.775 37.025 30.665 ;
      RECT 41.155 17.775 41.445 30.665 ;
      RECT 45.575 17.775 45.865 30.665 ;
      RECT 49.995 17.775 50.285 30.665 ;
      RECT 54.415 17.775 54.705 30.665 ;
      RECT 58.835 17.775 59.125 30.665 ;
      RECT 1.375 17.775 1.665 31.000 ;
      RECT 1.375 31.000 3.875 31.230 ;
      RECT 63.255 17.775 63.545 31.000 ;
      RECT 61.045 31.000 63.545 31.230 ;
      RECT 8.005 31.000 12.715 31.230 ;
      RECT 10.215 31.230 10.505 31.890 ;
      RECT 16.845 31.000 21.555 31.230 ;
      RECT 19.055 31.230 19.345 31.890 ;
      RECT 25.685 31.000 30.395 31.230 ;
      RECT 27.895 31.230 28.185 31.890 ;
      RECT 34.525 31.000 39.235 31.230 ;
      RECT 36.735 31.230 37.025 31.890 ;
      RECT 43.365 31.000 48.075 31.230 ;
      RECT 45.575 31.230 45.865 31.890 ;
      RECT 52.205 31.000 56.915 31.230 ;
      RECT 54.415 31.230 54.705 31.890 ;
      RECT 5.795 32.445 6.085 45.335 ;
      RECT 10.215 32.445 10.505 45.335 ;
      RECT 14.635 32.445 14.925 45.335 ;
      RECT 19.055 32.445 19.345 45.335 ;
      RECT 23.475 32.445 23.765 45.335 ;
      RECT 27.895 32.445 28.185 45.335 ;
      RECT 32.315 32.445 32.605 45.335 ;
      RECT 36.735 32.445 37.025 45.335 ;
      RECT 41.155 32.445 41.445 45.335 ;
      RECT 45.575 32.445 45.865 45.335 ;
      RECT 49.995 32.445 50.285 45.335 ;
      RECT 54.415 32.445 54.705 45.335 ;
      RECT 58.835 32.445 59.125 45.335 ;
      RECT 1.375 32.445 1.665 45.670 ;
      RECT 1.375 45.670 3.875 45.900 ;
      RECT 63.255 32.445 63.545 45.670 ;
      RECT 61.045 45.670 63.545 45.900 ;
      RECT 8.005 45.670 12.715 45.900 ;
      RECT 10.215 45.900 10.505 46.560 ;
      RECT 16.845 45.670 21.555 45.900 ;
      RECT 19.055 45.900 19.345 46.560 ;
      RECT 25.685 45.670 30.395 45.900 ;
      RECT 27.895 45.900 28.185 46.560 ;
      RECT 34.525 45.670 39.235 45.900 ;
      RECT 36.735 45.900 37.025 46.560 ;
      RECT 43.365 45.670 48.075 45.900 ;
      RECT 45.575 45.900 45.865 46.560 ;
      RECT 52.205 45.670 56.915 45.900 ;
      RECT 54.415 45.900 54.705 46.560 ;
      RECT 0.400 0.400 64.520 0.810 ;
      RECT 0.400 0.810 0.810 16.650 ;
      RECT 64.110 0.810 64.520 16.650 ;
      RECT 0.400 16.650 64.520 17.060 ;
      RECT 0.400 17.060 0.810 47.100 ;
      RECT 64.110 17.060 64.520 47.100 ;
      RECT 0.400 47.100 64.520 47.510 ;
    LAYER met2 ;
      RECT 25.035 0.400 25.735 0.810 ;
      RECT 38.880 0.400 39.580 0.810 ;
      RECT 1.310 1.460 63.610 8.055 ;
      RECT 1.310 8.355 63.610 14.950 ;
      RECT 1.310 15.750 63.610 16.150 ;
      RECT 1.310 17.710 63.610 21.850 ;
      RECT 1.310 22.150 63.610 26.290 ;
      RECT 1.310 26.590 63.610 30.730 ;
      RECT 1.310 31.530 63.610 31.930 ;
      RECT 1.310 32.380 63.610 36.520 ;
      RECT 1.310 36.820 63.610 40.960 ;
      RECT 1.310 41.260 63.610 45.400 ;
      RECT 1.310 46.200 63.610 46.600 ;
      RECT 25.035 47.100 25.735 47.510 ;
      RECT 38.880 47.100 39.580 47.510 ;
  END
END source_mirror

END LIBRARY
