VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tswitch
  CLASS BLOCK ;
  FOREIGN tswitch ;
  ORIGIN 0 0 ;
  SIZE 55.200 BY 15.830 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.040 4.660 5.210 9.410 ;
        RECT 7.080 4.660 7.250 9.410 ;
        RECT 9.120 4.660 9.290 9.410 ;
        RECT 11.160 4.660 11.330 9.410 ;
        RECT 13.200 4.660 13.370 9.410 ;
        RECT 15.240 4.660 15.410 9.410 ;
        RECT 17.280 4.660 17.450 9.410 ;
        RECT 19.320 4.660 19.490 9.410 ;
        RECT 21.360 4.660 21.530 9.410 ;
        RECT 23.400 4.660 23.570 9.410 ;
        RECT 25.440 4.660 25.610 9.410 ;
        RECT 27.480 4.660 27.650 9.410 ;
        RECT 29.520 4.660 29.690 9.410 ;
        RECT 31.560 4.660 31.730 9.410 ;
        RECT 33.600 4.660 33.770 9.410 ;
        RECT 35.640 4.660 35.810 9.410 ;
        RECT 37.680 4.660 37.850 9.410 ;
        RECT 39.720 4.660 39.890 9.410 ;
        RECT 41.760 4.660 41.930 9.410 ;
        RECT 43.800 4.660 43.970 9.410 ;
        RECT 45.840 4.660 46.010 9.410 ;
      LAYER met1 ;
        RECT 4.995 4.660 5.255 11.965 ;
        RECT 7.035 4.660 7.295 11.965 ;
        RECT 9.075 4.660 9.335 11.965 ;
        RECT 11.115 4.660 11.375 11.965 ;
        RECT 13.155 4.660 13.415 11.965 ;
        RECT 15.195 4.660 15.455 11.965 ;
        RECT 17.235 4.660 17.495 11.965 ;
        RECT 19.275 4.660 19.535 11.965 ;
        RECT 21.315 4.660 21.575 11.965 ;
        RECT 23.355 4.660 23.615 11.965 ;
        RECT 25.395 4.660 25.655 11.965 ;
        RECT 27.435 4.660 27.695 11.965 ;
        RECT 29.475 4.660 29.735 11.965 ;
        RECT 31.515 4.660 31.775 11.965 ;
        RECT 33.555 4.660 33.815 11.965 ;
        RECT 35.595 4.660 35.855 11.965 ;
        RECT 37.635 4.660 37.895 11.965 ;
        RECT 39.675 4.660 39.935 11.965 ;
        RECT 41.715 4.660 41.975 11.965 ;
        RECT 43.755 4.660 44.015 11.965 ;
        RECT 45.795 4.660 46.055 11.965 ;
      LAYER met2 ;
        RECT 4.945 9.965 46.105 11.965 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.060 4.660 6.230 9.410 ;
        RECT 8.100 4.660 8.270 9.410 ;
        RECT 10.140 4.660 10.310 9.410 ;
        RECT 12.180 4.660 12.350 9.410 ;
        RECT 14.220 4.660 14.390 9.410 ;
        RECT 16.260 4.660 16.430 9.410 ;
        RECT 18.300 4.660 18.470 9.410 ;
        RECT 20.340 4.660 20.510 9.410 ;
        RECT 22.380 4.660 22.550 9.410 ;
        RECT 24.420 4.660 24.590 9.410 ;
        RECT 26.460 4.660 26.630 9.410 ;
        RECT 28.500 4.660 28.670 9.410 ;
        RECT 30.540 4.660 30.710 9.410 ;
        RECT 32.580 4.660 32.750 9.410 ;
        RECT 34.620 4.660 34.790 9.410 ;
        RECT 36.660 4.660 36.830 9.410 ;
        RECT 38.700 4.660 38.870 9.410 ;
        RECT 40.740 4.660 40.910 9.410 ;
        RECT 42.780 4.660 42.950 9.410 ;
        RECT 44.820 4.660 44.990 9.410 ;
      LAYER met1 ;
        RECT 6.015 1.505 6.275 9.410 ;
        RECT 8.055 1.505 8.315 9.410 ;
        RECT 10.095 1.505 10.355 9.410 ;
        RECT 12.135 1.505 12.395 9.410 ;
        RECT 14.175 1.505 14.435 9.410 ;
        RECT 16.215 1.505 16.475 9.410 ;
        RECT 18.255 1.505 18.515 9.410 ;
        RECT 20.295 1.505 20.555 9.410 ;
        RECT 22.335 1.505 22.595 9.410 ;
        RECT 24.375 1.505 24.635 9.410 ;
        RECT 26.415 1.505 26.675 9.410 ;
        RECT 28.455 1.505 28.715 9.410 ;
        RECT 30.495 1.505 30.755 9.410 ;
        RECT 32.535 1.505 32.795 9.410 ;
        RECT 34.575 1.505 34.835 9.410 ;
        RECT 36.615 1.505 36.875 9.410 ;
        RECT 38.655 1.505 38.915 9.410 ;
        RECT 40.695 1.505 40.955 9.410 ;
        RECT 42.735 1.505 42.995 9.410 ;
        RECT 44.775 1.505 45.035 9.410 ;
      LAYER met2 ;
        RECT 4.945 1.505 46.105 3.505 ;
    END
  END col
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.550 4.660 5.720 9.410 ;
        RECT 6.570 4.660 6.740 9.410 ;
        RECT 7.590 4.660 7.760 9.410 ;
        RECT 8.610 4.660 8.780 9.410 ;
        RECT 9.630 4.660 9.800 9.410 ;
        RECT 10.650 4.660 10.820 9.410 ;
        RECT 11.670 4.660 11.840 9.410 ;
        RECT 12.690 4.660 12.860 9.410 ;
        RECT 13.710 4.660 13.880 9.410 ;
        RECT 14.730 4.660 14.900 9.410 ;
        RECT 15.750 4.660 15.920 9.410 ;
        RECT 16.770 4.660 16.940 9.410 ;
        RECT 17.790 4.660 17.960 9.410 ;
        RECT 18.810 4.660 18.980 9.410 ;
        RECT 19.830 4.660 20.000 9.410 ;
        RECT 20.850 4.660 21.020 9.410 ;
        RECT 21.870 4.660 22.040 9.410 ;
        RECT 22.890 4.660 23.060 9.410 ;
        RECT 23.910 4.660 24.080 9.410 ;
        RECT 24.930 4.660 25.100 9.410 ;
        RECT 25.950 4.660 26.120 9.410 ;
        RECT 26.970 4.660 27.140 9.410 ;
        RECT 27.990 4.660 28.160 9.410 ;
        RECT 29.010 4.660 29.180 9.410 ;
        RECT 30.030 4.660 30.200 9.410 ;
        RECT 31.050 4.660 31.220 9.410 ;
        RECT 32.070 4.660 32.240 9.410 ;
        RECT 33.090 4.660 33.260 9.410 ;
        RECT 34.110 4.660 34.280 9.410 ;
        RECT 35.130 4.660 35.300 9.410 ;
        RECT 36.150 4.660 36.320 9.410 ;
        RECT 37.170 4.660 37.340 9.410 ;
        RECT 38.190 4.660 38.360 9.410 ;
        RECT 39.210 4.660 39.380 9.410 ;
        RECT 40.230 4.660 40.400 9.410 ;
        RECT 41.250 4.660 41.420 9.410 ;
        RECT 42.270 4.660 42.440 9.410 ;
        RECT 43.290 4.660 43.460 9.410 ;
        RECT 44.310 4.660 44.480 9.410 ;
        RECT 45.330 4.660 45.500 9.410 ;
        RECT 3.030 3.110 46.710 3.280 ;
        RECT 3.030 9.920 46.710 10.090 ;
        RECT 3.110 3.110 3.280 10.090 ;
        RECT 46.460 3.110 46.630 10.090 ;
        RECT 5.550 9.240 5.720 10.090 ;
        RECT 6.570 9.240 6.740 10.090 ;
        RECT 7.590 9.240 7.760 10.090 ;
        RECT 8.610 9.240 8.780 10.090 ;
        RECT 9.630 9.240 9.800 10.090 ;
        RECT 10.650 9.240 10.820 10.090 ;
        RECT 11.670 9.240 11.840 10.090 ;
        RECT 12.690 9.240 12.860 10.090 ;
        RECT 13.710 9.240 13.880 10.090 ;
        RECT 14.730 9.240 14.900 10.090 ;
        RECT 15.750 9.240 15.920 10.090 ;
        RECT 16.770 9.240 16.940 10.090 ;
        RECT 17.790 9.240 17.960 10.090 ;
        RECT 18.810 9.240 18.980 10.090 ;
        RECT 19.830 9.240 20.000 10.090 ;
        RECT 20.850 9.240 21.020 10.090 ;
        RECT 21.870 9.240 22.040 10.090 ;
        RECT 22.890 9.240 23.060 10.090 ;
        RECT 23.910 9.240 24.080 10.090 ;
        RECT 24.930 9.240 25.100 10.090 ;
        RECT 25.950 9.240 26.120 10.090 ;
        RECT 26.970 9.240 27.140 10.090 ;
        RECT 27.990 9.240 28.160 10.090 ;
        RECT 29.010 9.240 29.180 10.090 ;
        RECT 30.030 9.240 30.200 10.090 ;
        RECT 31.050 9.240 31.220 10.090 ;
        RECT 32.070 9.240 32.240 10.090 ;
        RECT 33.090 9.240 33.260 10.090 ;
        RECT 34.110 9.240 34.280 10.090 ;
        RECT 35.130 9.240 35.300 10.090 ;
        RECT 36.150 9.240 36.320 10.090 ;
        RECT 37.170 9.240 37.340 10.090 ;
        RECT 38.190 9.240 38.360 10.090 ;
        RECT 39.210 9.240 39.380 10.090 ;
        RECT 40.230 9.240 40.400 10.090 ;
        RECT 41.250 9.240 41.420 10.090 ;
        RECT 42.270 9.240 42.440 10.090 ;
        RECT 43.290 9.240 43.460 10.090 ;
        RECT 44.310 9.240 44.480 10.090 ;
        RECT 45.330 9.240 45.500 10.090 ;
        RECT 49.880 4.625 50.050 8.015 ;
        RECT 50.900 4.625 51.070 8.015 ;
        RECT 51.920 4.625 52.090 8.015 ;
      LAYER met1 ;
        RECT 5.505 4.660 5.765 14.365 ;
        RECT 6.525 4.660 6.785 14.365 ;
        RECT 7.545 4.660 7.805 14.365 ;
        RECT 8.565 4.660 8.825 14.365 ;
        RECT 9.585 4.660 9.845 14.365 ;
        RECT 10.605 4.660 10.865 14.365 ;
        RECT 11.625 4.660 11.885 14.365 ;
        RECT 12.645 4.660 12.905 14.365 ;
        RECT 13.665 4.660 13.925 14.365 ;
        RECT 14.685 4.660 14.945 14.365 ;
        RECT 15.705 4.660 15.965 14.365 ;
        RECT 16.725 4.660 16.985 14.365 ;
        RECT 17.745 4.660 18.005 14.365 ;
        RECT 18.765 4.660 19.025 14.365 ;
        RECT 19.785 4.660 20.045 14.365 ;
        RECT 20.805 4.660 21.065 14.365 ;
        RECT 21.825 4.660 22.085 14.365 ;
        RECT 22.845 4.660 23.105 14.365 ;
        RECT 23.865 4.660 24.125 14.365 ;
        RECT 24.885 4.660 25.145 14.365 ;
        RECT 25.905 4.660 26.165 14.365 ;
        RECT 26.925 4.660 27.185 14.365 ;
        RECT 27.945 4.660 28.205 14.365 ;
        RECT 28.965 4.660 29.225 14.365 ;
        RECT 29.985 4.660 30.245 14.365 ;
        RECT 31.005 4.660 31.265 14.365 ;
        RECT 32.025 4.660 32.285 14.365 ;
        RECT 33.045 4.660 33.305 14.365 ;
        RECT 34.065 4.660 34.325 14.365 ;
        RECT 35.085 4.660 35.345 14.365 ;
        RECT 36.105 4.660 36.365 14.365 ;
        RECT 37.125 4.660 37.385 14.365 ;
        RECT 38.145 4.660 38.405 14.365 ;
        RECT 39.165 4.660 39.425 14.365 ;
        RECT 40.185 4.660 40.445 14.365 ;
        RECT 41.205 4.660 41.465 14.365 ;
        RECT 42.225 4.660 42.485 14.365 ;
        RECT 43.245 4.660 43.505 14.365 ;
        RECT 44.265 4.660 44.525 14.365 ;
        RECT 45.285 4.660 45.545 14.365 ;
        RECT 49.835 4.625 50.095 14.365 ;
        RECT 50.855 4.625 51.115 14.365 ;
        RECT 51.875 4.625 52.135 14.365 ;
      LAYER met2 ;
        RECT 4.945 12.365 52.695 14.365 ;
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
        RECT 49.370 4.625 49.540 8.015 ;
        RECT 50.390 4.625 50.560 8.015 ;
        RECT 51.410 4.625 51.580 8.015 ;
        RECT 52.430 4.625 52.600 8.015 ;
        RECT 0.130 0.210 55.070 0.380 ;
        RECT 0.130 15.450 55.070 15.620 ;
        RECT 0.210 0.210 0.380 15.620 ;
        RECT 54.820 0.210 54.990 15.620 ;
      LAYER met1 ;
        RECT 0.405 0.150 54.795 0.440 ;
        RECT 49.325 0.150 49.585 8.015 ;
        RECT 50.345 0.150 50.605 8.015 ;
        RECT 51.365 0.150 51.625 8.015 ;
        RECT 52.385 0.150 52.645 8.015 ;
    END
  END vss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 2.015 2.095 47.725 2.265 ;
        RECT 2.015 10.935 47.725 11.105 ;
        RECT 2.095 2.095 2.265 11.105 ;
        RECT 47.475 2.095 47.645 11.105 ;
      LAYER met1 ;
        RECT 2.035 2.290 2.325 10.910 ;
    END
  END vdd
END tswitch

END LIBRARY
