# sink_mirror, written by lervik_sizer from its GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sink_mirror
  CLASS BLOCK ;
  FOREIGN sink_mirror 0 0 ;
  ORIGIN 0 0 ;
  SIZE 47.24 BY 29.27 ;
  SYMMETRY X Y ;
  PIN cmfb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 32.340 0.000 32.740 29.270 ;
    END
  END cmfb
  PIN drain_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 41.265 0.000 41.665 29.270 ;
    END
  END drain_n
  PIN drain_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.570 0.000 5.970 29.270 ;
    END
  END drain_p
  PIN vbn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.495 0.000 14.895 29.270 ;
    END
  END vbn
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 23.420 0.000 23.820 29.270 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 1.435 1.505 1.605 5.915 ;
      RECT 5.855 1.505 6.025 5.915 ;
      RECT 10.275 1.505 10.445 5.915 ;
      RECT 14.695 1.505 14.865 5.915 ;
      RECT 19.115 1.505 19.285 5.915 ;
      RECT 23.535 1.505 23.705 5.915 ;
      RECT 27.955 1.505 28.125 5.915 ;
      RECT 32.375 1.505 32.545 5.915 ;
      RECT 36.795 1.505 36.965 5.915 ;
      RECT 41.215 1.505 41.385 5.915 ;
      RECT 45.635 1.505 45.805 5.915 ;
      RECT 3.565 6.180 3.895 6.510 ;
      RECT 7.985 6.180 12.735 6.510 ;
      RECT 16.825 6.180 21.575 6.510 ;
      RECT 25.665 6.180 30.415 6.510 ;
      RECT 34.505 6.180 39.255 6.510 ;
      RECT 43.345 6.180 43.675 6.510 ;
      RECT 1.435 8.205 1.605 12.615 ;
      RECT 5.855 8.205 6.025 12.615 ;
      RECT 10.275 8.205 10.445 12.615 ;
      RECT 14.695 8.205 14.865 12.615 ;
      RECT 19.115 8.205 19.285 12.615 ;
      RECT 23.535 8.205 23.705 12.615 ;
      RECT 27.955 8.205 28.125 12.615 ;
      RECT 32.375 8.205 32.545 12.615 ;
      RECT 36.795 8.205 36.965 12.615 ;
      RECT 41.215 8.205 41.385 12.615 ;
      RECT 45.635 8.205 45.805 12.615 ;
      RECT 3.565 12.880 3.895 13.210 ;
      RECT 7.985 12.880 12.735 13.210 ;
      RECT 16.825 12.880 21.575 13.210 ;
      RECT 25.665 12.880 30.415 13.210 ;
      RECT 34.505 12.880 39.255 13.210 ;
      RECT 43.345 12.880 43.675 13.210 ;
      RECT 1.435 14.905 1.605 19.315 ;
      RECT 5.855 14.905 6.025 19.315 ;
      RECT 10.275 14.905 10.445 19.315 ;
      RECT 14.695 14.905 14.865 19.315 ;
      RECT 19.115 14.905 19.285 19.315 ;
      RECT 23.535 14.905 23.705 19.315 ;
      RECT 27.955 14.905 28.125 19.315 ;
      RECT 32.375 14.905 32.545 19.315 ;
      RECT 36.795 14.905 36.965 19.315 ;
      RECT 41.215 14.905 41.385 19.315 ;
      RECT 45.635 14.905 45.805 19.315 ;
      RECT 3.565 19.580 3.895 19.910 ;
      RECT 7.985 19.580 12.735 19.910 ;
      RECT 16.825 19.580 21.575 19.910 ;
      RECT 25.665 19.580 30.415 19.910 ;
      RECT 34.505 19.580 39.255 19.910 ;
      RECT 43.345 19.580 43.675 19.910 ;
      RECT 1.435 21.605 1.605 26.015 ;
      RECT 5.855 21.605 6.025 26.015 ;
      RECT 10.275 21.605 10.445 26.015 ;
      RECT 14.695 21.605 14.865 26.015 ;
      RECT 19.115 21.605 19.285 26.015 ;
      RECT 23.535 21.605 23.705 26.015 ;
      RECT 27.955 21.605 28.125 26.015 ;
      RECT 32.375 21.605 32.545 26.015 ;
      RECT 36.795 21.605 36.965 26.015 ;
      RECT 41.215 21.605 41.385 26.015 ;
      RECT 45.635 21.605 45.805 26.015 ;
      RECT 3.565 26.280 3.895 26.610 ;
      RECT 7.985 26.280 12.735 26.610 ;
      RECT 16.825 26.280 21.575 26.610 ;
      RECT 25.665 26.280 30.415 26.610 ;
      RECT 34.505 26.280 39.255 26.610 ;
      RECT 43.345 26.280 43.675 26.610 ;
      RECT 0.400 0.400 46.840 0.810 ;
      RECT 0.400 0.810 0.810 28.460 ;
      RECT 46.430 0.810 46.840 28.460 ;
      RECT 0.400 28.460 46.840 28.870 ;
    LAYER met1 ;
      RECT 5.795 1.585 6.085 5.835 ;
      RECT 10.215 1.585 10.505 5.835 ;
      RECT 14.635 1.585 14.925 5.835 ;
      RECT 19.055 1.585 19.345 5.835 ;
      RECT 23.475 1.585 23.765 5.835 ;
      RECT 27.895 1.585 28.185 5.835 ;
      RECT 32.315 1.585 32.605 5.835 ;
      RECT 36.735 1.585 37.025 5.835 ;
      RECT 41.155 1.585 41.445 5.835 ;
      RECT 1.375 1.585 1.665 6.230 ;
      RECT 1.375 6.230 3.875 6.460 ;
      RECT 45.575 1.585 45.865 6.230 ;
      RECT 43.365 6.230 45.865 6.460 ;
      RECT 8.005 6.230 12.715 6.460 ;
      RECT 10.215 6.460 10.505 7.120 ;
      RECT 16.845 6.230 21.555 6.460 ;
      RECT 19.055 6.460 19.345 7.120 ;
      RECT 25.685 6.230 30.395 6.460 ;
      RECT 27.895 6.460 28.185 7.820 ;
      RECT 34.525 6.230 39.235 6.460 ;
      RECT 36.735 6.460 37.025 7.820 ;
      RECT 5.795 8.285 6.085 12.535 ;
      RECT 10.215 8.285 10.505 12.535 ;
      RECT 14.635 8.285 14.925 12.535 ;
      RECT 19.055 8.285 19.345 12.535 ;
      RECT 23.475 8.285 23.765 12.535 ;
      RECT 27.895 8.285 28.185 12.535 ;
      RECT 32.315 8.285 32.605 12.535 ;
      RECT 36.735 8.285 37.025 12.535 ;
      RECT 41.155 8.285 41.445 12.535 ;
      RECT 1.375 8.285 1.665 12.930 ;
      RECT 1.375 12.930 3.875 13.160 ;
      RECT 45.575 8.285 45.865 12.930 ;
      RECT 43.365 12.930 45.865 13.160 ;
      RECT 25.685 12.930 30.395 13.160 ;
      RECT 27.895 13.160 28.185 13.820 ;
      RECT 34.525 12.930 39.235 13.160 ;
      RECT 36.735 13.160 37.025 13.820 ;
      RECT 8.005 12.930 12.715 13.160 ;
      RECT 10.215 13.160 10.505 14.520 ;
      RECT 16.845 12.930 21.555 13.160 ;
      RECT 19.055 13.160 19.345 14.520 ;
      RECT 5.795 14.985 6.085 19.235 ;
      RECT 10.215 14.985 10.505 19.235 ;
      RECT 14.635 14.985 14.925 19.235 ;
      RECT 19.055 14.985 19.345 19.235 ;
      RECT 23.475 14.985 23.765 19.235 ;
      RECT 27.895 14.985 28.185 19.235 ;
      RECT 32.315 14.985 32.605 19.235 ;
      RECT 36.735 14.985 37.025 19.235 ;
      RECT 41.155 14.985 41.445 19.235 ;
      RECT 1.375 14.985 1.665 19.630 ;
      RECT 1.375 19.630 3.875 19.860 ;
      RECT 45.575 14.985 45.865 19.630 ;
      RECT 43.365 19.630 45.865 19.860 ;
      RECT 25.685 19.630 30.395 19.860 ;
      RECT 27.895 19.860 28.185 20.520 ;
      RECT 34.525 19.630 39.235 19.860 ;
      RECT 36.735 19.860 37.025 20.520 ;
      RECT 8.005 19.630 12.715 19.860 ;
      RECT 10.215 19.860 10.505 21.220 ;
      RECT 16.845 19.630 21.555 19.860 ;
      RECT 19.055 19.860 19.345 21.220 ;
      RECT 5.795 21.685 6.085 25.935 ;
      RECT 10.215 21.685 10.505 25.935 ;
      RECT 14.635 21.685 14.925 25.935 ;
      RECT 19.055 21.685 19.345 25.935 ;
      RECT 23.475 21.685 23.765 25.935 ;
      RECT 27.895 21.685 28.185 25.935 ;
      RECT 32.315 21.685 32.605 25.935 ;
      RECT 36.735 21.685 37.025 25.935 ;
      RECT 41.155 21.685 41.445 25.935 ;
      RECT 1.375 21.685 1.665 26.330 ;
      RECT 1.375 26.330 3.875 26.560 ;
      RECT 45.575 21.685 45.865 26.330 ;
      RECT 43.365 26.330 45.865 26.560 ;
      RECT 8.005 26.330 12.715 26.560 ;
      RECT 10.215 26.560 10.505 27.220 ;
      RECT 16.845 26.330 21.555 26.560 ;
      RECT 19.055 26.560 19.345 27.220 ;
      RECT 25.685 26.330 30.395 26.560 ;
      RECT 27.895 26.560 28.185 27.920 ;
      RECT 34.525 26.330 39.235 26.560 ;
      RECT 36.735 26.560 37.025 27.920 ;
      RECT 0.400 0.400 46.840 0.810 ;
      RECT 0.400 0.810 0.810 28.460 ;
      RECT 46.430 0.810 46.840 28.460 ;
      RECT 0.400 28.460 46.840 28.870 ;
    LAYER met2 ;
      RECT 23.120 0.400 23.820 0.810 ;
      RECT 1.310 1.460 45.930 2.760 ;
      RECT 1.310 3.060 45.930 4.360 ;
      RECT 1.310 4.660 45.930 5.960 ;
      RECT 1.310 6.760 45.930 7.160 ;
      RECT 1.310 7.460 45.930 7.860 ;
      RECT 1.310 8.160 45.930 9.460 ;
      RECT 1.310 9.760 45.930 11.060 ;
      RECT 1.310 11.360 45.930 12.660 ;
      RECT 1.310 13.460 45.930 13.860 ;
      RECT 1.310 14.160 45.930 14.560 ;
      RECT 1.310 14.860 45.930 16.160 ;
      RECT 1.310 16.460 45.930 17.760 ;
      RECT 1.310 18.060 45.930 19.360 ;
      RECT 1.310 20.160 45.930 20.560 ;
      RECT 1.310 20.860 45.930 21.260 ;
      RECT 1.310 21.560 45.930 22.860 ;
      RECT 1.310 23.160 45.930 24.460 ;
      RECT 1.310 24.760 45.930 26.060 ;
      RECT 1.310 26.860 45.930 27.260 ;
      RECT 1.310 27.560 45.930 27.960 ;
      RECT 23.120 28.460 23.820 28.870 ;
  END
END sink_mirror

END LIBRARY
