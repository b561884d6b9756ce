VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tswitch
  CLASS BLOCK ;
  FOREIGN tswitch ;
  ORIGIN 0 0 ;
  SIZE 23.840 BY 14.460 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.520 4.270 2.680 8.270 ;
        RECT 4.560 4.270 4.720 8.270 ;
        RECT 6.600 4.270 6.760 8.270 ;
        RECT 8.640 4.270 8.800 8.270 ;
        RECT 10.680 4.270 10.840 8.270 ;
        RECT 12.720 4.270 12.880 8.270 ;
        RECT 14.760 4.270 14.920 8.270 ;
        RECT 16.800 4.270 16.960 8.270 ;
        RECT 18.840 4.270 19.000 8.270 ;
        RECT 2.470 4.270 2.730 10.670 ;
        RECT 4.510 4.270 4.770 10.670 ;
        RECT 6.550 4.270 6.810 10.670 ;
        RECT 8.590 4.270 8.850 10.670 ;
        RECT 10.630 4.270 10.890 10.670 ;
        RECT 12.670 4.270 12.930 10.670 ;
        RECT 14.710 4.270 14.970 10.670 ;
        RECT 16.750 4.270 17.010 10.670 ;
        RECT 18.790 4.270 19.050 10.670 ;
      LAYER Metal2 ;
        RECT 2.450 8.670 19.070 10.670 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.540 4.270 3.700 8.270 ;
        RECT 5.580 4.270 5.740 8.270 ;
        RECT 7.620 4.270 7.780 8.270 ;
        RECT 9.660 4.270 9.820 8.270 ;
        RECT 11.700 4.270 11.860 8.270 ;
        RECT 13.740 4.270 13.900 8.270 ;
        RECT 15.780 4.270 15.940 8.270 ;
        RECT 17.820 4.270 17.980 8.270 ;
        RECT 3.490 1.390 3.750 8.270 ;
        RECT 5.530 1.390 5.790 8.270 ;
        RECT 7.570 1.390 7.830 8.270 ;
        RECT 9.610 1.390 9.870 8.270 ;
        RECT 11.650 1.390 11.910 8.270 ;
        RECT 13.690 1.390 13.950 8.270 ;
        RECT 15.730 1.390 15.990 8.270 ;
        RECT 17.770 1.390 18.030 8.270 ;
      LAYER Metal2 ;
        RECT 2.450 1.390 19.070 3.390 ;
    END
  END col
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.030 4.270 3.190 8.270 ;
        RECT 4.050 4.270 4.210 8.270 ;
        RECT 5.070 4.270 5.230 8.270 ;
        RECT 6.090 4.270 6.250 8.270 ;
        RECT 7.110 4.270 7.270 8.270 ;
        RECT 8.130 4.270 8.290 8.270 ;
        RECT 9.150 4.270 9.310 8.270 ;
        RECT 10.170 4.270 10.330 8.270 ;
        RECT 11.190 4.270 11.350 8.270 ;
        RECT 12.210 4.270 12.370 8.270 ;
        RECT 13.230 4.270 13.390 8.270 ;
        RECT 14.250 4.270 14.410 8.270 ;
        RECT 15.270 4.270 15.430 8.270 ;
        RECT 16.290 4.270 16.450 8.270 ;
        RECT 17.310 4.270 17.470 8.270 ;
        RECT 18.330 4.270 18.490 8.270 ;
        RECT 20.650 4.270 20.810 8.270 ;
        RECT 2.980 4.270 3.240 13.070 ;
        RECT 4.000 4.270 4.260 13.070 ;
        RECT 5.020 4.270 5.280 13.070 ;
        RECT 6.040 4.270 6.300 13.070 ;
        RECT 7.060 4.270 7.320 13.070 ;
        RECT 8.080 4.270 8.340 13.070 ;
        RECT 9.100 4.270 9.360 13.070 ;
        RECT 10.120 4.270 10.380 13.070 ;
        RECT 11.140 4.270 11.400 13.070 ;
        RECT 12.160 4.270 12.420 13.070 ;
        RECT 13.180 4.270 13.440 13.070 ;
        RECT 14.200 4.270 14.460 13.070 ;
        RECT 15.220 4.270 15.480 13.070 ;
        RECT 16.240 4.270 16.500 13.070 ;
        RECT 17.260 4.270 17.520 13.070 ;
        RECT 18.280 4.270 18.540 13.070 ;
        RECT 20.600 4.270 20.860 13.070 ;
      LAYER Metal2 ;
        RECT 2.450 11.070 21.390 13.070 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.410 3.740 1.770 4.140 ;
    END
  END drv1
  PIN drv2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.070 3.740 22.430 4.140 ;
    END
  END drv2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 20.140 4.270 20.300 8.270 ;
        RECT 21.160 4.270 21.320 8.270 ;
        RECT 0.080 0.080 23.760 0.340 ;
        RECT 0.080 14.120 23.760 14.380 ;
        RECT 0.080 0.080 0.340 14.380 ;
        RECT 23.500 0.080 23.760 14.380 ;
        RECT 20.090 0.080 20.350 8.270 ;
        RECT 21.110 0.080 21.370 8.270 ;
    END
  END vss
END tswitch

END LIBRARY
