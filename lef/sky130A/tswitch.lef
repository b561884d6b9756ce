VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tswitch
  CLASS BLOCK ;
  FOREIGN tswitch ;
  ORIGIN 0 0 ;
  SIZE 29.590 BY 12.230 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.300 3.390 2.470 8.140 ;
        RECT 4.340 3.390 4.510 8.140 ;
        RECT 6.380 3.390 6.550 8.140 ;
        RECT 8.420 3.390 8.590 8.140 ;
        RECT 10.460 3.390 10.630 8.140 ;
        RECT 12.500 3.390 12.670 8.140 ;
        RECT 14.540 3.390 14.710 8.140 ;
        RECT 16.580 3.390 16.750 8.140 ;
        RECT 18.620 3.390 18.790 8.140 ;
        RECT 20.660 3.390 20.830 8.140 ;
        RECT 22.700 3.390 22.870 8.140 ;
        RECT 24.740 3.390 24.910 8.140 ;
      LAYER met1 ;
        RECT 2.255 3.390 2.515 9.665 ;
        RECT 4.295 3.390 4.555 9.665 ;
        RECT 6.335 3.390 6.595 9.665 ;
        RECT 8.375 3.390 8.635 9.665 ;
        RECT 10.415 3.390 10.675 9.665 ;
        RECT 12.455 3.390 12.715 9.665 ;
        RECT 14.495 3.390 14.755 9.665 ;
        RECT 16.535 3.390 16.795 9.665 ;
        RECT 18.575 3.390 18.835 9.665 ;
        RECT 20.615 3.390 20.875 9.665 ;
        RECT 22.655 3.390 22.915 9.665 ;
        RECT 24.695 3.390 24.955 9.665 ;
      LAYER met2 ;
        RECT 2.205 8.665 25.005 9.665 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.320 3.390 3.490 8.140 ;
        RECT 5.360 3.390 5.530 8.140 ;
        RECT 7.400 3.390 7.570 8.140 ;
        RECT 9.440 3.390 9.610 8.140 ;
        RECT 11.480 3.390 11.650 8.140 ;
        RECT 13.520 3.390 13.690 8.140 ;
        RECT 15.560 3.390 15.730 8.140 ;
        RECT 17.600 3.390 17.770 8.140 ;
        RECT 19.640 3.390 19.810 8.140 ;
        RECT 21.680 3.390 21.850 8.140 ;
        RECT 23.720 3.390 23.890 8.140 ;
      LAYER met1 ;
        RECT 3.275 1.165 3.535 8.140 ;
        RECT 5.315 1.165 5.575 8.140 ;
        RECT 7.355 1.165 7.615 8.140 ;
        RECT 9.395 1.165 9.655 8.140 ;
        RECT 11.435 1.165 11.695 8.140 ;
        RECT 13.475 1.165 13.735 8.140 ;
        RECT 15.515 1.165 15.775 8.140 ;
        RECT 17.555 1.165 17.815 8.140 ;
        RECT 19.595 1.165 19.855 8.140 ;
        RECT 21.635 1.165 21.895 8.140 ;
        RECT 23.675 1.165 23.935 8.140 ;
      LAYER met2 ;
        RECT 2.205 1.165 25.005 2.165 ;
    END
  END col
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.810 3.390 2.980 8.140 ;
        RECT 3.830 3.390 4.000 8.140 ;
        RECT 4.850 3.390 5.020 8.140 ;
        RECT 5.870 3.390 6.040 8.140 ;
        RECT 6.890 3.390 7.060 8.140 ;
        RECT 7.910 3.390 8.080 8.140 ;
        RECT 8.930 3.390 9.100 8.140 ;
        RECT 9.950 3.390 10.120 8.140 ;
        RECT 10.970 3.390 11.140 8.140 ;
        RECT 11.990 3.390 12.160 8.140 ;
        RECT 13.010 3.390 13.180 8.140 ;
        RECT 14.030 3.390 14.200 8.140 ;
        RECT 15.050 3.390 15.220 8.140 ;
        RECT 16.070 3.390 16.240 8.140 ;
        RECT 17.090 3.390 17.260 8.140 ;
        RECT 18.110 3.390 18.280 8.140 ;
        RECT 19.130 3.390 19.300 8.140 ;
        RECT 20.150 3.390 20.320 8.140 ;
        RECT 21.170 3.390 21.340 8.140 ;
        RECT 22.190 3.390 22.360 8.140 ;
        RECT 23.210 3.390 23.380 8.140 ;
        RECT 24.230 3.390 24.400 8.140 ;
        RECT 26.610 3.390 26.780 8.140 ;
      LAYER met1 ;
        RECT 2.765 3.390 3.025 11.065 ;
        RECT 3.785 3.390 4.045 11.065 ;
        RECT 4.805 3.390 5.065 11.065 ;
        RECT 5.825 3.390 6.085 11.065 ;
        RECT 6.845 3.390 7.105 11.065 ;
        RECT 7.865 3.390 8.125 11.065 ;
        RECT 8.885 3.390 9.145 11.065 ;
        RECT 9.905 3.390 10.165 11.065 ;
        RECT 10.925 3.390 11.185 11.065 ;
        RECT 11.945 3.390 12.205 11.065 ;
        RECT 12.965 3.390 13.225 11.065 ;
        RECT 13.985 3.390 14.245 11.065 ;
        RECT 15.005 3.390 15.265 11.065 ;
        RECT 16.025 3.390 16.285 11.065 ;
        RECT 17.045 3.390 17.305 11.065 ;
        RECT 18.065 3.390 18.325 11.065 ;
        RECT 19.085 3.390 19.345 11.065 ;
        RECT 20.105 3.390 20.365 11.065 ;
        RECT 21.125 3.390 21.385 11.065 ;
        RECT 22.145 3.390 22.405 11.065 ;
        RECT 23.165 3.390 23.425 11.065 ;
        RECT 24.185 3.390 24.445 11.065 ;
        RECT 26.565 3.390 26.825 11.065 ;
      LAYER met2 ;
        RECT 2.205 10.065 27.385 11.065 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.165 2.745 24.645 2.915 ;
      LAYER met1 ;
        RECT 1.185 2.625 1.615 3.035 ;
    END
  END drv1
  PIN drv2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 26.365 2.745 28.425 2.915 ;
      LAYER met1 ;
        RECT 27.975 2.625 28.405 3.035 ;
    END
  END drv2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 26.100 3.390 26.270 8.140 ;
        RECT 27.120 3.390 27.290 8.140 ;
        RECT 0.130 0.210 29.460 0.380 ;
        RECT 0.130 11.850 29.460 12.020 ;
        RECT 0.210 0.210 0.380 12.020 ;
        RECT 29.210 0.210 29.380 12.020 ;
      LAYER met1 ;
        RECT 0.405 0.150 29.185 0.440 ;
        RECT 26.055 0.150 26.315 8.140 ;
        RECT 27.075 0.150 27.335 8.140 ;
    END
  END vss
END tswitch

END LIBRARY
