VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tswitch
  CLASS BLOCK ;
  FOREIGN tswitch ;
  ORIGIN 0 0 ;
  SIZE 55.200 BY 15.790 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.040 4.640 5.210 9.390 ;
        RECT 7.080 4.640 7.250 9.390 ;
        RECT 9.120 4.640 9.290 9.390 ;
        RECT 11.160 4.640 11.330 9.390 ;
        RECT 13.200 4.640 13.370 9.390 ;
        RECT 15.240 4.640 15.410 9.390 ;
        RECT 17.280 4.640 17.450 9.390 ;
        RECT 19.320 4.640 19.490 9.390 ;
        RECT 21.360 4.640 21.530 9.390 ;
        RECT 23.400 4.640 23.570 9.390 ;
        RECT 25.440 4.640 25.610 9.390 ;
        RECT 27.480 4.640 27.650 9.390 ;
        RECT 29.520 4.640 29.690 9.390 ;
        RECT 31.560 4.640 31.730 9.390 ;
        RECT 33.600 4.640 33.770 9.390 ;
        RECT 35.640 4.640 35.810 9.390 ;
        RECT 37.680 4.640 37.850 9.390 ;
        RECT 39.720 4.640 39.890 9.390 ;
        RECT 41.760 4.640 41.930 9.390 ;
        RECT 43.800 4.640 43.970 9.390 ;
        RECT 45.840 4.640 46.010 9.390 ;
      LAYER met1 ;
        RECT 4.995 4.640 5.255 11.925 ;
        RECT 7.035 4.640 7.295 11.925 ;
        RECT 9.075 4.640 9.335 11.925 ;
        RECT 11.115 4.640 11.375 11.925 ;
        RECT 13.155 4.640 13.415 11.925 ;
        RECT 15.195 4.640 15.455 11.925 ;
        RECT 17.235 4.640 17.495 11.925 ;
        RECT 19.275 4.640 19.535 11.925 ;
        RECT 21.315 4.640 21.575 11.925 ;
        RECT 23.355 4.640 23.615 11.925 ;
        RECT 25.395 4.640 25.655 11.925 ;
        RECT 27.435 4.640 27.695 11.925 ;
        RECT 29.475 4.640 29.735 11.925 ;
        RECT 31.515 4.640 31.775 11.925 ;
        RECT 33.555 4.640 33.815 11.925 ;
        RECT 35.595 4.640 35.855 11.925 ;
        RECT 37.635 4.640 37.895 11.925 ;
        RECT 39.675 4.640 39.935 11.925 ;
        RECT 41.715 4.640 41.975 11.925 ;
        RECT 43.755 4.640 44.015 11.925 ;
        RECT 45.795 4.640 46.055 11.925 ;
      LAYER met2 ;
        RECT 4.945 9.925 46.105 11.925 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.060 4.640 6.230 9.390 ;
        RECT 8.100 4.640 8.270 9.390 ;
        RECT 10.140 4.640 10.310 9.390 ;
        RECT 12.180 4.640 12.350 9.390 ;
        RECT 14.220 4.640 14.390 9.390 ;
        RECT 16.260 4.640 16.430 9.390 ;
        RECT 18.300 4.640 18.470 9.390 ;
        RECT 20.340 4.640 20.510 9.390 ;
        RECT 22.380 4.640 22.550 9.390 ;
        RECT 24.420 4.640 24.590 9.390 ;
        RECT 26.460 4.640 26.630 9.390 ;
        RECT 28.500 4.640 28.670 9.390 ;
        RECT 30.540 4.640 30.710 9.390 ;
        RECT 32.580 4.640 32.750 9.390 ;
        RECT 34.620 4.640 34.790 9.390 ;
        RECT 36.660 4.640 36.830 9.390 ;
        RECT 38.700 4.640 38.870 9.390 ;
        RECT 40.740 4.640 40.910 9.390 ;
        RECT 42.780 4.640 42.950 9.390 ;
        RECT 44.820 4.640 44.990 9.390 ;
      LAYER met1 ;
        RECT 6.015 1.505 6.275 9.390 ;
        RECT 8.055 1.505 8.315 9.390 ;
        RECT 10.095 1.505 10.355 9.390 ;
        RECT 12.135 1.505 12.395 9.390 ;
        RECT 14.175 1.505 14.435 9.390 ;
        RECT 16.215 1.505 16.475 9.390 ;
        RECT 18.255 1.505 18.515 9.390 ;
        RECT 20.295 1.505 20.555 9.390 ;
        RECT 22.335 1.505 22.595 9.390 ;
        RECT 24.375 1.505 24.635 9.390 ;
        RECT 26.415 1.505 26.675 9.390 ;
        RECT 28.455 1.505 28.715 9.390 ;
        RECT 30.495 1.505 30.755 9.390 ;
        RECT 32.535 1.505 32.795 9.390 ;
        RECT 34.575 1.505 34.835 9.390 ;
        RECT 36.615 1.505 36.875 9.390 ;
        RECT 38.655 1.505 38.915 9.390 ;
        RECT 40.695 1.505 40.955 9.390 ;
        RECT 42.735 1.505 42.995 9.390 ;
        RECT 44.775 1.505 45.035 9.390 ;
      LAYER met2 ;
        RECT 4.945 1.505 46.105 3.505 ;
    END
  END col
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.550 4.640 5.720 9.390 ;
        RECT 6.570 4.640 6.740 9.390 ;
        RECT 7.590 4.640 7.760 9.390 ;
        RECT 8.610 4.640 8.780 9.390 ;
        RECT 9.630 4.640 9.800 9.390 ;
        RECT 10.650 4.640 10.820 9.390 ;
        RECT 11.670 4.640 11.840 9.390 ;
        RECT 12.690 4.640 12.860 9.390 ;
        RECT 13.710 4.640 13.880 9.390 ;
        RECT 14.730 4.640 14.900 9.390 ;
        RECT 15.750 4.640 15.920 9.390 ;
        RECT 16.770 4.640 16.940 9.390 ;
        RECT 17.790 4.640 17.960 9.390 ;
        RECT 18.810 4.640 18.980 9.390 ;
        RECT 19.830 4.640 20.000 9.390 ;
        RECT 20.850 4.640 21.020 9.390 ;
        RECT 21.870 4.640 22.040 9.390 ;
        RECT 22.890 4.640 23.060 9.390 ;
        RECT 23.910 4.640 24.080 9.390 ;
        RECT 24.930 4.640 25.100 9.390 ;
        RECT 25.950 4.640 26.120 9.390 ;
        RECT 26.970 4.640 27.140 9.390 ;
        RECT 27.990 4.640 28.160 9.390 ;
        RECT 29.010 4.640 29.180 9.390 ;
        RECT 30.030 4.640 30.200 9.390 ;
        RECT 31.050 4.640 31.220 9.390 ;
        RECT 32.070 4.640 32.240 9.390 ;
        RECT 33.090 4.640 33.260 9.390 ;
        RECT 34.110 4.640 34.280 9.390 ;
        RECT 35.130 4.640 35.300 9.390 ;
        RECT 36.150 4.640 36.320 9.390 ;
        RECT 37.170 4.640 37.340 9.390 ;
        RECT 38.190 4.640 38.360 9.390 ;
        RECT 39.210 4.640 39.380 9.390 ;
        RECT 40.230 4.640 40.400 9.390 ;
        RECT 41.250 4.640 41.420 9.390 ;
        RECT 42.270 4.640 42.440 9.390 ;
        RECT 43.290 4.640 43.460 9.390 ;
        RECT 44.310 4.640 44.480 9.390 ;
        RECT 45.330 4.640 45.500 9.390 ;
        RECT 3.030 3.110 46.710 3.280 ;
        RECT 3.030 9.880 46.710 10.050 ;
        RECT 3.110 3.110 3.280 10.050 ;
        RECT 46.460 3.110 46.630 10.050 ;
        RECT 5.550 9.220 5.720 10.050 ;
        RECT 6.570 9.220 6.740 10.050 ;
        RECT 7.590 9.220 7.760 10.050 ;
        RECT 8.610 9.220 8.780 10.050 ;
        RECT 9.630 9.220 9.800 10.050 ;
        RECT 10.650 9.220 10.820 10.050 ;
        RECT 11.670 9.220 11.840 10.050 ;
        RECT 12.690 9.220 12.860 10.050 ;
        RECT 13.710 9.220 13.880 10.050 ;
        RECT 14.730 9.220 14.900 10.050 ;
        RECT 15.750 9.220 15.920 10.050 ;
        RECT 16.770 9.220 16.940 10.050 ;
        RECT 17.790 9.220 17.960 10.050 ;
        RECT 18.810 9.220 18.980 10.050 ;
        RECT 19.830 9.220 20.000 10.050 ;
        RECT 20.850 9.220 21.020 10.050 ;
        RECT 21.870 9.220 22.040 10.050 ;
        RECT 22.890 9.220 23.060 10.050 ;
        RECT 23.910 9.220 24.080 10.050 ;
        RECT 24.930 9.220 25.100 10.050 ;
        RECT 25.950 9.220 26.120 10.050 ;
        RECT 26.970 9.220 27.140 10.050 ;
        RECT 27.990 9.220 28.160 10.050 ;
        RECT 29.010 9.220 29.180 10.050 ;
        RECT 30.030 9.220 30.200 10.050 ;
        RECT 31.050 9.220 31.220 10.050 ;
        RECT 32.070 9.220 32.240 10.050 ;
        RECT 33.090 9.220 33.260 10.050 ;
        RECT 34.110 9.220 34.280 10.050 ;
        RECT 35.130 9.220 35.300 10.050 ;
        RECT 36.150 9.220 36.320 10.050 ;
        RECT 37.170 9.220 37.340 10.050 ;
        RECT 38.190 9.220 38.360 10.050 ;
        RECT 39.210 9.220 39.380 10.050 ;
        RECT 40.230 9.220 40.400 10.050 ;
        RECT 41.250 9.220 41.420 10.050 ;
        RECT 42.270 9.220 42.440 10.050 ;
        RECT 43.290 9.220 43.460 10.050 ;
        RECT 44.310 9.220 44.480 10.050 ;
        RECT 45.330 9.220 45.500 10.050 ;
        RECT 49.880 4.605 50.050 8.675 ;
        RECT 50.900 4.605 51.070 8.675 ;
        RECT 51.920 4.605 52.090 8.675 ;
      LAYER met1 ;
        RECT 5.505 4.640 5.765 14.325 ;
        RECT 6.525 4.640 6.785 14.325 ;
        RECT 7.545 4.640 7.805 14.325 ;
        RECT 8.565 4.640 8.825 14.325 ;
        RECT 9.585 4.640 9.845 14.325 ;
        RECT 10.605 4.640 10.865 14.325 ;
        RECT 11.625 4.640 11.885 14.325 ;
        RECT 12.645 4.640 12.905 14.325 ;
        RECT 13.665 4.640 13.925 14.325 ;
        RECT 14.685 4.640 14.945 14.325 ;
        RECT 15.705 4.640 15.965 14.325 ;
        RECT 16.725 4.640 16.985 14.325 ;
        RECT 17.745 4.640 18.005 14.325 ;
        RECT 18.765 4.640 19.025 14.325 ;
        RECT 19.785 4.640 20.045 14.325 ;
        RECT 20.805 4.640 21.065 14.325 ;
        RECT 21.825 4.640 22.085 14.325 ;
        RECT 22.845 4.640 23.105 14.325 ;
        RECT 23.865 4.640 24.125 14.325 ;
        RECT 24.885 4.640 25.145 14.325 ;
        RECT 25.905 4.640 26.165 14.325 ;
        RECT 26.925 4.640 27.185 14.325 ;
        RECT 27.945 4.640 28.205 14.325 ;
        RECT 28.965 4.640 29.225 14.325 ;
        RECT 29.985 4.640 30.245 14.325 ;
        RECT 31.005 4.640 31.265 14.325 ;
        RECT 32.025 4.640 32.285 14.325 ;
        RECT 33.045 4.640 33.305 14.325 ;
        RECT 34.065 4.640 34.325 14.325 ;
        RECT 35.085 4.640 35.345 14.325 ;
        RECT 36.105 4.640 36.365 14.325 ;
        RECT 37.125 4.640 37.385 14.325 ;
        RECT 38.145 4.640 38.405 14.325 ;
        RECT 39.165 4.640 39.425 14.325 ;
        RECT 40.185 4.640 40.445 14.325 ;
        RECT 41.205 4.640 41.465 14.325 ;
        RECT 42.225 4.640 42.485 14.325 ;
        RECT 43.245 4.640 43.505 14.325 ;
        RECT 44.265 4.640 44.525 14.325 ;
        RECT 45.285 4.640 45.545 14.325 ;
        RECT 49.835 4.605 50.095 14.325 ;
        RECT 50.855 4.605 51.115 14.325 ;
        RECT 51.875 4.605 52.135 14.325 ;
      LAYER met2 ;
        RECT 4.945 12.325 52.695 14.325 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.905 3.985 45.745 4.155 ;
      LAYER met1 ;
        RECT 3.925 3.865 4.355 4.275 ;
    END
  END drv1
  PIN drv2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 49.635 3.985 53.735 4.155 ;
      LAYER met1 ;
        RECT 53.285 3.865 53.715 4.275 ;
    END
  END drv2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 49.370 4.605 49.540 8.675 ;
        RECT 50.390 4.605 50.560 8.675 ;
        RECT 51.410 4.605 51.580 8.675 ;
        RECT 52.430 4.605 52.600 8.675 ;
        RECT 0.130 0.210 55.070 0.380 ;
        RECT 0.130 15.410 55.070 15.580 ;
        RECT 0.210 0.210 0.380 15.580 ;
        RECT 54.820 0.210 54.990 15.580 ;
      LAYER met1 ;
        RECT 0.405 0.150 54.795 0.440 ;
        RECT 49.325 0.150 49.585 8.675 ;
        RECT 50.345 0.150 50.605 8.675 ;
        RECT 51.365 0.150 51.625 8.675 ;
        RECT 52.385 0.150 52.645 8.675 ;
    END
  END vss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 2.015 2.095 47.725 2.265 ;
        RECT 2.015 10.895 47.725 11.065 ;
        RECT 2.095 2.095 2.265 11.065 ;
        RECT 47.475 2.095 47.645 11.065 ;
      LAYER met1 ;
        RECT 2.035 2.290 2.325 10.870 ;
    END
  END vdd
END tswitch

END LIBRARY
