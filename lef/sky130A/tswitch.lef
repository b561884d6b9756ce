VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tswitch
  CLASS BLOCK ;
  FOREIGN tswitch ;
  ORIGIN 0 0 ;
  SIZE 29.590 BY 15.230 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.300 4.390 2.470 9.140 ;
        RECT 4.340 4.390 4.510 9.140 ;
        RECT 6.380 4.390 6.550 9.140 ;
        RECT 8.420 4.390 8.590 9.140 ;
        RECT 10.460 4.390 10.630 9.140 ;
        RECT 12.500 4.390 12.670 9.140 ;
        RECT 14.540 4.390 14.710 9.140 ;
        RECT 16.580 4.390 16.750 9.140 ;
        RECT 18.620 4.390 18.790 9.140 ;
        RECT 20.660 4.390 20.830 9.140 ;
        RECT 22.700 4.390 22.870 9.140 ;
        RECT 24.740 4.390 24.910 9.140 ;
      LAYER met1 ;
        RECT 2.255 4.390 2.515 11.665 ;
        RECT 4.295 4.390 4.555 11.665 ;
        RECT 6.335 4.390 6.595 11.665 ;
        RECT 8.375 4.390 8.635 11.665 ;
        RECT 10.415 4.390 10.675 11.665 ;
        RECT 12.455 4.390 12.715 11.665 ;
        RECT 14.495 4.390 14.755 11.665 ;
        RECT 16.535 4.390 16.795 11.665 ;
        RECT 18.575 4.390 18.835 11.665 ;
        RECT 20.615 4.390 20.875 11.665 ;
        RECT 22.655 4.390 22.915 11.665 ;
        RECT 24.695 4.390 24.955 11.665 ;
      LAYER met2 ;
        RECT 2.205 9.665 25.005 11.665 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.320 4.390 3.490 9.140 ;
        RECT 5.360 4.390 5.530 9.140 ;
        RECT 7.400 4.390 7.570 9.140 ;
        RECT 9.440 4.390 9.610 9.140 ;
        RECT 11.480 4.390 11.650 9.140 ;
        RECT 13.520 4.390 13.690 9.140 ;
        RECT 15.560 4.390 15.730 9.140 ;
        RECT 17.600 4.390 17.770 9.140 ;
        RECT 19.640 4.390 19.810 9.140 ;
        RECT 21.680 4.390 21.850 9.140 ;
        RECT 23.720 4.390 23.890 9.140 ;
      LAYER met1 ;
        RECT 3.275 1.165 3.535 9.140 ;
        RECT 5.315 1.165 5.575 9.140 ;
        RECT 7.355 1.165 7.615 9.140 ;
        RECT 9.395 1.165 9.655 9.140 ;
        RECT 11.435 1.165 11.695 9.140 ;
        RECT 13.475 1.165 13.735 9.140 ;
        RECT 15.515 1.165 15.775 9.140 ;
        RECT 17.555 1.165 17.815 9.140 ;
        RECT 19.595 1.165 19.855 9.140 ;
        RECT 21.635 1.165 21.895 9.140 ;
        RECT 23.675 1.165 23.935 9.140 ;
      LAYER met2 ;
        RECT 2.205 1.165 25.005 3.165 ;
    END
  END col
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.810 4.390 2.980 9.140 ;
        RECT 3.830 4.390 4.000 9.140 ;
        RECT 4.850 4.390 5.020 9.140 ;
        RECT 5.870 4.390 6.040 9.140 ;
        RECT 6.890 4.390 7.060 9.140 ;
        RECT 7.910 4.390 8.080 9.140 ;
        RECT 8.930 4.390 9.100 9.140 ;
        RECT 9.950 4.390 10.120 9.140 ;
        RECT 10.970 4.390 11.140 9.140 ;
        RECT 11.990 4.390 12.160 9.140 ;
        RECT 13.010 4.390 13.180 9.140 ;
        RECT 14.030 4.390 14.200 9.140 ;
        RECT 15.050 4.390 15.220 9.140 ;
        RECT 16.070 4.390 16.240 9.140 ;
        RECT 17.090 4.390 17.260 9.140 ;
        RECT 18.110 4.390 18.280 9.140 ;
        RECT 19.130 4.390 19.300 9.140 ;
        RECT 20.150 4.390 20.320 9.140 ;
        RECT 21.170 4.390 21.340 9.140 ;
        RECT 22.190 4.390 22.360 9.140 ;
        RECT 23.210 4.390 23.380 9.140 ;
        RECT 24.230 4.390 24.400 9.140 ;
        RECT 26.610 4.390 26.780 9.140 ;
      LAYER met1 ;
        RECT 2.765 4.390 3.025 14.065 ;
        RECT 3.785 4.390 4.045 14.065 ;
        RECT 4.805 4.390 5.065 14.065 ;
        RECT 5.825 4.390 6.085 14.065 ;
        RECT 6.845 4.390 7.105 14.065 ;
        RECT 7.865 4.390 8.125 14.065 ;
        RECT 8.885 4.390 9.145 14.065 ;
        RECT 9.905 4.390 10.165 14.065 ;
        RECT 10.925 4.390 11.185 14.065 ;
        RECT 11.945 4.390 12.205 14.065 ;
        RECT 12.965 4.390 13.225 14.065 ;
        RECT 13.985 4.390 14.245 14.065 ;
        RECT 15.005 4.390 15.265 14.065 ;
        RECT 16.025 4.390 16.285 14.065 ;
        RECT 17.045 4.390 17.305 14.065 ;
        RECT 18.065 4.390 18.325 14.065 ;
        RECT 19.085 4.390 19.345 14.065 ;
        RECT 20.105 4.390 20.365 14.065 ;
        RECT 21.125 4.390 21.385 14.065 ;
        RECT 22.145 4.390 22.405 14.065 ;
        RECT 23.165 4.390 23.425 14.065 ;
        RECT 24.185 4.390 24.445 14.065 ;
        RECT 26.565 4.390 26.825 14.065 ;
      LAYER met2 ;
        RECT 2.205 12.065 27.385 14.065 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.165 3.745 24.645 3.915 ;
      LAYER met1 ;
        RECT 1.185 3.625 1.615 4.035 ;
    END
  END drv1
  PIN drv2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 26.365 3.745 28.425 3.915 ;
      LAYER met1 ;
        RECT 27.975 3.625 28.405 4.035 ;
    END
  END drv2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 26.100 4.390 26.270 9.140 ;
        RECT 27.120 4.390 27.290 9.140 ;
        RECT 0.130 0.210 29.460 0.380 ;
        RECT 0.130 14.850 29.460 15.020 ;
        RECT 0.210 0.210 0.380 15.020 ;
        RECT 29.210 0.210 29.380 15.020 ;
      LAYER met1 ;
        RECT 0.405 0.150 29.185 0.440 ;
        RECT 26.055 0.150 26.315 9.140 ;
        RECT 27.075 0.150 27.335 9.140 ;
    END
  END vss
END tswitch

END LIBRARY
