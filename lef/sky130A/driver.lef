VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO driver
  CLASS BLOCK ;
  FOREIGN driver ;
  ORIGIN 0 0 ;
  SIZE 1264.985 BY 48.800 ;
  PIN en
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.135 5.545 5.685 5.715 ;
        RECT 7.545 5.545 9.095 5.715 ;
        RECT 14.140 5.545 15.690 5.715 ;
        RECT 17.550 5.545 19.610 5.715 ;
        RECT 84.295 5.545 87.055 5.715 ;
      LAYER met1 ;
        RECT 4.155 5.425 4.585 5.835 ;
        RECT 7.565 5.425 7.995 5.835 ;
        RECT 14.160 5.425 14.590 5.835 ;
        RECT 17.570 5.425 18.000 5.835 ;
        RECT 84.315 5.425 84.745 5.835 ;
        RECT 4.240 5.425 4.500 34.835 ;
        RECT 7.650 5.425 7.910 34.835 ;
        RECT 14.245 5.425 14.505 34.835 ;
        RECT 17.655 5.425 17.915 34.835 ;
        RECT 84.400 5.425 84.660 34.835 ;
      LAYER met2 ;
        RECT 3.970 34.335 84.930 34.835 ;
    END
  END en
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 313.335 5.545 331.815 5.715 ;
        RECT 997.090 5.545 1033.010 5.715 ;
      LAYER met1 ;
        RECT 313.355 5.425 313.785 5.835 ;
        RECT 997.110 5.425 997.540 5.835 ;
        RECT 313.440 5.425 313.700 41.835 ;
        RECT 997.195 5.425 997.455 41.835 ;
      LAYER met2 ;
        RECT 313.170 41.335 997.725 41.835 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 402.870 6.220 403.040 7.910 ;
        RECT 1260.485 6.200 1260.655 9.930 ;
      LAYER met1 ;
        RECT 402.825 6.220 403.085 45.835 ;
        RECT 1260.440 6.200 1260.700 45.835 ;
      LAYER met2 ;
        RECT 402.555 45.335 1260.970 45.835 ;
    END
  END drv1
  PIN drv2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.190 6.220 9.360 7.910 ;
        RECT 19.195 6.220 19.365 7.910 ;
      LAYER met1 ;
        RECT 9.145 6.220 9.405 35.835 ;
        RECT 19.150 6.220 19.410 35.835 ;
      LAYER met2 ;
        RECT 8.875 35.335 19.680 35.835 ;
    END
  END drv2
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 15.275 6.230 15.445 6.900 ;
        RECT 18.685 6.220 18.855 7.910 ;
        RECT 19.705 6.220 19.875 7.910 ;
        RECT 13.205 4.610 20.905 4.780 ;
        RECT 13.205 8.750 20.905 8.920 ;
        RECT 13.285 4.610 13.455 8.920 ;
        RECT 20.655 4.610 20.825 8.920 ;
        RECT 26.640 3.595 77.680 3.765 ;
        RECT 26.640 12.765 77.680 12.935 ;
        RECT 26.720 3.595 26.890 12.935 ;
        RECT 77.430 3.595 77.600 12.935 ;
      LAYER met1 ;
        RECT 13.225 4.805 13.515 8.725 ;
        RECT 26.660 3.790 26.950 12.740 ;
        RECT 15.230 6.230 15.490 36.835 ;
        RECT 18.640 6.220 18.900 36.835 ;
        RECT 19.660 6.220 19.920 36.835 ;
        RECT 13.240 8.425 13.500 36.835 ;
        RECT 26.675 12.440 26.935 36.835 ;
      LAYER met2 ;
        RECT 12.970 36.335 27.205 36.835 ;
    END
  END vdd
  PIN vhv
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 393.255 5.545 399.015 5.715 ;
        RECT 420.385 6.230 420.555 6.900 ;
        RECT 424.645 6.230 424.815 6.900 ;
        RECT 428.905 6.170 429.075 29.960 ;
        RECT 453.625 6.170 453.795 29.960 ;
        RECT 478.345 6.170 478.515 29.960 ;
        RECT 503.065 6.170 503.235 29.960 ;
        RECT 527.785 6.170 527.955 29.960 ;
        RECT 534.445 6.230 534.615 6.900 ;
        RECT 538.205 6.080 538.375 22.050 ;
        RECT 546.925 6.080 547.095 22.050 ;
        RECT 555.645 6.080 555.815 22.050 ;
        RECT 558.545 6.160 558.715 13.970 ;
        RECT 573.805 6.160 573.975 13.970 ;
        RECT 589.065 6.160 589.235 13.970 ;
        RECT 604.325 6.160 604.495 13.970 ;
        RECT 619.585 6.170 619.755 29.960 ;
        RECT 628.305 6.170 628.475 29.960 ;
        RECT 637.025 6.170 637.195 29.960 ;
        RECT 645.745 6.170 645.915 29.960 ;
        RECT 654.465 6.170 654.635 29.960 ;
        RECT 657.365 6.170 657.535 29.960 ;
        RECT 682.085 6.170 682.255 29.960 ;
        RECT 706.805 6.170 706.975 29.960 ;
        RECT 731.525 6.170 731.695 29.960 ;
        RECT 756.245 6.170 756.415 29.960 ;
        RECT 780.965 6.170 781.135 29.960 ;
        RECT 805.685 6.170 805.855 29.960 ;
        RECT 830.405 6.170 830.575 29.960 ;
        RECT 855.125 6.170 855.295 29.960 ;
        RECT 879.845 6.170 880.015 29.960 ;
        RECT 904.565 6.170 904.735 29.960 ;
        RECT 929.285 6.170 929.455 29.960 ;
        RECT 954.005 6.170 954.175 29.960 ;
        RECT 418.315 4.610 955.205 4.780 ;
        RECT 418.315 30.750 955.205 30.920 ;
        RECT 418.395 4.610 418.565 30.920 ;
        RECT 954.955 4.610 955.125 30.920 ;
      LAYER met1 ;
        RECT 393.275 5.425 393.705 5.835 ;
        RECT 418.335 4.805 418.625 30.725 ;
        RECT 393.360 5.425 393.620 44.835 ;
        RECT 420.340 6.230 420.600 44.835 ;
        RECT 424.600 6.230 424.860 44.835 ;
        RECT 428.860 6.170 429.120 44.835 ;
        RECT 453.580 6.170 453.840 44.835 ;
        RECT 478.300 6.170 478.560 44.835 ;
        RECT 503.020 6.170 503.280 44.835 ;
        RECT 527.740 6.170 528.000 44.835 ;
        RECT 534.400 6.230 534.660 44.835 ;
        RECT 538.160 6.080 538.420 44.835 ;
        RECT 546.880 6.080 547.140 44.835 ;
        RECT 555.600 6.080 555.860 44.835 ;
        RECT 558.500 6.160 558.760 44.835 ;
        RECT 573.760 6.160 574.020 44.835 ;
        RECT 589.020 6.160 589.280 44.835 ;
        RECT 604.280 6.160 604.540 44.835 ;
        RECT 619.540 6.170 619.800 44.835 ;
        RECT 628.260 6.170 628.520 44.835 ;
        RECT 636.980 6.170 637.240 44.835 ;
        RECT 645.700 6.170 645.960 44.835 ;
        RECT 654.420 6.170 654.680 44.835 ;
        RECT 657.320 6.170 657.580 44.835 ;
        RECT 682.040 6.170 682.300 44.835 ;
        RECT 706.760 6.170 707.020 44.835 ;
        RECT 731.480 6.170 731.740 44.835 ;
        RECT 756.200 6.170 756.460 44.835 ;
        RECT 780.920 6.170 781.180 44.835 ;
        RECT 805.640 6.170 805.900 44.835 ;
        RECT 830.360 6.170 830.620 44.835 ;
        RECT 855.080 6.170 855.340 44.835 ;
        RECT 879.800 6.170 880.060 44.835 ;
        RECT 904.520 6.170 904.780 44.835 ;
        RECT 929.240 6.170 929.500 44.835 ;
        RECT 953.960 6.170 954.220 44.835 ;
        RECT 418.350 30.425 418.610 44.835 ;
      LAYER met2 ;
        RECT 393.090 44.335 954.490 44.835 ;
    END
  END vhv
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 5.270 6.150 5.440 6.480 ;
        RECT 8.680 6.220 8.850 7.910 ;
        RECT 3.200 4.610 10.390 4.780 ;
        RECT 3.200 8.750 10.390 8.920 ;
        RECT 3.280 4.610 3.450 8.920 ;
        RECT 10.140 4.610 10.310 8.920 ;
        RECT 85.430 6.220 85.600 7.910 ;
        RECT 87.150 6.220 87.320 7.910 ;
        RECT 90.050 6.220 90.220 7.910 ;
        RECT 91.770 6.220 91.940 7.910 ;
        RECT 94.670 6.200 94.840 9.930 ;
        RECT 121.690 6.230 121.860 6.900 ;
        RECT 125.450 6.200 125.620 9.930 ;
        RECT 166.170 6.200 166.340 9.930 ;
        RECT 206.890 6.200 207.060 9.930 ;
        RECT 209.790 6.200 209.960 9.930 ;
        RECT 250.510 6.200 250.680 9.930 ;
        RECT 291.230 6.200 291.400 9.930 ;
        RECT 334.810 6.160 334.980 13.970 ;
        RECT 355.530 6.160 355.700 13.970 ;
        RECT 358.430 6.160 358.600 13.970 ;
        RECT 379.150 6.160 379.320 13.970 ;
        RECT 382.050 6.210 382.220 25.920 ;
        RECT 386.770 6.210 386.940 25.920 ;
        RECT 391.490 6.210 391.660 25.920 ;
        RECT 402.010 6.220 402.180 7.910 ;
        RECT 405.770 6.230 405.940 6.900 ;
        RECT 409.530 6.230 409.700 6.900 ;
        RECT 413.290 6.230 413.460 6.900 ;
        RECT 83.360 4.610 415.350 4.780 ;
        RECT 83.360 26.750 415.350 26.920 ;
        RECT 83.440 4.610 83.610 26.920 ;
        RECT 415.100 4.610 415.270 26.920 ;
        RECT 0.235 0.210 1264.855 0.380 ;
        RECT 0.235 48.420 1264.855 48.590 ;
        RECT 0.315 0.210 0.485 48.590 ;
        RECT 1264.605 0.210 1264.775 48.590 ;
      LAYER met1 ;
        RECT 3.220 4.805 3.510 8.725 ;
        RECT 83.380 4.805 83.670 26.725 ;
        RECT 5.225 6.150 5.485 32.835 ;
        RECT 8.635 6.220 8.895 32.835 ;
        RECT 85.385 6.220 85.645 32.835 ;
        RECT 87.105 6.220 87.365 32.835 ;
        RECT 90.005 6.220 90.265 32.835 ;
        RECT 91.725 6.220 91.985 32.835 ;
        RECT 94.625 6.200 94.885 32.835 ;
        RECT 121.645 6.230 121.905 32.835 ;
        RECT 125.405 6.200 125.665 32.835 ;
        RECT 166.125 6.200 166.385 32.835 ;
        RECT 206.845 6.200 207.105 32.835 ;
        RECT 209.745 6.200 210.005 32.835 ;
        RECT 250.465 6.200 250.725 32.835 ;
        RECT 291.185 6.200 291.445 32.835 ;
        RECT 334.765 6.160 335.025 32.835 ;
        RECT 355.485 6.160 355.745 32.835 ;
        RECT 358.385 6.160 358.645 32.835 ;
        RECT 379.105 6.160 379.365 32.835 ;
        RECT 382.005 6.210 382.265 32.835 ;
        RECT 386.725 6.210 386.985 32.835 ;
        RECT 391.445 6.210 391.705 32.835 ;
        RECT 401.965 6.220 402.225 32.835 ;
        RECT 405.725 6.230 405.985 32.835 ;
        RECT 409.485 6.230 409.745 32.835 ;
        RECT 413.245 6.230 413.505 32.835 ;
        RECT 3.235 8.425 3.495 32.835 ;
        RECT 83.395 26.425 83.655 32.835 ;
        RECT 0.270 31.335 0.530 32.835 ;
        RECT 0.255 0.405 0.545 48.395 ;
      LAYER met2 ;
        RECT 0.000 32.335 413.775 32.835 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 115.030 6.200 115.200 9.930 ;
        RECT 93.535 5.545 114.935 5.715 ;
        RECT 118.790 6.230 118.960 6.900 ;
      LAYER met1 ;
        RECT 93.555 5.425 93.985 5.835 ;
        RECT 114.985 6.200 115.245 35.835 ;
        RECT 93.640 5.425 93.900 35.835 ;
        RECT 118.745 6.230 119.005 35.835 ;
      LAYER met2 ;
        RECT 93.370 35.335 119.275 35.835 ;
    END
  END ibias
  OBS
    LAYER li1 ;
      RECT 5.780 6.150 5.950 6.480 ;
      RECT 15.785 6.230 15.955 6.900 ;
      RECT 29.725 6.190 29.895 10.940 ;
      RECT 30.235 6.190 30.405 10.940 ;
      RECT 30.745 6.190 30.915 10.940 ;
      RECT 31.255 6.190 31.425 10.940 ;
      RECT 31.765 6.190 31.935 10.940 ;
      RECT 32.275 6.190 32.445 10.940 ;
      RECT 32.785 6.190 32.955 10.940 ;
      RECT 33.295 6.190 33.465 10.940 ;
      RECT 33.805 6.190 33.975 10.940 ;
      RECT 34.315 6.190 34.485 10.940 ;
      RECT 34.825 6.190 34.995 10.940 ;
      RECT 35.335 6.190 35.505 10.940 ;
      RECT 35.845 6.190 36.015 10.940 ;
      RECT 36.355 6.190 36.525 10.940 ;
      RECT 36.865 6.190 37.035 10.940 ;
      RECT 37.375 6.190 37.545 10.940 ;
      RECT 37.885 6.190 38.055 10.940 ;
      RECT 38.395 6.190 38.565 10.940 ;
      RECT 38.905 6.190 39.075 10.940 ;
      RECT 39.415 6.190 39.585 10.940 ;
      RECT 39.925 6.190 40.095 10.940 ;
      RECT 40.435 6.190 40.605 10.940 ;
      RECT 40.945 6.190 41.115 10.940 ;
      RECT 41.455 6.190 41.625 10.940 ;
      RECT 41.965 6.190 42.135 10.940 ;
      RECT 42.475 6.190 42.645 10.940 ;
      RECT 42.985 6.190 43.155 10.940 ;
      RECT 43.495 6.190 43.665 10.940 ;
      RECT 44.005 6.190 44.175 10.940 ;
      RECT 44.515 6.190 44.685 10.940 ;
      RECT 45.025 6.190 45.195 10.940 ;
      RECT 45.535 6.190 45.705 10.940 ;
      RECT 46.045 6.190 46.215 10.940 ;
      RECT 46.555 6.190 46.725 10.940 ;
      RECT 47.065 6.190 47.235 10.940 ;
      RECT 47.575 6.190 47.745 10.940 ;
      RECT 48.085 6.190 48.255 10.940 ;
      RECT 48.595 6.190 48.765 10.940 ;
      RECT 49.105 6.190 49.275 10.940 ;
      RECT 49.615 6.190 49.785 10.940 ;
      RECT 50.125 6.190 50.295 10.940 ;
      RECT 50.635 6.190 50.805 10.940 ;
      RECT 51.145 6.190 51.315 10.940 ;
      RECT 28.590 5.545 51.050 5.715 ;
      RECT 54.045 6.190 54.215 10.940 ;
      RECT 54.555 6.190 54.725 10.940 ;
      RECT 55.065 6.190 55.235 10.940 ;
      RECT 55.575 6.190 55.745 10.940 ;
      RECT 56.085 6.190 56.255 10.940 ;
      RECT 56.595 6.190 56.765 10.940 ;
      RECT 57.105 6.190 57.275 10.940 ;
      RECT 57.615 6.190 57.785 10.940 ;
      RECT 58.125 6.190 58.295 10.940 ;
      RECT 58.635 6.190 58.805 10.940 ;
      RECT 59.145 6.190 59.315 10.940 ;
      RECT 59.655 6.190 59.825 10.940 ;
      RECT 60.165 6.190 60.335 10.940 ;
      RECT 60.675 6.190 60.845 10.940 ;
      RECT 61.185 6.190 61.355 10.940 ;
      RECT 61.695 6.190 61.865 10.940 ;
      RECT 62.205 6.190 62.375 10.940 ;
      RECT 62.715 6.190 62.885 10.940 ;
      RECT 63.225 6.190 63.395 10.940 ;
      RECT 63.735 6.190 63.905 10.940 ;
      RECT 64.245 6.190 64.415 10.940 ;
      RECT 64.755 6.190 64.925 10.940 ;
      RECT 65.265 6.190 65.435 10.940 ;
      RECT 65.775 6.190 65.945 10.940 ;
      RECT 66.285 6.190 66.455 10.940 ;
      RECT 66.795 6.190 66.965 10.940 ;
      RECT 67.305 6.190 67.475 10.940 ;
      RECT 67.815 6.190 67.985 10.940 ;
      RECT 68.325 6.190 68.495 10.940 ;
      RECT 68.835 6.190 69.005 10.940 ;
      RECT 69.345 6.190 69.515 10.940 ;
      RECT 69.855 6.190 70.025 10.940 ;
      RECT 70.365 6.190 70.535 10.940 ;
      RECT 70.875 6.190 71.045 10.940 ;
      RECT 71.385 6.190 71.555 10.940 ;
      RECT 71.895 6.190 72.065 10.940 ;
      RECT 72.405 6.190 72.575 10.940 ;
      RECT 72.915 6.190 73.085 10.940 ;
      RECT 73.425 6.190 73.595 10.940 ;
      RECT 73.935 6.190 74.105 10.940 ;
      RECT 74.445 6.190 74.615 10.940 ;
      RECT 74.955 6.190 75.125 10.940 ;
      RECT 75.465 6.190 75.635 10.940 ;
      RECT 52.910 5.545 75.370 5.715 ;
      RECT 27.655 4.610 76.665 4.780 ;
      RECT 27.655 11.750 76.665 11.920 ;
      RECT 27.735 4.610 27.905 11.920 ;
      RECT 76.415 4.610 76.585 11.920 ;
      RECT 54.045 10.770 54.215 11.920 ;
      RECT 55.065 10.770 55.235 11.920 ;
      RECT 56.085 10.770 56.255 11.920 ;
      RECT 57.105 10.770 57.275 11.920 ;
      RECT 58.125 10.770 58.295 11.920 ;
      RECT 59.145 10.770 59.315 11.920 ;
      RECT 60.165 10.770 60.335 11.920 ;
      RECT 61.185 10.770 61.355 11.920 ;
      RECT 62.205 10.770 62.375 11.920 ;
      RECT 63.225 10.770 63.395 11.920 ;
      RECT 64.245 10.770 64.415 11.920 ;
      RECT 65.265 10.770 65.435 11.920 ;
      RECT 66.285 10.770 66.455 11.920 ;
      RECT 67.305 10.770 67.475 11.920 ;
      RECT 68.325 10.770 68.495 11.920 ;
      RECT 69.345 10.770 69.515 11.920 ;
      RECT 70.365 10.770 70.535 11.920 ;
      RECT 71.385 10.770 71.555 11.920 ;
      RECT 72.405 10.770 72.575 11.920 ;
      RECT 73.425 10.770 73.595 11.920 ;
      RECT 74.445 10.770 74.615 11.920 ;
      RECT 75.465 10.770 75.635 11.920 ;
      RECT 86.290 6.220 86.460 7.910 ;
      RECT 90.910 6.220 91.080 7.910 ;
      RECT 88.915 5.545 91.675 5.715 ;
      RECT 117.930 6.230 118.100 6.900 ;
      RECT 116.795 5.545 118.695 5.715 ;
      RECT 122.550 6.230 122.720 6.900 ;
      RECT 120.555 5.545 122.455 5.715 ;
      RECT 145.810 6.200 145.980 9.930 ;
      RECT 186.530 6.200 186.700 9.930 ;
      RECT 124.315 5.545 206.795 5.715 ;
      RECT 230.150 6.200 230.320 9.930 ;
      RECT 270.870 6.200 271.040 9.930 ;
      RECT 208.655 5.545 291.135 5.715 ;
      RECT 294.130 6.090 294.300 21.040 ;
      RECT 298.490 6.090 298.660 21.040 ;
      RECT 302.850 6.090 303.020 21.040 ;
      RECT 307.210 6.090 307.380 21.040 ;
      RECT 311.570 6.090 311.740 21.040 ;
      RECT 292.995 5.545 311.475 5.715 ;
      RECT 314.470 6.090 314.640 21.040 ;
      RECT 318.830 6.090 319.000 21.040 ;
      RECT 323.190 6.090 323.360 21.040 ;
      RECT 327.550 6.090 327.720 21.040 ;
      RECT 331.910 6.090 332.080 21.040 ;
      RECT 345.170 6.160 345.340 13.970 ;
      RECT 333.675 5.545 355.435 5.715 ;
      RECT 368.790 6.160 368.960 13.970 ;
      RECT 357.295 5.545 379.055 5.715 ;
      RECT 384.410 6.210 384.580 25.920 ;
      RECT 389.130 6.210 389.300 25.920 ;
      RECT 380.915 5.545 391.395 5.715 ;
      RECT 394.390 6.200 394.560 9.930 ;
      RECT 396.750 6.200 396.920 9.930 ;
      RECT 399.110 6.200 399.280 9.930 ;
      RECT 400.875 5.545 402.775 5.715 ;
      RECT 406.630 6.230 406.800 6.900 ;
      RECT 404.635 5.545 406.535 5.715 ;
      RECT 410.390 6.230 410.560 6.900 ;
      RECT 408.395 5.545 410.295 5.715 ;
      RECT 414.150 6.230 414.320 6.900 ;
      RECT 412.155 5.545 414.055 5.715 ;
      RECT 421.745 6.230 421.915 6.900 ;
      RECT 419.250 5.545 421.650 5.715 ;
      RECT 426.005 6.230 426.175 6.900 ;
      RECT 423.510 5.545 425.910 5.715 ;
      RECT 441.265 6.170 441.435 29.960 ;
      RECT 465.985 6.170 466.155 29.960 ;
      RECT 490.705 6.170 490.875 29.960 ;
      RECT 515.425 6.170 515.595 29.960 ;
      RECT 427.770 5.545 527.690 5.715 ;
      RECT 530.685 6.230 530.855 6.900 ;
      RECT 531.545 6.230 531.715 6.900 ;
      RECT 529.550 5.545 531.450 5.715 ;
      RECT 535.305 6.230 535.475 6.900 ;
      RECT 533.310 5.545 535.210 5.715 ;
      RECT 542.565 6.080 542.735 22.050 ;
      RECT 551.285 6.080 551.455 22.050 ;
      RECT 537.070 5.545 555.550 5.715 ;
      RECT 570.905 6.160 571.075 13.970 ;
      RECT 557.410 5.545 570.810 5.715 ;
      RECT 586.165 6.160 586.335 13.970 ;
      RECT 572.670 5.545 586.070 5.715 ;
      RECT 601.425 6.160 601.595 13.970 ;
      RECT 587.930 5.545 601.330 5.715 ;
      RECT 616.685 6.160 616.855 13.970 ;
      RECT 603.190 5.545 616.590 5.715 ;
      RECT 623.945 6.170 624.115 29.960 ;
      RECT 632.665 6.170 632.835 29.960 ;
      RECT 641.385 6.170 641.555 29.960 ;
      RECT 650.105 6.170 650.275 29.960 ;
      RECT 618.450 5.545 654.370 5.715 ;
      RECT 669.725 6.170 669.895 29.960 ;
      RECT 694.445 6.170 694.615 29.960 ;
      RECT 719.165 6.170 719.335 29.960 ;
      RECT 743.885 6.170 744.055 29.960 ;
      RECT 768.605 6.170 768.775 29.960 ;
      RECT 793.325 6.170 793.495 29.960 ;
      RECT 818.045 6.170 818.215 29.960 ;
      RECT 842.765 6.170 842.935 29.960 ;
      RECT 867.485 6.170 867.655 29.960 ;
      RECT 892.205 6.170 892.375 29.960 ;
      RECT 916.925 6.170 917.095 29.960 ;
      RECT 941.645 6.170 941.815 29.960 ;
      RECT 656.230 5.545 953.910 5.715 ;
      RECT 960.445 6.210 960.615 25.920 ;
      RECT 964.805 6.210 964.975 25.920 ;
      RECT 969.165 6.210 969.335 25.920 ;
      RECT 973.525 6.210 973.695 25.920 ;
      RECT 977.885 6.210 978.055 25.920 ;
      RECT 982.245 6.210 982.415 25.920 ;
      RECT 986.605 6.210 986.775 25.920 ;
      RECT 990.965 6.210 991.135 25.920 ;
      RECT 995.325 6.210 995.495 25.920 ;
      RECT 959.310 5.545 995.230 5.715 ;
      RECT 998.225 6.210 998.395 25.920 ;
      RECT 1002.585 6.210 1002.755 25.920 ;
      RECT 1006.945 6.210 1007.115 25.920 ;
      RECT 1011.305 6.210 1011.475 25.920 ;
      RECT 1015.665 6.210 1015.835 25.920 ;
      RECT 1020.025 6.210 1020.195 25.920 ;
      RECT 1024.385 6.210 1024.555 25.920 ;
      RECT 1028.745 6.210 1028.915 25.920 ;
      RECT 1033.105 6.210 1033.275 25.920 ;
      RECT 958.375 4.610 1034.305 4.780 ;
      RECT 958.375 26.750 1034.305 26.920 ;
      RECT 958.455 4.610 958.625 26.920 ;
      RECT 1034.055 4.610 1034.225 26.920 ;
      RECT 1039.545 6.170 1039.715 29.960 ;
      RECT 1049.905 6.170 1050.075 29.960 ;
      RECT 1060.265 6.170 1060.435 29.960 ;
      RECT 1070.625 6.170 1070.795 29.960 ;
      RECT 1080.985 6.170 1081.155 29.960 ;
      RECT 1091.345 6.170 1091.515 29.960 ;
      RECT 1101.705 6.170 1101.875 29.960 ;
      RECT 1112.065 6.170 1112.235 29.960 ;
      RECT 1122.425 6.170 1122.595 29.960 ;
      RECT 1132.785 6.170 1132.955 29.960 ;
      RECT 1143.145 6.170 1143.315 29.960 ;
      RECT 1038.410 5.545 1143.050 5.715 ;
      RECT 1037.475 4.610 1144.345 4.780 ;
      RECT 1037.475 30.750 1144.345 30.920 ;
      RECT 1037.555 4.610 1037.725 30.920 ;
      RECT 1144.095 4.610 1144.265 30.920 ;
      RECT 1149.585 6.170 1149.755 29.960 ;
      RECT 1159.945 6.170 1160.115 29.960 ;
      RECT 1170.305 6.170 1170.475 29.960 ;
      RECT 1180.665 6.170 1180.835 29.960 ;
      RECT 1191.025 6.170 1191.195 29.960 ;
      RECT 1201.385 6.170 1201.555 29.960 ;
      RECT 1211.745 6.170 1211.915 29.960 ;
      RECT 1222.105 6.170 1222.275 29.960 ;
      RECT 1232.465 6.170 1232.635 29.960 ;
      RECT 1242.825 6.170 1242.995 29.960 ;
      RECT 1253.185 6.170 1253.355 29.960 ;
      RECT 1148.450 5.545 1253.090 5.715 ;
      RECT 1147.515 4.610 1254.385 4.780 ;
      RECT 1147.515 30.750 1254.385 30.920 ;
      RECT 1147.595 4.610 1147.765 30.920 ;
      RECT 1254.135 4.610 1254.305 30.920 ;
      RECT 1259.625 6.200 1259.795 9.930 ;
      RECT 1258.490 5.545 1260.390 5.715 ;
      RECT 1257.555 4.610 1261.685 4.780 ;
      RECT 1257.555 10.750 1261.685 10.920 ;
      RECT 1257.635 4.610 1257.805 10.920 ;
      RECT 1261.435 4.610 1261.605 10.920 ;
    LAYER met1 ;
      RECT 28.610 5.425 29.040 5.835 ;
      RECT 52.930 5.425 53.360 5.835 ;
      RECT 88.935 5.425 89.365 5.835 ;
      RECT 116.815 5.425 117.245 5.835 ;
      RECT 120.575 5.425 121.005 5.835 ;
      RECT 124.335 5.425 124.765 5.835 ;
      RECT 208.675 5.425 209.105 5.835 ;
      RECT 293.015 5.425 293.445 5.835 ;
      RECT 333.695 5.425 334.125 5.835 ;
      RECT 357.315 5.425 357.745 5.835 ;
      RECT 380.935 5.425 381.365 5.835 ;
      RECT 400.895 5.425 401.325 5.835 ;
      RECT 404.655 5.425 405.085 5.835 ;
      RECT 408.415 5.425 408.845 5.835 ;
      RECT 412.175 5.425 412.605 5.835 ;
      RECT 419.270 5.425 419.700 5.835 ;
      RECT 423.530 5.425 423.960 5.835 ;
      RECT 427.790 5.425 428.220 5.835 ;
      RECT 529.570 5.425 530.000 5.835 ;
      RECT 533.330 5.425 533.760 5.835 ;
      RECT 537.090 5.425 537.520 5.835 ;
      RECT 557.430 5.425 557.860 5.835 ;
      RECT 572.690 5.425 573.120 5.835 ;
      RECT 587.950 5.425 588.380 5.835 ;
      RECT 603.210 5.425 603.640 5.835 ;
      RECT 618.470 5.425 618.900 5.835 ;
      RECT 656.250 5.425 656.680 5.835 ;
      RECT 959.330 5.425 959.760 5.835 ;
      RECT 958.395 4.805 958.685 26.725 ;
      RECT 1038.430 5.425 1038.860 5.835 ;
      RECT 1037.495 4.805 1037.785 30.725 ;
      RECT 1148.470 5.425 1148.900 5.835 ;
      RECT 1147.535 4.805 1147.825 30.725 ;
      RECT 1258.510 5.425 1258.940 5.835 ;
      RECT 1257.575 4.805 1257.865 10.725 ;
      RECT 5.735 6.150 5.995 33.835 ;
      RECT 15.740 6.230 16.000 33.835 ;
      RECT 29.680 6.190 29.940 35.835 ;
      RECT 30.190 6.190 30.450 36.835 ;
      RECT 30.700 6.190 30.960 35.835 ;
      RECT 31.210 6.190 31.470 36.835 ;
      RECT 31.720 6.190 31.980 35.835 ;
      RECT 32.230 6.190 32.490 36.835 ;
      RECT 32.740 6.190 33.000 35.835 ;
      RECT 33.250 6.190 33.510 36.835 ;
      RECT 33.760 6.190 34.020 35.835 ;
      RECT 34.270 6.190 34.530 36.835 ;
      RECT 34.780 6.190 35.040 35.835 ;
      RECT 35.290 6.190 35.550 36.835 ;
      RECT 35.800 6.190 36.060 35.835 ;
      RECT 36.310 6.190 36.570 36.835 ;
      RECT 36.820 6.190 37.080 35.835 ;
      RECT 37.330 6.190 37.590 36.835 ;
      RECT 37.840 6.190 38.100 35.835 ;
      RECT 38.350 6.190 38.610 36.835 ;
      RECT 38.860 6.190 39.120 35.835 ;
      RECT 39.370 6.190 39.630 36.835 ;
      RECT 39.880 6.190 40.140 35.835 ;
      RECT 40.390 6.190 40.650 36.835 ;
      RECT 40.900 6.190 41.160 35.835 ;
      RECT 41.410 6.190 41.670 36.835 ;
      RECT 41.920 6.190 42.180 35.835 ;
      RECT 42.430 6.190 42.690 36.835 ;
      RECT 42.940 6.190 43.200 35.835 ;
      RECT 43.450 6.190 43.710 36.835 ;
      RECT 43.960 6.190 44.220 35.835 ;
      RECT 44.470 6.190 44.730 36.835 ;
      RECT 44.980 6.190 45.240 35.835 ;
      RECT 45.490 6.190 45.750 36.835 ;
      RECT 46.000 6.190 46.260 35.835 ;
      RECT 46.510 6.190 46.770 36.835 ;
      RECT 47.020 6.190 47.280 35.835 ;
      RECT 47.530 6.190 47.790 36.835 ;
      RECT 48.040 6.190 48.300 35.835 ;
      RECT 48.550 6.190 48.810 36.835 ;
      RECT 49.060 6.190 49.320 35.835 ;
      RECT 49.570 6.190 49.830 36.835 ;
      RECT 50.080 6.190 50.340 35.835 ;
      RECT 50.590 6.190 50.850 36.835 ;
      RECT 51.100 6.190 51.360 35.835 ;
      RECT 28.695 5.425 28.955 36.835 ;
      RECT 54.000 6.190 54.260 37.835 ;
      RECT 54.510 6.190 54.770 35.835 ;
      RECT 55.020 6.190 55.280 37.835 ;
      RECT 55.530 6.190 55.790 35.835 ;
      RECT 56.040 6.190 56.300 37.835 ;
      RECT 56.550 6.190 56.810 35.835 ;
      RECT 57.060 6.190 57.320 37.835 ;
      RECT 57.570 6.190 57.830 35.835 ;
      RECT 58.080 6.190 58.340 37.835 ;
      RECT 58.590 6.190 58.850 35.835 ;
      RECT 59.100 6.190 59.360 37.835 ;
      RECT 59.610 6.190 59.870 35.835 ;
      RECT 60.120 6.190 60.380 37.835 ;
      RECT 60.630 6.190 60.890 35.835 ;
      RECT 61.140 6.190 61.400 37.835 ;
      RECT 61.650 6.190 61.910 35.835 ;
      RECT 62.160 6.190 62.420 37.835 ;
      RECT 62.670 6.190 62.930 35.835 ;
      RECT 63.180 6.190 63.440 37.835 ;
      RECT 63.690 6.190 63.950 35.835 ;
      RECT 64.200 6.190 64.460 37.835 ;
      RECT 64.710 6.190 64.970 35.835 ;
      RECT 65.220 6.190 65.480 37.835 ;
      RECT 65.730 6.190 65.990 35.835 ;
      RECT 66.240 6.190 66.500 37.835 ;
      RECT 66.750 6.190 67.010 35.835 ;
      RECT 67.260 6.190 67.520 37.835 ;
      RECT 67.770 6.190 68.030 35.835 ;
      RECT 68.280 6.190 68.540 37.835 ;
      RECT 68.790 6.190 69.050 35.835 ;
      RECT 69.300 6.190 69.560 37.835 ;
      RECT 69.810 6.190 70.070 35.835 ;
      RECT 70.320 6.190 70.580 37.835 ;
      RECT 70.830 6.190 71.090 35.835 ;
      RECT 71.340 6.190 71.600 37.835 ;
      RECT 71.850 6.190 72.110 35.835 ;
      RECT 72.360 6.190 72.620 37.835 ;
      RECT 72.870 6.190 73.130 35.835 ;
      RECT 73.380 6.190 73.640 37.835 ;
      RECT 73.890 6.190 74.150 35.835 ;
      RECT 74.400 6.190 74.660 37.835 ;
      RECT 74.910 6.190 75.170 35.835 ;
      RECT 75.420 6.190 75.680 37.835 ;
      RECT 53.015 5.425 53.275 35.835 ;
      RECT 86.245 6.220 86.505 34.835 ;
      RECT 90.865 6.220 91.125 33.835 ;
      RECT 89.020 5.425 89.280 33.835 ;
      RECT 117.885 6.230 118.145 38.835 ;
      RECT 116.900 5.425 117.160 33.835 ;
      RECT 122.505 6.230 122.765 38.835 ;
      RECT 120.660 5.425 120.920 34.835 ;
      RECT 145.765 6.200 146.025 35.835 ;
      RECT 186.485 6.200 186.745 35.835 ;
      RECT 124.420 5.425 124.680 38.835 ;
      RECT 230.105 6.200 230.365 38.835 ;
      RECT 270.825 6.200 271.085 38.835 ;
      RECT 208.760 5.425 209.020 38.835 ;
      RECT 294.085 6.090 294.345 38.835 ;
      RECT 298.445 6.090 298.705 39.835 ;
      RECT 302.805 6.090 303.065 38.835 ;
      RECT 307.165 6.090 307.425 39.835 ;
      RECT 311.525 6.090 311.785 38.835 ;
      RECT 293.100 5.425 293.360 37.835 ;
      RECT 314.425 6.090 314.685 38.835 ;
      RECT 318.785 6.090 319.045 40.835 ;
      RECT 323.145 6.090 323.405 38.835 ;
      RECT 327.505 6.090 327.765 40.835 ;
      RECT 331.865 6.090 332.125 38.835 ;
      RECT 345.125 6.160 345.385 38.835 ;
      RECT 333.780 5.425 334.040 38.835 ;
      RECT 368.745 6.160 369.005 42.835 ;
      RECT 357.400 5.425 357.660 38.835 ;
      RECT 384.365 6.210 384.625 37.835 ;
      RECT 389.085 6.210 389.345 37.835 ;
      RECT 381.020 5.425 381.280 42.835 ;
      RECT 394.345 6.200 394.605 43.835 ;
      RECT 396.705 6.200 396.965 42.835 ;
      RECT 399.065 6.200 399.325 43.835 ;
      RECT 400.980 5.425 401.240 34.835 ;
      RECT 406.585 6.230 406.845 42.835 ;
      RECT 404.740 5.425 405.000 34.835 ;
      RECT 410.345 6.230 410.605 37.835 ;
      RECT 408.500 5.425 408.760 34.835 ;
      RECT 414.105 6.230 414.365 36.835 ;
      RECT 412.260 5.425 412.520 34.835 ;
      RECT 421.700 6.230 421.960 34.835 ;
      RECT 419.355 5.425 419.615 33.835 ;
      RECT 425.960 6.230 426.220 33.835 ;
      RECT 423.615 5.425 423.875 34.835 ;
      RECT 441.220 6.170 441.480 35.835 ;
      RECT 465.940 6.170 466.200 35.835 ;
      RECT 490.660 6.170 490.920 35.835 ;
      RECT 515.380 6.170 515.640 35.835 ;
      RECT 427.875 5.425 428.135 35.835 ;
      RECT 530.640 6.230 530.900 35.835 ;
      RECT 531.500 6.230 531.760 32.835 ;
      RECT 529.655 5.425 529.915 34.835 ;
      RECT 535.260 6.230 535.520 32.835 ;
      RECT 533.415 5.425 533.675 33.835 ;
      RECT 542.520 6.080 542.780 33.835 ;
      RECT 551.240 6.080 551.500 33.835 ;
      RECT 537.175 5.425 537.435 32.835 ;
      RECT 570.860 6.160 571.120 39.835 ;
      RECT 557.515 5.425 557.775 39.835 ;
      RECT 586.120 6.160 586.380 40.835 ;
      RECT 572.775 5.425 573.035 40.835 ;
      RECT 601.380 6.160 601.640 42.835 ;
      RECT 588.035 5.425 588.295 39.835 ;
      RECT 616.640 6.160 616.900 38.835 ;
      RECT 603.295 5.425 603.555 40.835 ;
      RECT 623.900 6.170 624.160 37.835 ;
      RECT 632.620 6.170 632.880 37.835 ;
      RECT 641.340 6.170 641.600 37.835 ;
      RECT 650.060 6.170 650.320 37.835 ;
      RECT 618.555 5.425 618.815 32.835 ;
      RECT 669.680 6.170 669.940 36.835 ;
      RECT 694.400 6.170 694.660 36.835 ;
      RECT 719.120 6.170 719.380 36.835 ;
      RECT 743.840 6.170 744.100 36.835 ;
      RECT 768.560 6.170 768.820 36.835 ;
      RECT 793.280 6.170 793.540 36.835 ;
      RECT 818.000 6.170 818.260 36.835 ;
      RECT 842.720 6.170 842.980 36.835 ;
      RECT 867.440 6.170 867.700 36.835 ;
      RECT 892.160 6.170 892.420 36.835 ;
      RECT 916.880 6.170 917.140 36.835 ;
      RECT 941.600 6.170 941.860 36.835 ;
      RECT 656.335 5.425 656.595 32.835 ;
      RECT 960.400 6.210 960.660 33.835 ;
      RECT 964.760 6.210 965.020 38.835 ;
      RECT 969.120 6.210 969.380 33.835 ;
      RECT 973.480 6.210 973.740 38.835 ;
      RECT 977.840 6.210 978.100 33.835 ;
      RECT 982.200 6.210 982.460 38.835 ;
      RECT 986.560 6.210 986.820 33.835 ;
      RECT 990.920 6.210 991.180 38.835 ;
      RECT 995.280 6.210 995.540 33.835 ;
      RECT 959.415 5.425 959.675 37.835 ;
      RECT 998.180 6.210 998.440 33.835 ;
      RECT 1002.540 6.210 1002.800 42.835 ;
      RECT 1006.900 6.210 1007.160 33.835 ;
      RECT 1011.260 6.210 1011.520 42.835 ;
      RECT 1015.620 6.210 1015.880 33.835 ;
      RECT 1019.980 6.210 1020.240 42.835 ;
      RECT 1024.340 6.210 1024.600 33.835 ;
      RECT 1028.700 6.210 1028.960 42.835 ;
      RECT 1033.060 6.210 1033.320 33.835 ;
      RECT 1039.500 6.170 1039.760 37.835 ;
      RECT 1049.860 6.170 1050.120 37.835 ;
      RECT 1060.220 6.170 1060.480 37.835 ;
      RECT 1070.580 6.170 1070.840 37.835 ;
      RECT 1080.940 6.170 1081.200 37.835 ;
      RECT 1091.300 6.170 1091.560 37.835 ;
      RECT 1101.660 6.170 1101.920 37.835 ;
      RECT 1112.020 6.170 1112.280 37.835 ;
      RECT 1122.380 6.170 1122.640 37.835 ;
      RECT 1132.740 6.170 1133.000 37.835 ;
      RECT 1143.100 6.170 1143.360 37.835 ;
      RECT 1038.515 5.425 1038.775 43.835 ;
      RECT 1149.540 6.170 1149.800 43.835 ;
      RECT 1159.900 6.170 1160.160 43.835 ;
      RECT 1170.260 6.170 1170.520 43.835 ;
      RECT 1180.620 6.170 1180.880 43.835 ;
      RECT 1190.980 6.170 1191.240 43.835 ;
      RECT 1201.340 6.170 1201.600 43.835 ;
      RECT 1211.700 6.170 1211.960 43.835 ;
      RECT 1222.060 6.170 1222.320 43.835 ;
      RECT 1232.420 6.170 1232.680 43.835 ;
      RECT 1242.780 6.170 1243.040 43.835 ;
      RECT 1253.140 6.170 1253.400 43.835 ;
      RECT 1148.555 5.425 1148.815 37.835 ;
      RECT 1259.580 6.200 1259.840 36.835 ;
      RECT 1258.595 5.425 1258.855 34.835 ;
      RECT 958.410 26.425 958.670 33.835 ;
      RECT 1037.510 30.425 1037.770 37.835 ;
      RECT 1147.550 30.425 1147.810 43.835 ;
      RECT 1257.590 10.425 1257.850 36.835 ;
    LAYER met2 ;
      RECT 5.465 33.335 89.550 33.835 ;
      RECT 29.410 35.335 75.440 35.835 ;
      RECT 28.425 36.335 1260.110 36.835 ;
      RECT 53.730 37.335 1149.085 37.835 ;
      RECT 85.975 34.335 1259.125 34.835 ;
      RECT 90.595 33.335 533.945 33.835 ;
      RECT 117.615 38.335 209.290 38.835 ;
      RECT 145.495 35.335 531.170 35.835 ;
      RECT 229.835 38.335 332.395 38.835 ;
      RECT 298.175 39.335 588.565 39.835 ;
      RECT 318.515 40.335 603.825 40.835 ;
      RECT 333.510 38.335 991.450 38.835 ;
      RECT 368.475 42.335 1029.230 42.835 ;
      RECT 394.075 43.335 1253.670 43.835 ;
      RECT 531.230 32.335 656.865 32.835 ;
      RECT 542.250 33.335 1033.590 33.835 ;
  END
END driver

END LIBRARY
