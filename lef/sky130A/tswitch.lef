VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tswitch
  CLASS BLOCK ;
  FOREIGN tswitch ;
  ORIGIN 0 0 ;
  SIZE 39.900 BY 15.965 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.040 4.555 5.210 9.645 ;
        RECT 7.080 4.555 7.250 9.645 ;
        RECT 9.120 4.555 9.290 9.645 ;
        RECT 11.160 4.555 11.330 9.645 ;
        RECT 13.200 4.555 13.370 9.645 ;
        RECT 15.240 4.555 15.410 9.645 ;
        RECT 17.280 4.555 17.450 9.645 ;
        RECT 19.320 4.555 19.490 9.645 ;
        RECT 21.360 4.555 21.530 9.645 ;
        RECT 23.400 4.555 23.570 9.645 ;
        RECT 25.440 4.555 25.610 9.645 ;
        RECT 27.480 4.555 27.650 9.645 ;
        RECT 29.520 4.555 29.690 9.645 ;
        RECT 31.560 4.555 31.730 9.645 ;
      LAYER met1 ;
        RECT 4.995 4.555 5.255 12.100 ;
        RECT 7.035 4.555 7.295 12.100 ;
        RECT 9.075 4.555 9.335 12.100 ;
        RECT 11.115 4.555 11.375 12.100 ;
        RECT 13.155 4.555 13.415 12.100 ;
        RECT 15.195 4.555 15.455 12.100 ;
        RECT 17.235 4.555 17.495 12.100 ;
        RECT 19.275 4.555 19.535 12.100 ;
        RECT 21.315 4.555 21.575 12.100 ;
        RECT 23.355 4.555 23.615 12.100 ;
        RECT 25.395 4.555 25.655 12.100 ;
        RECT 27.435 4.555 27.695 12.100 ;
        RECT 29.475 4.555 29.735 12.100 ;
        RECT 31.515 4.555 31.775 12.100 ;
      LAYER met2 ;
        RECT 4.945 10.100 31.825 12.100 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.060 4.555 6.230 9.645 ;
        RECT 8.100 4.555 8.270 9.645 ;
        RECT 10.140 4.555 10.310 9.645 ;
        RECT 12.180 4.555 12.350 9.645 ;
        RECT 14.220 4.555 14.390 9.645 ;
        RECT 16.260 4.555 16.430 9.645 ;
        RECT 18.300 4.555 18.470 9.645 ;
        RECT 20.340 4.555 20.510 9.645 ;
        RECT 22.380 4.555 22.550 9.645 ;
        RECT 24.420 4.555 24.590 9.645 ;
        RECT 26.460 4.555 26.630 9.645 ;
        RECT 28.500 4.555 28.670 9.645 ;
        RECT 30.540 4.555 30.710 9.645 ;
      LAYER met1 ;
        RECT 6.015 1.505 6.275 9.645 ;
        RECT 8.055 1.505 8.315 9.645 ;
        RECT 10.095 1.505 10.355 9.645 ;
        RECT 12.135 1.505 12.395 9.645 ;
        RECT 14.175 1.505 14.435 9.645 ;
        RECT 16.215 1.505 16.475 9.645 ;
        RECT 18.255 1.505 18.515 9.645 ;
        RECT 20.295 1.505 20.555 9.645 ;
        RECT 22.335 1.505 22.595 9.645 ;
        RECT 24.375 1.505 24.635 9.645 ;
        RECT 26.415 1.505 26.675 9.645 ;
        RECT 28.455 1.505 28.715 9.645 ;
        RECT 30.495 1.505 30.755 9.645 ;
      LAYER met2 ;
        RECT 4.945 1.505 31.825 3.505 ;
    END
  END col
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.550 4.555 5.720 9.645 ;
        RECT 6.570 4.555 6.740 9.645 ;
        RECT 7.590 4.555 7.760 9.645 ;
        RECT 8.610 4.555 8.780 9.645 ;
        RECT 9.630 4.555 9.800 9.645 ;
        RECT 10.650 4.555 10.820 9.645 ;
        RECT 11.670 4.555 11.840 9.645 ;
        RECT 12.690 4.555 12.860 9.645 ;
        RECT 13.710 4.555 13.880 9.645 ;
        RECT 14.730 4.555 14.900 9.645 ;
        RECT 15.750 4.555 15.920 9.645 ;
        RECT 16.770 4.555 16.940 9.645 ;
        RECT 17.790 4.555 17.960 9.645 ;
        RECT 18.810 4.555 18.980 9.645 ;
        RECT 19.830 4.555 20.000 9.645 ;
        RECT 20.850 4.555 21.020 9.645 ;
        RECT 21.870 4.555 22.040 9.645 ;
        RECT 22.890 4.555 23.060 9.645 ;
        RECT 23.910 4.555 24.080 9.645 ;
        RECT 24.930 4.555 25.100 9.645 ;
        RECT 25.950 4.555 26.120 9.645 ;
        RECT 26.970 4.555 27.140 9.645 ;
        RECT 27.990 4.555 28.160 9.645 ;
        RECT 29.010 4.555 29.180 9.645 ;
        RECT 30.030 4.555 30.200 9.645 ;
        RECT 31.050 4.555 31.220 9.645 ;
        RECT 3.030 3.110 32.430 3.280 ;
        RECT 3.030 10.055 32.430 10.225 ;
        RECT 3.110 3.110 3.280 10.225 ;
        RECT 32.180 3.110 32.350 10.225 ;
        RECT 5.550 9.475 5.720 10.225 ;
        RECT 6.570 9.475 6.740 10.225 ;
        RECT 7.590 9.475 7.760 10.225 ;
        RECT 8.610 9.475 8.780 10.225 ;
        RECT 9.630 9.475 9.800 10.225 ;
        RECT 10.650 9.475 10.820 10.225 ;
        RECT 11.670 9.475 11.840 10.225 ;
        RECT 12.690 9.475 12.860 10.225 ;
        RECT 13.710 9.475 13.880 10.225 ;
        RECT 14.730 9.475 14.900 10.225 ;
        RECT 15.750 9.475 15.920 10.225 ;
        RECT 16.770 9.475 16.940 10.225 ;
        RECT 17.790 9.475 17.960 10.225 ;
        RECT 18.810 9.475 18.980 10.225 ;
        RECT 19.830 9.475 20.000 10.225 ;
        RECT 20.850 9.475 21.020 10.225 ;
        RECT 21.870 9.475 22.040 10.225 ;
        RECT 22.890 9.475 23.060 10.225 ;
        RECT 23.910 9.475 24.080 10.225 ;
        RECT 24.930 9.475 25.100 10.225 ;
        RECT 25.950 9.475 26.120 10.225 ;
        RECT 26.970 9.475 27.140 10.225 ;
        RECT 27.990 9.475 28.160 10.225 ;
        RECT 29.010 9.475 29.180 10.225 ;
        RECT 30.030 9.475 30.200 10.225 ;
        RECT 31.050 9.475 31.220 10.225 ;
        RECT 35.600 4.630 35.770 9.380 ;
        RECT 36.620 4.630 36.790 9.380 ;
      LAYER met1 ;
        RECT 5.505 4.555 5.765 14.500 ;
        RECT 6.525 4.555 6.785 14.500 ;
        RECT 7.545 4.555 7.805 14.500 ;
        RECT 8.565 4.555 8.825 14.500 ;
        RECT 9.585 4.555 9.845 14.500 ;
        RECT 10.605 4.555 10.865 14.500 ;
        RECT 11.625 4.555 11.885 14.500 ;
        RECT 12.645 4.555 12.905 14.500 ;
        RECT 13.665 4.555 13.925 14.500 ;
        RECT 14.685 4.555 14.945 14.500 ;
        RECT 15.705 4.555 15.965 14.500 ;
        RECT 16.725 4.555 16.985 14.500 ;
        RECT 17.745 4.555 18.005 14.500 ;
        RECT 18.765 4.555 19.025 14.500 ;
        RECT 19.785 4.555 20.045 14.500 ;
        RECT 20.805 4.555 21.065 14.500 ;
        RECT 21.825 4.555 22.085 14.500 ;
        RECT 22.845 4.555 23.105 14.500 ;
        RECT 23.865 4.555 24.125 14.500 ;
        RECT 24.885 4.555 25.145 14.500 ;
        RECT 25.905 4.555 26.165 14.500 ;
        RECT 26.925 4.555 27.185 14.500 ;
        RECT 27.945 4.555 28.205 14.500 ;
        RECT 28.965 4.555 29.225 14.500 ;
        RECT 29.985 4.555 30.245 14.500 ;
        RECT 31.005 4.555 31.265 14.500 ;
        RECT 35.555 4.630 35.815 14.500 ;
        RECT 36.575 4.630 36.835 14.500 ;
      LAYER met2 ;
        RECT 4.945 12.500 37.395 14.500 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.905 3.985 31.465 4.155 ;
      LAYER met1 ;
        RECT 3.925 3.865 4.355 4.275 ;
    END
  END drv1
  PIN drv2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 35.355 3.985 38.435 4.155 ;
      LAYER met1 ;
        RECT 37.985 3.865 38.415 4.275 ;
    END
  END drv2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 35.090 4.630 35.260 9.380 ;
        RECT 36.110 4.630 36.280 9.380 ;
        RECT 37.130 4.630 37.300 9.380 ;
        RECT 0.130 0.210 39.770 0.380 ;
        RECT 0.130 15.585 39.770 15.755 ;
        RECT 0.210 0.210 0.380 15.755 ;
        RECT 39.520 0.210 39.690 15.755 ;
      LAYER met1 ;
        RECT 0.405 0.150 39.495 0.440 ;
        RECT 35.045 0.150 35.305 9.380 ;
        RECT 36.065 0.150 36.325 9.380 ;
        RECT 37.085 0.150 37.345 9.380 ;
    END
  END vss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 2.015 2.095 33.445 2.265 ;
        RECT 2.015 11.070 33.445 11.240 ;
        RECT 2.095 2.095 2.265 11.240 ;
        RECT 33.195 2.095 33.365 11.240 ;
      LAYER met1 ;
        RECT 2.035 2.290 2.325 11.045 ;
    END
  END vdd
END tswitch

END LIBRARY
