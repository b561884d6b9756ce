VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tswitch
  CLASS BLOCK ;
  FOREIGN tswitch ;
  ORIGIN 0 0 ;
  SIZE 23.740 BY 11.440 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.820 3.570 1.980 7.570 ;
        RECT 2.840 3.570 3.000 7.570 ;
        RECT 3.860 3.570 4.020 7.570 ;
        RECT 4.880 3.570 5.040 7.570 ;
        RECT 5.900 3.570 6.060 7.570 ;
        RECT 6.920 3.570 7.080 7.570 ;
        RECT 7.940 3.570 8.100 7.570 ;
        RECT 8.960 3.570 9.120 7.570 ;
        RECT 9.980 3.570 10.140 7.570 ;
        RECT 1.770 3.570 2.030 10.350 ;
        RECT 2.790 3.570 3.050 10.350 ;
        RECT 3.810 3.570 4.070 10.350 ;
        RECT 4.830 3.570 5.090 10.350 ;
        RECT 5.850 3.570 6.110 10.350 ;
        RECT 6.870 3.570 7.130 10.350 ;
        RECT 7.890 3.570 8.150 10.350 ;
        RECT 8.910 3.570 9.170 10.350 ;
        RECT 9.930 3.570 10.190 10.350 ;
      LAYER Metal2 ;
        RECT 1.750 8.350 10.210 10.350 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.280 3.570 11.440 7.570 ;
        RECT 12.300 3.570 12.460 7.570 ;
        RECT 13.320 3.570 13.480 7.570 ;
        RECT 14.340 3.570 14.500 7.570 ;
        RECT 15.360 3.570 15.520 7.570 ;
        RECT 16.380 3.570 16.540 7.570 ;
        RECT 17.400 3.570 17.560 7.570 ;
        RECT 18.420 3.570 18.580 7.570 ;
        RECT 19.440 3.570 19.600 7.570 ;
        RECT 11.230 3.570 11.490 10.350 ;
        RECT 12.250 3.570 12.510 10.350 ;
        RECT 13.270 3.570 13.530 10.350 ;
        RECT 14.290 3.570 14.550 10.350 ;
        RECT 15.310 3.570 15.570 10.350 ;
        RECT 16.330 3.570 16.590 10.350 ;
        RECT 17.350 3.570 17.610 10.350 ;
        RECT 18.370 3.570 18.630 10.350 ;
        RECT 19.390 3.570 19.650 10.350 ;
      LAYER Metal2 ;
        RECT 11.210 8.350 19.670 10.350 ;
    END
  END col
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.330 3.570 2.490 7.570 ;
        RECT 3.350 3.570 3.510 7.570 ;
        RECT 4.370 3.570 4.530 7.570 ;
        RECT 5.390 3.570 5.550 7.570 ;
        RECT 6.410 3.570 6.570 7.570 ;
        RECT 7.430 3.570 7.590 7.570 ;
        RECT 8.450 3.570 8.610 7.570 ;
        RECT 9.470 3.570 9.630 7.570 ;
        RECT 11.790 3.570 11.950 7.570 ;
        RECT 12.810 3.570 12.970 7.570 ;
        RECT 13.830 3.570 13.990 7.570 ;
        RECT 14.850 3.570 15.010 7.570 ;
        RECT 15.870 3.570 16.030 7.570 ;
        RECT 16.890 3.570 17.050 7.570 ;
        RECT 17.910 3.570 18.070 7.570 ;
        RECT 18.930 3.570 19.090 7.570 ;
        RECT 21.250 3.570 21.410 7.570 ;
        RECT 2.280 1.090 2.540 7.570 ;
        RECT 3.300 1.090 3.560 7.570 ;
        RECT 4.320 1.090 4.580 7.570 ;
        RECT 5.340 1.090 5.600 7.570 ;
        RECT 6.360 1.090 6.620 7.570 ;
        RECT 7.380 1.090 7.640 7.570 ;
        RECT 8.400 1.090 8.660 7.570 ;
        RECT 9.420 1.090 9.680 7.570 ;
        RECT 11.740 1.090 12.000 7.570 ;
        RECT 12.760 1.090 13.020 7.570 ;
        RECT 13.780 1.090 14.040 7.570 ;
        RECT 14.800 1.090 15.060 7.570 ;
        RECT 15.820 1.090 16.080 7.570 ;
        RECT 16.840 1.090 17.100 7.570 ;
        RECT 17.860 1.090 18.120 7.570 ;
        RECT 18.880 1.090 19.140 7.570 ;
        RECT 21.200 1.090 21.460 7.570 ;
      LAYER Metal2 ;
        RECT 1.750 1.090 21.990 3.090 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.110 7.700 1.470 8.100 ;
    END
  END drv1
  PIN drv2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.270 7.700 22.630 8.100 ;
    END
  END drv2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 20.740 3.570 20.900 7.570 ;
        RECT 21.760 3.570 21.920 7.570 ;
        RECT 0.080 0.080 23.660 0.340 ;
        RECT 0.080 11.100 23.660 11.360 ;
        RECT 0.080 0.080 0.340 11.360 ;
        RECT 23.400 0.080 23.660 11.360 ;
        RECT 20.690 3.570 20.950 11.360 ;
        RECT 21.710 3.570 21.970 11.360 ;
    END
  END vss
END tswitch

END LIBRARY
