VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tswitch
  CLASS BLOCK ;
  FOREIGN tswitch ;
  ORIGIN 0 0 ;
  SIZE 49.990 BY 15.290 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.300 4.420 2.470 9.170 ;
        RECT 4.340 4.420 4.510 9.170 ;
        RECT 6.380 4.420 6.550 9.170 ;
        RECT 8.420 4.420 8.590 9.170 ;
        RECT 10.460 4.420 10.630 9.170 ;
        RECT 12.500 4.420 12.670 9.170 ;
        RECT 14.540 4.420 14.710 9.170 ;
        RECT 16.580 4.420 16.750 9.170 ;
        RECT 18.620 4.420 18.790 9.170 ;
        RECT 20.660 4.420 20.830 9.170 ;
        RECT 22.700 4.420 22.870 9.170 ;
        RECT 24.740 4.420 24.910 9.170 ;
        RECT 26.780 4.420 26.950 9.170 ;
        RECT 28.820 4.420 28.990 9.170 ;
        RECT 30.860 4.420 31.030 9.170 ;
        RECT 32.900 4.420 33.070 9.170 ;
        RECT 34.940 4.420 35.110 9.170 ;
        RECT 36.980 4.420 37.150 9.170 ;
        RECT 39.020 4.420 39.190 9.170 ;
        RECT 41.060 4.420 41.230 9.170 ;
        RECT 43.100 4.420 43.270 9.170 ;
      LAYER met1 ;
        RECT 2.255 4.420 2.515 11.725 ;
        RECT 4.295 4.420 4.555 11.725 ;
        RECT 6.335 4.420 6.595 11.725 ;
        RECT 8.375 4.420 8.635 11.725 ;
        RECT 10.415 4.420 10.675 11.725 ;
        RECT 12.455 4.420 12.715 11.725 ;
        RECT 14.495 4.420 14.755 11.725 ;
        RECT 16.535 4.420 16.795 11.725 ;
        RECT 18.575 4.420 18.835 11.725 ;
        RECT 20.615 4.420 20.875 11.725 ;
        RECT 22.655 4.420 22.915 11.725 ;
        RECT 24.695 4.420 24.955 11.725 ;
        RECT 26.735 4.420 26.995 11.725 ;
        RECT 28.775 4.420 29.035 11.725 ;
        RECT 30.815 4.420 31.075 11.725 ;
        RECT 32.855 4.420 33.115 11.725 ;
        RECT 34.895 4.420 35.155 11.725 ;
        RECT 36.935 4.420 37.195 11.725 ;
        RECT 38.975 4.420 39.235 11.725 ;
        RECT 41.015 4.420 41.275 11.725 ;
        RECT 43.055 4.420 43.315 11.725 ;
      LAYER met2 ;
        RECT 2.205 9.725 43.365 11.725 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.320 4.420 3.490 9.170 ;
        RECT 5.360 4.420 5.530 9.170 ;
        RECT 7.400 4.420 7.570 9.170 ;
        RECT 9.440 4.420 9.610 9.170 ;
        RECT 11.480 4.420 11.650 9.170 ;
        RECT 13.520 4.420 13.690 9.170 ;
        RECT 15.560 4.420 15.730 9.170 ;
        RECT 17.600 4.420 17.770 9.170 ;
        RECT 19.640 4.420 19.810 9.170 ;
        RECT 21.680 4.420 21.850 9.170 ;
        RECT 23.720 4.420 23.890 9.170 ;
        RECT 25.760 4.420 25.930 9.170 ;
        RECT 27.800 4.420 27.970 9.170 ;
        RECT 29.840 4.420 30.010 9.170 ;
        RECT 31.880 4.420 32.050 9.170 ;
        RECT 33.920 4.420 34.090 9.170 ;
        RECT 35.960 4.420 36.130 9.170 ;
        RECT 38.000 4.420 38.170 9.170 ;
        RECT 40.040 4.420 40.210 9.170 ;
        RECT 42.080 4.420 42.250 9.170 ;
      LAYER met1 ;
        RECT 3.275 1.165 3.535 9.170 ;
        RECT 5.315 1.165 5.575 9.170 ;
        RECT 7.355 1.165 7.615 9.170 ;
        RECT 9.395 1.165 9.655 9.170 ;
        RECT 11.435 1.165 11.695 9.170 ;
        RECT 13.475 1.165 13.735 9.170 ;
        RECT 15.515 1.165 15.775 9.170 ;
        RECT 17.555 1.165 17.815 9.170 ;
        RECT 19.595 1.165 19.855 9.170 ;
        RECT 21.635 1.165 21.895 9.170 ;
        RECT 23.675 1.165 23.935 9.170 ;
        RECT 25.715 1.165 25.975 9.170 ;
        RECT 27.755 1.165 28.015 9.170 ;
        RECT 29.795 1.165 30.055 9.170 ;
        RECT 31.835 1.165 32.095 9.170 ;
        RECT 33.875 1.165 34.135 9.170 ;
        RECT 35.915 1.165 36.175 9.170 ;
        RECT 37.955 1.165 38.215 9.170 ;
        RECT 39.995 1.165 40.255 9.170 ;
        RECT 42.035 1.165 42.295 9.170 ;
      LAYER met2 ;
        RECT 2.205 1.165 43.365 3.165 ;
    END
  END col
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.810 4.420 2.980 9.170 ;
        RECT 3.830 4.420 4.000 9.170 ;
        RECT 4.850 4.420 5.020 9.170 ;
        RECT 5.870 4.420 6.040 9.170 ;
        RECT 6.890 4.420 7.060 9.170 ;
        RECT 7.910 4.420 8.080 9.170 ;
        RECT 8.930 4.420 9.100 9.170 ;
        RECT 9.950 4.420 10.120 9.170 ;
        RECT 10.970 4.420 11.140 9.170 ;
        RECT 11.990 4.420 12.160 9.170 ;
        RECT 13.010 4.420 13.180 9.170 ;
        RECT 14.030 4.420 14.200 9.170 ;
        RECT 15.050 4.420 15.220 9.170 ;
        RECT 16.070 4.420 16.240 9.170 ;
        RECT 17.090 4.420 17.260 9.170 ;
        RECT 18.110 4.420 18.280 9.170 ;
        RECT 19.130 4.420 19.300 9.170 ;
        RECT 20.150 4.420 20.320 9.170 ;
        RECT 21.170 4.420 21.340 9.170 ;
        RECT 22.190 4.420 22.360 9.170 ;
        RECT 23.210 4.420 23.380 9.170 ;
        RECT 24.230 4.420 24.400 9.170 ;
        RECT 25.250 4.420 25.420 9.170 ;
        RECT 26.270 4.420 26.440 9.170 ;
        RECT 27.290 4.420 27.460 9.170 ;
        RECT 28.310 4.420 28.480 9.170 ;
        RECT 29.330 4.420 29.500 9.170 ;
        RECT 30.350 4.420 30.520 9.170 ;
        RECT 31.370 4.420 31.540 9.170 ;
        RECT 32.390 4.420 32.560 9.170 ;
        RECT 33.410 4.420 33.580 9.170 ;
        RECT 34.430 4.420 34.600 9.170 ;
        RECT 35.450 4.420 35.620 9.170 ;
        RECT 36.470 4.420 36.640 9.170 ;
        RECT 37.490 4.420 37.660 9.170 ;
        RECT 38.510 4.420 38.680 9.170 ;
        RECT 39.530 4.420 39.700 9.170 ;
        RECT 40.550 4.420 40.720 9.170 ;
        RECT 41.570 4.420 41.740 9.170 ;
        RECT 42.590 4.420 42.760 9.170 ;
        RECT 44.970 4.385 45.140 7.775 ;
        RECT 45.990 4.385 46.160 7.775 ;
        RECT 47.010 4.385 47.180 7.775 ;
      LAYER met1 ;
        RECT 2.765 4.420 3.025 14.125 ;
        RECT 3.785 4.420 4.045 14.125 ;
        RECT 4.805 4.420 5.065 14.125 ;
        RECT 5.825 4.420 6.085 14.125 ;
        RECT 6.845 4.420 7.105 14.125 ;
        RECT 7.865 4.420 8.125 14.125 ;
        RECT 8.885 4.420 9.145 14.125 ;
        RECT 9.905 4.420 10.165 14.125 ;
        RECT 10.925 4.420 11.185 14.125 ;
        RECT 11.945 4.420 12.205 14.125 ;
        RECT 12.965 4.420 13.225 14.125 ;
        RECT 13.985 4.420 14.245 14.125 ;
        RECT 15.005 4.420 15.265 14.125 ;
        RECT 16.025 4.420 16.285 14.125 ;
        RECT 17.045 4.420 17.305 14.125 ;
        RECT 18.065 4.420 18.325 14.125 ;
        RECT 19.085 4.420 19.345 14.125 ;
        RECT 20.105 4.420 20.365 14.125 ;
        RECT 21.125 4.420 21.385 14.125 ;
        RECT 22.145 4.420 22.405 14.125 ;
        RECT 23.165 4.420 23.425 14.125 ;
        RECT 24.185 4.420 24.445 14.125 ;
        RECT 25.205 4.420 25.465 14.125 ;
        RECT 26.225 4.420 26.485 14.125 ;
        RECT 27.245 4.420 27.505 14.125 ;
        RECT 28.265 4.420 28.525 14.125 ;
        RECT 29.285 4.420 29.545 14.125 ;
        RECT 30.305 4.420 30.565 14.125 ;
        RECT 31.325 4.420 31.585 14.125 ;
        RECT 32.345 4.420 32.605 14.125 ;
        RECT 33.365 4.420 33.625 14.125 ;
        RECT 34.385 4.420 34.645 14.125 ;
        RECT 35.405 4.420 35.665 14.125 ;
        RECT 36.425 4.420 36.685 14.125 ;
        RECT 37.445 4.420 37.705 14.125 ;
        RECT 38.465 4.420 38.725 14.125 ;
        RECT 39.485 4.420 39.745 14.125 ;
        RECT 40.505 4.420 40.765 14.125 ;
        RECT 41.525 4.420 41.785 14.125 ;
        RECT 42.545 4.420 42.805 14.125 ;
        RECT 44.925 4.385 45.185 14.125 ;
        RECT 45.945 4.385 46.205 14.125 ;
        RECT 46.965 4.385 47.225 14.125 ;
      LAYER met2 ;
        RECT 2.205 12.125 47.785 14.125 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.165 3.745 43.005 3.915 ;
      LAYER met1 ;
        RECT 1.185 3.625 1.615 4.035 ;
    END
  END drv1
  PIN drv2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 44.725 3.745 48.825 3.915 ;
      LAYER met1 ;
        RECT 48.375 3.625 48.805 4.035 ;
    END
  END drv2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 44.460 4.385 44.630 7.775 ;
        RECT 45.480 4.385 45.650 7.775 ;
        RECT 46.500 4.385 46.670 7.775 ;
        RECT 47.520 4.385 47.690 7.775 ;
        RECT 0.130 0.210 49.860 0.380 ;
        RECT 0.130 14.910 49.860 15.080 ;
        RECT 0.210 0.210 0.380 15.080 ;
        RECT 49.610 0.210 49.780 15.080 ;
      LAYER met1 ;
        RECT 0.405 0.150 49.585 0.440 ;
        RECT 44.415 0.150 44.675 7.775 ;
        RECT 45.435 0.150 45.695 7.775 ;
        RECT 46.455 0.150 46.715 7.775 ;
        RECT 47.475 0.150 47.735 7.775 ;
    END
  END vss
END tswitch

END LIBRARY
