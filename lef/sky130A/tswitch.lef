VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tswitch
  CLASS BLOCK ;
  FOREIGN tswitch ;
  ORIGIN 0 0 ;
  SIZE 27.550 BY 15.730 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.300 4.300 2.470 9.730 ;
        RECT 4.340 4.300 4.510 9.730 ;
        RECT 6.380 4.300 6.550 9.730 ;
        RECT 8.420 4.300 8.590 9.730 ;
        RECT 10.460 4.300 10.630 9.730 ;
        RECT 12.500 4.300 12.670 9.730 ;
        RECT 14.540 4.300 14.710 9.730 ;
        RECT 16.580 4.300 16.750 9.730 ;
        RECT 18.620 4.300 18.790 9.730 ;
        RECT 20.660 4.300 20.830 9.730 ;
        RECT 22.700 4.300 22.870 9.730 ;
      LAYER met1 ;
        RECT 2.255 4.300 2.515 12.165 ;
        RECT 4.295 4.300 4.555 12.165 ;
        RECT 6.335 4.300 6.595 12.165 ;
        RECT 8.375 4.300 8.635 12.165 ;
        RECT 10.415 4.300 10.675 12.165 ;
        RECT 12.455 4.300 12.715 12.165 ;
        RECT 14.495 4.300 14.755 12.165 ;
        RECT 16.535 4.300 16.795 12.165 ;
        RECT 18.575 4.300 18.835 12.165 ;
        RECT 20.615 4.300 20.875 12.165 ;
        RECT 22.655 4.300 22.915 12.165 ;
      LAYER met2 ;
        RECT 2.205 10.165 22.965 12.165 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.320 4.300 3.490 9.730 ;
        RECT 5.360 4.300 5.530 9.730 ;
        RECT 7.400 4.300 7.570 9.730 ;
        RECT 9.440 4.300 9.610 9.730 ;
        RECT 11.480 4.300 11.650 9.730 ;
        RECT 13.520 4.300 13.690 9.730 ;
        RECT 15.560 4.300 15.730 9.730 ;
        RECT 17.600 4.300 17.770 9.730 ;
        RECT 19.640 4.300 19.810 9.730 ;
        RECT 21.680 4.300 21.850 9.730 ;
      LAYER met1 ;
        RECT 3.275 1.165 3.535 9.730 ;
        RECT 5.315 1.165 5.575 9.730 ;
        RECT 7.355 1.165 7.615 9.730 ;
        RECT 9.395 1.165 9.655 9.730 ;
        RECT 11.435 1.165 11.695 9.730 ;
        RECT 13.475 1.165 13.735 9.730 ;
        RECT 15.515 1.165 15.775 9.730 ;
        RECT 17.555 1.165 17.815 9.730 ;
        RECT 19.595 1.165 19.855 9.730 ;
        RECT 21.635 1.165 21.895 9.730 ;
      LAYER met2 ;
        RECT 2.205 1.165 22.965 3.165 ;
    END
  END col
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.810 4.300 2.980 9.730 ;
        RECT 3.830 4.300 4.000 9.730 ;
        RECT 4.850 4.300 5.020 9.730 ;
        RECT 5.870 4.300 6.040 9.730 ;
        RECT 6.890 4.300 7.060 9.730 ;
        RECT 7.910 4.300 8.080 9.730 ;
        RECT 8.930 4.300 9.100 9.730 ;
        RECT 9.950 4.300 10.120 9.730 ;
        RECT 10.970 4.300 11.140 9.730 ;
        RECT 11.990 4.300 12.160 9.730 ;
        RECT 13.010 4.300 13.180 9.730 ;
        RECT 14.030 4.300 14.200 9.730 ;
        RECT 15.050 4.300 15.220 9.730 ;
        RECT 16.070 4.300 16.240 9.730 ;
        RECT 17.090 4.300 17.260 9.730 ;
        RECT 18.110 4.300 18.280 9.730 ;
        RECT 19.130 4.300 19.300 9.730 ;
        RECT 20.150 4.300 20.320 9.730 ;
        RECT 21.170 4.300 21.340 9.730 ;
        RECT 22.190 4.300 22.360 9.730 ;
        RECT 24.570 4.390 24.740 9.140 ;
      LAYER met1 ;
        RECT 2.765 4.300 3.025 14.565 ;
        RECT 3.785 4.300 4.045 14.565 ;
        RECT 4.805 4.300 5.065 14.565 ;
        RECT 5.825 4.300 6.085 14.565 ;
        RECT 6.845 4.300 7.105 14.565 ;
        RECT 7.865 4.300 8.125 14.565 ;
        RECT 8.885 4.300 9.145 14.565 ;
        RECT 9.905 4.300 10.165 14.565 ;
        RECT 10.925 4.300 11.185 14.565 ;
        RECT 11.945 4.300 12.205 14.565 ;
        RECT 12.965 4.300 13.225 14.565 ;
        RECT 13.985 4.300 14.245 14.565 ;
        RECT 15.005 4.300 15.265 14.565 ;
        RECT 16.025 4.300 16.285 14.565 ;
        RECT 17.045 4.300 17.305 14.565 ;
        RECT 18.065 4.300 18.325 14.565 ;
        RECT 19.085 4.300 19.345 14.565 ;
        RECT 20.105 4.300 20.365 14.565 ;
        RECT 21.125 4.300 21.385 14.565 ;
        RECT 22.145 4.300 22.405 14.565 ;
        RECT 24.525 4.390 24.785 14.565 ;
      LAYER met2 ;
        RECT 2.205 12.565 25.345 14.565 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.165 3.745 22.605 3.915 ;
      LAYER met1 ;
        RECT 1.185 3.625 1.615 4.035 ;
    END
  END drv1
  PIN drv2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 24.325 3.745 26.385 3.915 ;
      LAYER met1 ;
        RECT 25.935 3.625 26.365 4.035 ;
    END
  END drv2
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 24.060 4.390 24.230 9.140 ;
        RECT 25.080 4.390 25.250 9.140 ;
        RECT 0.130 0.210 27.420 0.380 ;
        RECT 0.130 15.350 27.420 15.520 ;
        RECT 0.210 0.210 0.380 15.520 ;
        RECT 27.170 0.210 27.340 15.520 ;
      LAYER met1 ;
        RECT 0.405 0.150 27.145 0.440 ;
        RECT 24.015 0.150 24.275 9.140 ;
        RECT 25.035 0.150 25.295 9.140 ;
    END
  END vss
END tswitch

END LIBRARY
