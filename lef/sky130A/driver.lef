VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO driver
  CLASS BLOCK ;
  FOREIGN driver ;
  ORIGIN 0 0 ;
  SIZE 1269.285 BY 48.800 ;
  PIN en
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.135 5.545 5.685 5.715 ;
        RECT 7.545 5.545 9.095 5.715 ;
        RECT 14.140 5.545 15.690 5.715 ;
        RECT 17.550 5.545 19.610 5.715 ;
        RECT 88.595 5.545 91.355 5.715 ;
      LAYER met1 ;
        RECT 4.155 5.425 4.585 5.835 ;
        RECT 7.565 5.425 7.995 5.835 ;
        RECT 14.160 5.425 14.590 5.835 ;
        RECT 17.570 5.425 18.000 5.835 ;
        RECT 88.615 5.425 89.045 5.835 ;
        RECT 4.240 5.425 4.500 34.835 ;
        RECT 7.650 5.425 7.910 34.835 ;
        RECT 14.245 5.425 14.505 34.835 ;
        RECT 17.655 5.425 17.915 34.835 ;
        RECT 88.700 5.425 88.960 34.835 ;
      LAYER met2 ;
        RECT 3.970 34.335 89.230 34.835 ;
    END
  END en
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 317.635 5.545 336.115 5.715 ;
        RECT 1001.390 5.545 1037.310 5.715 ;
      LAYER met1 ;
        RECT 317.655 5.425 318.085 5.835 ;
        RECT 1001.410 5.425 1001.840 5.835 ;
        RECT 317.740 5.425 318.000 41.835 ;
        RECT 1001.495 5.425 1001.755 41.835 ;
      LAYER met2 ;
        RECT 317.470 41.335 1002.025 41.835 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 407.170 6.220 407.340 7.910 ;
        RECT 1264.785 6.200 1264.955 9.930 ;
      LAYER met1 ;
        RECT 407.125 6.220 407.385 45.835 ;
        RECT 1264.740 6.200 1265.000 45.835 ;
      LAYER met2 ;
        RECT 406.855 45.335 1265.270 45.835 ;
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
        RECT 55.260 3.595 81.980 3.765 ;
        RECT 55.260 12.765 81.980 12.935 ;
        RECT 55.340 3.595 55.510 12.935 ;
        RECT 81.730 3.595 81.900 12.935 ;
      LAYER met1 ;
        RECT 13.225 4.805 13.515 8.725 ;
        RECT 55.280 3.790 55.570 12.740 ;
        RECT 15.230 6.230 15.490 36.835 ;
        RECT 18.640 6.220 18.900 36.835 ;
        RECT 19.660 6.220 19.920 36.835 ;
        RECT 13.240 8.425 13.500 36.835 ;
        RECT 55.295 12.440 55.555 36.835 ;
      LAYER met2 ;
        RECT 12.970 36.335 55.825 36.835 ;
    END
  END vdd
  PIN vhv
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 26.640 3.595 48.660 3.765 ;
        RECT 26.640 13.365 48.660 13.535 ;
        RECT 26.720 3.595 26.890 13.535 ;
        RECT 48.410 3.595 48.580 13.535 ;
        RECT 397.555 5.545 403.315 5.715 ;
        RECT 424.685 6.230 424.855 6.900 ;
        RECT 428.945 6.230 429.115 6.900 ;
        RECT 433.205 6.170 433.375 29.960 ;
        RECT 457.925 6.170 458.095 29.960 ;
        RECT 482.645 6.170 482.815 29.960 ;
        RECT 507.365 6.170 507.535 29.960 ;
        RECT 532.085 6.170 532.255 29.960 ;
        RECT 538.745 6.230 538.915 6.900 ;
        RECT 542.505 6.080 542.675 22.050 ;
        RECT 551.225 6.080 551.395 22.050 ;
        RECT 559.945 6.080 560.115 22.050 ;
        RECT 562.845 6.160 563.015 13.970 ;
        RECT 578.105 6.160 578.275 13.970 ;
        RECT 593.365 6.160 593.535 13.970 ;
        RECT 608.625 6.160 608.795 13.970 ;
        RECT 623.885 6.170 624.055 29.960 ;
        RECT 632.605 6.170 632.775 29.960 ;
        RECT 641.325 6.170 641.495 29.960 ;
        RECT 650.045 6.170 650.215 29.960 ;
        RECT 658.765 6.170 658.935 29.960 ;
        RECT 661.665 6.170 661.835 29.960 ;
        RECT 686.385 6.170 686.555 29.960 ;
        RECT 711.105 6.170 711.275 29.960 ;
        RECT 735.825 6.170 735.995 29.960 ;
        RECT 760.545 6.170 760.715 29.960 ;
        RECT 785.265 6.170 785.435 29.960 ;
        RECT 809.985 6.170 810.155 29.960 ;
        RECT 834.705 6.170 834.875 29.960 ;
        RECT 859.425 6.170 859.595 29.960 ;
        RECT 884.145 6.170 884.315 29.960 ;
        RECT 908.865 6.170 909.035 29.960 ;
        RECT 933.585 6.170 933.755 29.960 ;
        RECT 958.305 6.170 958.475 29.960 ;
        RECT 422.615 4.610 959.505 4.780 ;
        RECT 422.615 30.750 959.505 30.920 ;
        RECT 422.695 4.610 422.865 30.920 ;
        RECT 959.255 4.610 959.425 30.920 ;
      LAYER met1 ;
        RECT 26.660 3.790 26.950 13.340 ;
        RECT 397.575 5.425 398.005 5.835 ;
        RECT 422.635 4.805 422.925 30.725 ;
        RECT 397.660 5.425 397.920 44.835 ;
        RECT 424.640 6.230 424.900 44.835 ;
        RECT 428.900 6.230 429.160 44.835 ;
        RECT 433.160 6.170 433.420 44.835 ;
        RECT 457.880 6.170 458.140 44.835 ;
        RECT 482.600 6.170 482.860 44.835 ;
        RECT 507.320 6.170 507.580 44.835 ;
        RECT 532.040 6.170 532.300 44.835 ;
        RECT 538.700 6.230 538.960 44.835 ;
        RECT 542.460 6.080 542.720 44.835 ;
        RECT 551.180 6.080 551.440 44.835 ;
        RECT 559.900 6.080 560.160 44.835 ;
        RECT 562.800 6.160 563.060 44.835 ;
        RECT 578.060 6.160 578.320 44.835 ;
        RECT 593.320 6.160 593.580 44.835 ;
        RECT 608.580 6.160 608.840 44.835 ;
        RECT 623.840 6.170 624.100 44.835 ;
        RECT 632.560 6.170 632.820 44.835 ;
        RECT 641.280 6.170 641.540 44.835 ;
        RECT 650.000 6.170 650.260 44.835 ;
        RECT 658.720 6.170 658.980 44.835 ;
        RECT 661.620 6.170 661.880 44.835 ;
        RECT 686.340 6.170 686.600 44.835 ;
        RECT 711.060 6.170 711.320 44.835 ;
        RECT 735.780 6.170 736.040 44.835 ;
        RECT 760.500 6.170 760.760 44.835 ;
        RECT 785.220 6.170 785.480 44.835 ;
        RECT 809.940 6.170 810.200 44.835 ;
        RECT 834.660 6.170 834.920 44.835 ;
        RECT 859.380 6.170 859.640 44.835 ;
        RECT 884.100 6.170 884.360 44.835 ;
        RECT 908.820 6.170 909.080 44.835 ;
        RECT 933.540 6.170 933.800 44.835 ;
        RECT 958.260 6.170 958.520 44.835 ;
        RECT 26.675 13.040 26.935 44.835 ;
        RECT 422.650 30.425 422.910 44.835 ;
      LAYER met2 ;
        RECT 26.405 44.335 958.790 44.835 ;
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
        RECT 89.730 6.220 89.900 7.910 ;
        RECT 91.450 6.220 91.620 7.910 ;
        RECT 94.350 6.220 94.520 7.910 ;
        RECT 96.070 6.220 96.240 7.910 ;
        RECT 98.970 6.200 99.140 9.930 ;
        RECT 125.990 6.230 126.160 6.900 ;
        RECT 129.750 6.200 129.920 9.930 ;
        RECT 170.470 6.200 170.640 9.930 ;
        RECT 211.190 6.200 211.360 9.930 ;
        RECT 214.090 6.200 214.260 9.930 ;
        RECT 254.810 6.200 254.980 9.930 ;
        RECT 295.530 6.200 295.700 9.930 ;
        RECT 339.110 6.160 339.280 13.970 ;
        RECT 359.830 6.160 360.000 13.970 ;
        RECT 362.730 6.160 362.900 13.970 ;
        RECT 383.450 6.160 383.620 13.970 ;
        RECT 386.350 6.210 386.520 25.920 ;
        RECT 391.070 6.210 391.240 25.920 ;
        RECT 395.790 6.210 395.960 25.920 ;
        RECT 406.310 6.220 406.480 7.910 ;
        RECT 410.070 6.230 410.240 6.900 ;
        RECT 413.830 6.230 414.000 6.900 ;
        RECT 417.590 6.230 417.760 6.900 ;
        RECT 87.660 4.610 419.650 4.780 ;
        RECT 87.660 26.750 419.650 26.920 ;
        RECT 87.740 4.610 87.910 26.920 ;
        RECT 419.400 4.610 419.570 26.920 ;
        RECT 0.235 0.210 1269.155 0.380 ;
        RECT 0.235 48.420 1269.155 48.590 ;
        RECT 0.315 0.210 0.485 48.590 ;
        RECT 1268.905 0.210 1269.075 48.590 ;
      LAYER met1 ;
        RECT 3.220 4.805 3.510 8.725 ;
        RECT 87.680 4.805 87.970 26.725 ;
        RECT 5.225 6.150 5.485 32.835 ;
        RECT 8.635 6.220 8.895 32.835 ;
        RECT 89.685 6.220 89.945 32.835 ;
        RECT 91.405 6.220 91.665 32.835 ;
        RECT 94.305 6.220 94.565 32.835 ;
        RECT 96.025 6.220 96.285 32.835 ;
        RECT 98.925 6.200 99.185 32.835 ;
        RECT 125.945 6.230 126.205 32.835 ;
        RECT 129.705 6.200 129.965 32.835 ;
        RECT 170.425 6.200 170.685 32.835 ;
        RECT 211.145 6.200 211.405 32.835 ;
        RECT 214.045 6.200 214.305 32.835 ;
        RECT 254.765 6.200 255.025 32.835 ;
        RECT 295.485 6.200 295.745 32.835 ;
        RECT 339.065 6.160 339.325 32.835 ;
        RECT 359.785 6.160 360.045 32.835 ;
        RECT 362.685 6.160 362.945 32.835 ;
        RECT 383.405 6.160 383.665 32.835 ;
        RECT 386.305 6.210 386.565 32.835 ;
        RECT 391.025 6.210 391.285 32.835 ;
        RECT 395.745 6.210 396.005 32.835 ;
        RECT 406.265 6.220 406.525 32.835 ;
        RECT 410.025 6.230 410.285 32.835 ;
        RECT 413.785 6.230 414.045 32.835 ;
        RECT 417.545 6.230 417.805 32.835 ;
        RECT 3.235 8.425 3.495 32.835 ;
        RECT 87.695 26.425 87.955 32.835 ;
        RECT 0.270 31.335 0.530 32.835 ;
        RECT 0.255 0.405 0.545 48.395 ;
      LAYER met2 ;
        RECT 0.000 32.335 418.075 32.835 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 119.330 6.200 119.500 9.930 ;
        RECT 97.835 5.545 119.235 5.715 ;
        RECT 123.090 6.230 123.260 6.900 ;
      LAYER met1 ;
        RECT 97.855 5.425 98.285 5.835 ;
        RECT 119.285 6.200 119.545 35.835 ;
        RECT 97.940 5.425 98.200 35.835 ;
        RECT 123.045 6.230 123.305 35.835 ;
      LAYER met2 ;
        RECT 97.670 35.335 123.575 35.835 ;
    END
  END ibias
  OBS
    LAYER li1 ;
      RECT 5.780 6.150 5.950 6.480 ;
      RECT 15.785 6.230 15.955 6.900 ;
      RECT 29.725 6.150 29.895 11.580 ;
      RECT 38.085 6.150 38.255 11.580 ;
      RECT 46.445 6.150 46.615 11.580 ;
      RECT 28.590 5.545 46.350 5.715 ;
      RECT 27.655 4.610 47.645 4.780 ;
      RECT 27.655 12.350 47.645 12.520 ;
      RECT 27.735 4.610 27.905 12.520 ;
      RECT 47.395 4.610 47.565 12.520 ;
      RECT 29.725 11.410 29.895 12.520 ;
      RECT 46.445 11.410 46.615 12.520 ;
      RECT 58.345 6.190 58.515 10.940 ;
      RECT 58.855 6.190 59.025 10.940 ;
      RECT 59.365 6.190 59.535 10.940 ;
      RECT 59.875 6.190 60.045 10.940 ;
      RECT 60.385 6.190 60.555 10.940 ;
      RECT 60.895 6.190 61.065 10.940 ;
      RECT 61.405 6.190 61.575 10.940 ;
      RECT 61.915 6.190 62.085 10.940 ;
      RECT 62.425 6.190 62.595 10.940 ;
      RECT 62.935 6.190 63.105 10.940 ;
      RECT 63.445 6.190 63.615 10.940 ;
      RECT 63.955 6.190 64.125 10.940 ;
      RECT 64.465 6.190 64.635 10.940 ;
      RECT 64.975 6.190 65.145 10.940 ;
      RECT 65.485 6.190 65.655 10.940 ;
      RECT 65.995 6.190 66.165 10.940 ;
      RECT 66.505 6.190 66.675 10.940 ;
      RECT 67.015 6.190 67.185 10.940 ;
      RECT 67.525 6.190 67.695 10.940 ;
      RECT 68.035 6.190 68.205 10.940 ;
      RECT 68.545 6.190 68.715 10.940 ;
      RECT 69.055 6.190 69.225 10.940 ;
      RECT 69.565 6.190 69.735 10.940 ;
      RECT 70.075 6.190 70.245 10.940 ;
      RECT 70.585 6.190 70.755 10.940 ;
      RECT 71.095 6.190 71.265 10.940 ;
      RECT 71.605 6.190 71.775 10.940 ;
      RECT 72.115 6.190 72.285 10.940 ;
      RECT 72.625 6.190 72.795 10.940 ;
      RECT 73.135 6.190 73.305 10.940 ;
      RECT 73.645 6.190 73.815 10.940 ;
      RECT 74.155 6.190 74.325 10.940 ;
      RECT 74.665 6.190 74.835 10.940 ;
      RECT 75.175 6.190 75.345 10.940 ;
      RECT 75.685 6.190 75.855 10.940 ;
      RECT 76.195 6.190 76.365 10.940 ;
      RECT 76.705 6.190 76.875 10.940 ;
      RECT 77.215 6.190 77.385 10.940 ;
      RECT 77.725 6.190 77.895 10.940 ;
      RECT 78.235 6.190 78.405 10.940 ;
      RECT 78.745 6.190 78.915 10.940 ;
      RECT 79.255 6.190 79.425 10.940 ;
      RECT 79.765 6.190 79.935 10.940 ;
      RECT 57.210 5.545 79.670 5.715 ;
      RECT 56.275 4.610 80.965 4.780 ;
      RECT 56.275 11.750 80.965 11.920 ;
      RECT 56.355 4.610 56.525 11.920 ;
      RECT 80.715 4.610 80.885 11.920 ;
      RECT 58.345 10.770 58.515 11.920 ;
      RECT 59.365 10.770 59.535 11.920 ;
      RECT 60.385 10.770 60.555 11.920 ;
      RECT 61.405 10.770 61.575 11.920 ;
      RECT 62.425 10.770 62.595 11.920 ;
      RECT 63.445 10.770 63.615 11.920 ;
      RECT 64.465 10.770 64.635 11.920 ;
      RECT 65.485 10.770 65.655 11.920 ;
      RECT 66.505 10.770 66.675 11.920 ;
      RECT 67.525 10.770 67.695 11.920 ;
      RECT 68.545 10.770 68.715 11.920 ;
      RECT 69.565 10.770 69.735 11.920 ;
      RECT 70.585 10.770 70.755 11.920 ;
      RECT 71.605 10.770 71.775 11.920 ;
      RECT 72.625 10.770 72.795 11.920 ;
      RECT 73.645 10.770 73.815 11.920 ;
      RECT 74.665 10.770 74.835 11.920 ;
      RECT 75.685 10.770 75.855 11.920 ;
      RECT 76.705 10.770 76.875 11.920 ;
      RECT 77.725 10.770 77.895 11.920 ;
      RECT 78.745 10.770 78.915 11.920 ;
      RECT 79.765 10.770 79.935 11.920 ;
      RECT 90.590 6.220 90.760 7.910 ;
      RECT 95.210 6.220 95.380 7.910 ;
      RECT 93.215 5.545 95.975 5.715 ;
      RECT 122.230 6.230 122.400 6.900 ;
      RECT 121.095 5.545 122.995 5.715 ;
      RECT 126.850 6.230 127.020 6.900 ;
      RECT 124.855 5.545 126.755 5.715 ;
      RECT 150.110 6.200 150.280 9.930 ;
      RECT 190.830 6.200 191.000 9.930 ;
      RECT 128.615 5.545 211.095 5.715 ;
      RECT 234.450 6.200 234.620 9.930 ;
      RECT 275.170 6.200 275.340 9.930 ;
      RECT 212.955 5.545 295.435 5.715 ;
      RECT 298.430 6.090 298.600 21.040 ;
      RECT 302.790 6.090 302.960 21.040 ;
      RECT 307.150 6.090 307.320 21.040 ;
      RECT 311.510 6.090 311.680 21.040 ;
      RECT 315.870 6.090 316.040 21.040 ;
      RECT 297.295 5.545 315.775 5.715 ;
      RECT 318.770 6.090 318.940 21.040 ;
      RECT 323.130 6.090 323.300 21.040 ;
      RECT 327.490 6.090 327.660 21.040 ;
      RECT 331.850 6.090 332.020 21.040 ;
      RECT 336.210 6.090 336.380 21.040 ;
      RECT 349.470 6.160 349.640 13.970 ;
      RECT 337.975 5.545 359.735 5.715 ;
      RECT 373.090 6.160 373.260 13.970 ;
      RECT 361.595 5.545 383.355 5.715 ;
      RECT 388.710 6.210 388.880 25.920 ;
      RECT 393.430 6.210 393.600 25.920 ;
      RECT 385.215 5.545 395.695 5.715 ;
      RECT 398.690 6.200 398.860 9.930 ;
      RECT 401.050 6.200 401.220 9.930 ;
      RECT 403.410 6.200 403.580 9.930 ;
      RECT 405.175 5.545 407.075 5.715 ;
      RECT 410.930 6.230 411.100 6.900 ;
      RECT 408.935 5.545 410.835 5.715 ;
      RECT 414.690 6.230 414.860 6.900 ;
      RECT 412.695 5.545 414.595 5.715 ;
      RECT 418.450 6.230 418.620 6.900 ;
      RECT 416.455 5.545 418.355 5.715 ;
      RECT 426.045 6.230 426.215 6.900 ;
      RECT 423.550 5.545 425.950 5.715 ;
      RECT 430.305 6.230 430.475 6.900 ;
      RECT 427.810 5.545 430.210 5.715 ;
      RECT 445.565 6.170 445.735 29.960 ;
      RECT 470.285 6.170 470.455 29.960 ;
      RECT 495.005 6.170 495.175 29.960 ;
      RECT 519.725 6.170 519.895 29.960 ;
      RECT 432.070 5.545 531.990 5.715 ;
      RECT 534.985 6.230 535.155 6.900 ;
      RECT 535.845 6.230 536.015 6.900 ;
      RECT 533.850 5.545 535.750 5.715 ;
      RECT 539.605 6.230 539.775 6.900 ;
      RECT 537.610 5.545 539.510 5.715 ;
      RECT 546.865 6.080 547.035 22.050 ;
      RECT 555.585 6.080 555.755 22.050 ;
      RECT 541.370 5.545 559.850 5.715 ;
      RECT 575.205 6.160 575.375 13.970 ;
      RECT 561.710 5.545 575.110 5.715 ;
      RECT 590.465 6.160 590.635 13.970 ;
      RECT 576.970 5.545 590.370 5.715 ;
      RECT 605.725 6.160 605.895 13.970 ;
      RECT 592.230 5.545 605.630 5.715 ;
      RECT 620.985 6.160 621.155 13.970 ;
      RECT 607.490 5.545 620.890 5.715 ;
      RECT 628.245 6.170 628.415 29.960 ;
      RECT 636.965 6.170 637.135 29.960 ;
      RECT 645.685 6.170 645.855 29.960 ;
      RECT 654.405 6.170 654.575 29.960 ;
      RECT 622.750 5.545 658.670 5.715 ;
      RECT 674.025 6.170 674.195 29.960 ;
      RECT 698.745 6.170 698.915 29.960 ;
      RECT 723.465 6.170 723.635 29.960 ;
      RECT 748.185 6.170 748.355 29.960 ;
      RECT 772.905 6.170 773.075 29.960 ;
      RECT 797.625 6.170 797.795 29.960 ;
      RECT 822.345 6.170 822.515 29.960 ;
      RECT 847.065 6.170 847.235 29.960 ;
      RECT 871.785 6.170 871.955 29.960 ;
      RECT 896.505 6.170 896.675 29.960 ;
      RECT 921.225 6.170 921.395 29.960 ;
      RECT 945.945 6.170 946.115 29.960 ;
      RECT 660.530 5.545 958.210 5.715 ;
      RECT 964.745 6.210 964.915 25.920 ;
      RECT 969.105 6.210 969.275 25.920 ;
      RECT 973.465 6.210 973.635 25.920 ;
      RECT 977.825 6.210 977.995 25.920 ;
      RECT 982.185 6.210 982.355 25.920 ;
      RECT 986.545 6.210 986.715 25.920 ;
      RECT 990.905 6.210 991.075 25.920 ;
      RECT 995.265 6.210 995.435 25.920 ;
      RECT 999.625 6.210 999.795 25.920 ;
      RECT 963.610 5.545 999.530 5.715 ;
      RECT 1002.525 6.210 1002.695 25.920 ;
      RECT 1006.885 6.210 1007.055 25.920 ;
      RECT 1011.245 6.210 1011.415 25.920 ;
      RECT 1015.605 6.210 1015.775 25.920 ;
      RECT 1019.965 6.210 1020.135 25.920 ;
      RECT 1024.325 6.210 1024.495 25.920 ;
      RECT 1028.685 6.210 1028.855 25.920 ;
      RECT 1033.045 6.210 1033.215 25.920 ;
      RECT 1037.405 6.210 1037.575 25.920 ;
      RECT 962.675 4.610 1038.605 4.780 ;
      RECT 962.675 26.750 1038.605 26.920 ;
      RECT 962.755 4.610 962.925 26.920 ;
      RECT 1038.355 4.610 1038.525 26.920 ;
      RECT 1043.845 6.170 1044.015 29.960 ;
      RECT 1054.205 6.170 1054.375 29.960 ;
      RECT 1064.565 6.170 1064.735 29.960 ;
      RECT 1074.925 6.170 1075.095 29.960 ;
      RECT 1085.285 6.170 1085.455 29.960 ;
      RECT 1095.645 6.170 1095.815 29.960 ;
      RECT 1106.005 6.170 1106.175 29.960 ;
      RECT 1116.365 6.170 1116.535 29.960 ;
      RECT 1126.725 6.170 1126.895 29.960 ;
      RECT 1137.085 6.170 1137.255 29.960 ;
      RECT 1147.445 6.170 1147.615 29.960 ;
      RECT 1042.710 5.545 1147.350 5.715 ;
      RECT 1041.775 4.610 1148.645 4.780 ;
      RECT 1041.775 30.750 1148.645 30.920 ;
      RECT 1041.855 4.610 1042.025 30.920 ;
      RECT 1148.395 4.610 1148.565 30.920 ;
      RECT 1153.885 6.170 1154.055 29.960 ;
      RECT 1164.245 6.170 1164.415 29.960 ;
      RECT 1174.605 6.170 1174.775 29.960 ;
      RECT 1184.965 6.170 1185.135 29.960 ;
      RECT 1195.325 6.170 1195.495 29.960 ;
      RECT 1205.685 6.170 1205.855 29.960 ;
      RECT 1216.045 6.170 1216.215 29.960 ;
      RECT 1226.405 6.170 1226.575 29.960 ;
      RECT 1236.765 6.170 1236.935 29.960 ;
      RECT 1247.125 6.170 1247.295 29.960 ;
      RECT 1257.485 6.170 1257.655 29.960 ;
      RECT 1152.750 5.545 1257.390 5.715 ;
      RECT 1151.815 4.610 1258.685 4.780 ;
      RECT 1151.815 30.750 1258.685 30.920 ;
      RECT 1151.895 4.610 1152.065 30.920 ;
      RECT 1258.435 4.610 1258.605 30.920 ;
      RECT 1263.925 6.200 1264.095 9.930 ;
      RECT 1262.790 5.545 1264.690 5.715 ;
      RECT 1261.855 4.610 1265.985 4.780 ;
      RECT 1261.855 10.750 1265.985 10.920 ;
      RECT 1261.935 4.610 1262.105 10.920 ;
      RECT 1265.735 4.610 1265.905 10.920 ;
    LAYER met1 ;
      RECT 28.610 5.425 29.040 5.835 ;
      RECT 57.230 5.425 57.660 5.835 ;
      RECT 93.235 5.425 93.665 5.835 ;
      RECT 121.115 5.425 121.545 5.835 ;
      RECT 124.875 5.425 125.305 5.835 ;
      RECT 128.635 5.425 129.065 5.835 ;
      RECT 212.975 5.425 213.405 5.835 ;
      RECT 297.315 5.425 297.745 5.835 ;
      RECT 337.995 5.425 338.425 5.835 ;
      RECT 361.615 5.425 362.045 5.835 ;
      RECT 385.235 5.425 385.665 5.835 ;
      RECT 405.195 5.425 405.625 5.835 ;
      RECT 408.955 5.425 409.385 5.835 ;
      RECT 412.715 5.425 413.145 5.835 ;
      RECT 416.475 5.425 416.905 5.835 ;
      RECT 423.570 5.425 424.000 5.835 ;
      RECT 427.830 5.425 428.260 5.835 ;
      RECT 432.090 5.425 432.520 5.835 ;
      RECT 533.870 5.425 534.300 5.835 ;
      RECT 537.630 5.425 538.060 5.835 ;
      RECT 541.390 5.425 541.820 5.835 ;
      RECT 561.730 5.425 562.160 5.835 ;
      RECT 576.990 5.425 577.420 5.835 ;
      RECT 592.250 5.425 592.680 5.835 ;
      RECT 607.510 5.425 607.940 5.835 ;
      RECT 622.770 5.425 623.200 5.835 ;
      RECT 660.550 5.425 660.980 5.835 ;
      RECT 963.630 5.425 964.060 5.835 ;
      RECT 962.695 4.805 962.985 26.725 ;
      RECT 1042.730 5.425 1043.160 5.835 ;
      RECT 1041.795 4.805 1042.085 30.725 ;
      RECT 1152.770 5.425 1153.200 5.835 ;
      RECT 1151.835 4.805 1152.125 30.725 ;
      RECT 1262.810 5.425 1263.240 5.835 ;
      RECT 1261.875 4.805 1262.165 10.725 ;
      RECT 5.735 6.150 5.995 33.835 ;
      RECT 15.740 6.230 16.000 33.835 ;
      RECT 29.680 6.150 29.940 35.835 ;
      RECT 38.040 6.150 38.300 37.835 ;
      RECT 46.400 6.150 46.660 35.835 ;
      RECT 28.695 5.425 28.955 37.835 ;
      RECT 58.300 6.190 58.560 36.835 ;
      RECT 58.810 6.190 59.070 35.835 ;
      RECT 59.320 6.190 59.580 36.835 ;
      RECT 59.830 6.190 60.090 35.835 ;
      RECT 60.340 6.190 60.600 36.835 ;
      RECT 60.850 6.190 61.110 35.835 ;
      RECT 61.360 6.190 61.620 36.835 ;
      RECT 61.870 6.190 62.130 35.835 ;
      RECT 62.380 6.190 62.640 36.835 ;
      RECT 62.890 6.190 63.150 35.835 ;
      RECT 63.400 6.190 63.660 36.835 ;
      RECT 63.910 6.190 64.170 35.835 ;
      RECT 64.420 6.190 64.680 36.835 ;
      RECT 64.930 6.190 65.190 35.835 ;
      RECT 65.440 6.190 65.700 36.835 ;
      RECT 65.950 6.190 66.210 35.835 ;
      RECT 66.460 6.190 66.720 36.835 ;
      RECT 66.970 6.190 67.230 35.835 ;
      RECT 67.480 6.190 67.740 36.835 ;
      RECT 67.990 6.190 68.250 35.835 ;
      RECT 68.500 6.190 68.760 36.835 ;
      RECT 69.010 6.190 69.270 35.835 ;
      RECT 69.520 6.190 69.780 36.835 ;
      RECT 70.030 6.190 70.290 35.835 ;
      RECT 70.540 6.190 70.800 36.835 ;
      RECT 71.050 6.190 71.310 35.835 ;
      RECT 71.560 6.190 71.820 36.835 ;
      RECT 72.070 6.190 72.330 35.835 ;
      RECT 72.580 6.190 72.840 36.835 ;
      RECT 73.090 6.190 73.350 35.835 ;
      RECT 73.600 6.190 73.860 36.835 ;
      RECT 74.110 6.190 74.370 35.835 ;
      RECT 74.620 6.190 74.880 36.835 ;
      RECT 75.130 6.190 75.390 35.835 ;
      RECT 75.640 6.190 75.900 36.835 ;
      RECT 76.150 6.190 76.410 35.835 ;
      RECT 76.660 6.190 76.920 36.835 ;
      RECT 77.170 6.190 77.430 35.835 ;
      RECT 77.680 6.190 77.940 36.835 ;
      RECT 78.190 6.190 78.450 35.835 ;
      RECT 78.700 6.190 78.960 36.835 ;
      RECT 79.210 6.190 79.470 35.835 ;
      RECT 79.720 6.190 79.980 36.835 ;
      RECT 57.315 5.425 57.575 35.835 ;
      RECT 90.545 6.220 90.805 34.835 ;
      RECT 95.165 6.220 95.425 33.835 ;
      RECT 93.320 5.425 93.580 33.835 ;
      RECT 122.185 6.230 122.445 38.835 ;
      RECT 121.200 5.425 121.460 33.835 ;
      RECT 126.805 6.230 127.065 38.835 ;
      RECT 124.960 5.425 125.220 34.835 ;
      RECT 150.065 6.200 150.325 35.835 ;
      RECT 190.785 6.200 191.045 35.835 ;
      RECT 128.720 5.425 128.980 38.835 ;
      RECT 234.405 6.200 234.665 38.835 ;
      RECT 275.125 6.200 275.385 38.835 ;
      RECT 213.060 5.425 213.320 38.835 ;
      RECT 298.385 6.090 298.645 38.835 ;
      RECT 302.745 6.090 303.005 39.835 ;
      RECT 307.105 6.090 307.365 38.835 ;
      RECT 311.465 6.090 311.725 39.835 ;
      RECT 315.825 6.090 316.085 38.835 ;
      RECT 297.400 5.425 297.660 36.835 ;
      RECT 318.725 6.090 318.985 38.835 ;
      RECT 323.085 6.090 323.345 40.835 ;
      RECT 327.445 6.090 327.705 38.835 ;
      RECT 331.805 6.090 332.065 40.835 ;
      RECT 336.165 6.090 336.425 38.835 ;
      RECT 349.425 6.160 349.685 38.835 ;
      RECT 338.080 5.425 338.340 38.835 ;
      RECT 373.045 6.160 373.305 42.835 ;
      RECT 361.700 5.425 361.960 38.835 ;
      RECT 388.665 6.210 388.925 36.835 ;
      RECT 393.385 6.210 393.645 36.835 ;
      RECT 385.320 5.425 385.580 42.835 ;
      RECT 398.645 6.200 398.905 43.835 ;
      RECT 401.005 6.200 401.265 42.835 ;
      RECT 403.365 6.200 403.625 43.835 ;
      RECT 405.280 5.425 405.540 34.835 ;
      RECT 410.885 6.230 411.145 42.835 ;
      RECT 409.040 5.425 409.300 34.835 ;
      RECT 414.645 6.230 414.905 36.835 ;
      RECT 412.800 5.425 413.060 34.835 ;
      RECT 418.405 6.230 418.665 37.835 ;
      RECT 416.560 5.425 416.820 34.835 ;
      RECT 426.000 6.230 426.260 34.835 ;
      RECT 423.655 5.425 423.915 33.835 ;
      RECT 430.260 6.230 430.520 33.835 ;
      RECT 427.915 5.425 428.175 34.835 ;
      RECT 445.520 6.170 445.780 35.835 ;
      RECT 470.240 6.170 470.500 35.835 ;
      RECT 494.960 6.170 495.220 35.835 ;
      RECT 519.680 6.170 519.940 35.835 ;
      RECT 432.175 5.425 432.435 35.835 ;
      RECT 534.940 6.230 535.200 35.835 ;
      RECT 535.800 6.230 536.060 32.835 ;
      RECT 533.955 5.425 534.215 34.835 ;
      RECT 539.560 6.230 539.820 32.835 ;
      RECT 537.715 5.425 537.975 33.835 ;
      RECT 546.820 6.080 547.080 33.835 ;
      RECT 555.540 6.080 555.800 33.835 ;
      RECT 541.475 5.425 541.735 32.835 ;
      RECT 575.160 6.160 575.420 39.835 ;
      RECT 561.815 5.425 562.075 39.835 ;
      RECT 590.420 6.160 590.680 40.835 ;
      RECT 577.075 5.425 577.335 40.835 ;
      RECT 605.680 6.160 605.940 42.835 ;
      RECT 592.335 5.425 592.595 39.835 ;
      RECT 620.940 6.160 621.200 38.835 ;
      RECT 607.595 5.425 607.855 40.835 ;
      RECT 628.200 6.170 628.460 36.835 ;
      RECT 636.920 6.170 637.180 36.835 ;
      RECT 645.640 6.170 645.900 36.835 ;
      RECT 654.360 6.170 654.620 36.835 ;
      RECT 622.855 5.425 623.115 32.835 ;
      RECT 673.980 6.170 674.240 37.835 ;
      RECT 698.700 6.170 698.960 37.835 ;
      RECT 723.420 6.170 723.680 37.835 ;
      RECT 748.140 6.170 748.400 37.835 ;
      RECT 772.860 6.170 773.120 37.835 ;
      RECT 797.580 6.170 797.840 37.835 ;
      RECT 822.300 6.170 822.560 37.835 ;
      RECT 847.020 6.170 847.280 37.835 ;
      RECT 871.740 6.170 872.000 37.835 ;
      RECT 896.460 6.170 896.720 37.835 ;
      RECT 921.180 6.170 921.440 37.835 ;
      RECT 945.900 6.170 946.160 37.835 ;
      RECT 660.635 5.425 660.895 32.835 ;
      RECT 964.700 6.210 964.960 33.835 ;
      RECT 969.060 6.210 969.320 38.835 ;
      RECT 973.420 6.210 973.680 33.835 ;
      RECT 977.780 6.210 978.040 38.835 ;
      RECT 982.140 6.210 982.400 33.835 ;
      RECT 986.500 6.210 986.760 38.835 ;
      RECT 990.860 6.210 991.120 33.835 ;
      RECT 995.220 6.210 995.480 38.835 ;
      RECT 999.580 6.210 999.840 33.835 ;
      RECT 963.715 5.425 963.975 36.835 ;
      RECT 1002.480 6.210 1002.740 33.835 ;
      RECT 1006.840 6.210 1007.100 42.835 ;
      RECT 1011.200 6.210 1011.460 33.835 ;
      RECT 1015.560 6.210 1015.820 42.835 ;
      RECT 1019.920 6.210 1020.180 33.835 ;
      RECT 1024.280 6.210 1024.540 42.835 ;
      RECT 1028.640 6.210 1028.900 33.835 ;
      RECT 1033.000 6.210 1033.260 42.835 ;
      RECT 1037.360 6.210 1037.620 33.835 ;
      RECT 1043.800 6.170 1044.060 36.835 ;
      RECT 1054.160 6.170 1054.420 36.835 ;
      RECT 1064.520 6.170 1064.780 36.835 ;
      RECT 1074.880 6.170 1075.140 36.835 ;
      RECT 1085.240 6.170 1085.500 36.835 ;
      RECT 1095.600 6.170 1095.860 36.835 ;
      RECT 1105.960 6.170 1106.220 36.835 ;
      RECT 1116.320 6.170 1116.580 36.835 ;
      RECT 1126.680 6.170 1126.940 36.835 ;
      RECT 1137.040 6.170 1137.300 36.835 ;
      RECT 1147.400 6.170 1147.660 36.835 ;
      RECT 1042.815 5.425 1043.075 43.835 ;
      RECT 1153.840 6.170 1154.100 43.835 ;
      RECT 1164.200 6.170 1164.460 43.835 ;
      RECT 1174.560 6.170 1174.820 43.835 ;
      RECT 1184.920 6.170 1185.180 43.835 ;
      RECT 1195.280 6.170 1195.540 43.835 ;
      RECT 1205.640 6.170 1205.900 43.835 ;
      RECT 1216.000 6.170 1216.260 43.835 ;
      RECT 1226.360 6.170 1226.620 43.835 ;
      RECT 1236.720 6.170 1236.980 43.835 ;
      RECT 1247.080 6.170 1247.340 43.835 ;
      RECT 1257.440 6.170 1257.700 43.835 ;
      RECT 1152.855 5.425 1153.115 36.835 ;
      RECT 1263.880 6.200 1264.140 37.835 ;
      RECT 1262.895 5.425 1263.155 34.835 ;
      RECT 962.710 26.425 962.970 33.835 ;
      RECT 1041.810 30.425 1042.070 36.835 ;
      RECT 1151.850 30.425 1152.110 43.835 ;
      RECT 1261.890 10.425 1262.150 37.835 ;
    LAYER met2 ;
      RECT 5.465 33.335 93.850 33.835 ;
      RECT 29.410 35.335 79.740 35.835 ;
      RECT 28.425 37.335 1264.410 37.835 ;
      RECT 58.030 36.335 1153.385 36.835 ;
      RECT 90.275 34.335 1263.425 34.835 ;
      RECT 94.895 33.335 538.245 33.835 ;
      RECT 121.915 38.335 213.590 38.835 ;
      RECT 149.795 35.335 535.470 35.835 ;
      RECT 234.135 38.335 336.695 38.835 ;
      RECT 302.475 39.335 592.865 39.835 ;
      RECT 322.815 40.335 608.125 40.835 ;
      RECT 337.810 38.335 995.750 38.835 ;
      RECT 372.775 42.335 1033.530 42.835 ;
      RECT 398.375 43.335 1257.970 43.835 ;
      RECT 535.530 32.335 661.165 32.835 ;
      RECT 546.550 33.335 1037.890 33.835 ;
  END
END driver

END LIBRARY
