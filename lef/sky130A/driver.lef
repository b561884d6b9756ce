VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO driver
  CLASS BLOCK ;
  FOREIGN driver ;
  ORIGIN 0 0 ;
  SIZE 1273.125 BY 48.800 ;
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
        RECT 308.915 5.545 318.675 5.715 ;
        RECT 1013.950 5.545 1041.150 5.715 ;
      LAYER met1 ;
        RECT 308.935 5.425 309.365 5.835 ;
        RECT 1013.970 5.425 1014.400 5.835 ;
        RECT 309.020 5.425 309.280 41.835 ;
        RECT 1014.055 5.425 1014.315 41.835 ;
      LAYER met2 ;
        RECT 308.750 41.335 1014.585 41.835 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 440.450 6.220 440.620 7.910 ;
        RECT 1268.625 6.200 1268.795 9.930 ;
      LAYER met1 ;
        RECT 440.405 6.220 440.665 45.835 ;
        RECT 1268.580 6.200 1268.840 45.835 ;
      LAYER met2 ;
        RECT 440.135 45.335 1269.110 45.835 ;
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
        RECT 430.835 5.545 436.595 5.715 ;
        RECT 457.965 6.230 458.135 6.900 ;
        RECT 462.225 6.230 462.395 6.900 ;
        RECT 466.485 6.170 466.655 29.960 ;
        RECT 491.205 6.170 491.375 29.960 ;
        RECT 515.925 6.170 516.095 29.960 ;
        RECT 540.645 6.170 540.815 29.960 ;
        RECT 565.365 6.170 565.535 29.960 ;
        RECT 572.025 6.230 572.195 6.900 ;
        RECT 575.785 6.080 575.955 22.050 ;
        RECT 584.505 6.080 584.675 22.050 ;
        RECT 593.225 6.080 593.395 22.050 ;
        RECT 596.125 6.180 596.295 11.950 ;
        RECT 608.385 6.180 608.555 11.950 ;
        RECT 620.645 6.180 620.815 11.950 ;
        RECT 632.905 6.180 633.075 11.950 ;
        RECT 645.165 6.170 645.335 29.960 ;
        RECT 653.885 6.170 654.055 29.960 ;
        RECT 662.605 6.170 662.775 29.960 ;
        RECT 671.325 6.170 671.495 29.960 ;
        RECT 680.045 6.170 680.215 29.960 ;
        RECT 682.945 6.170 683.115 29.960 ;
        RECT 707.665 6.170 707.835 29.960 ;
        RECT 732.385 6.170 732.555 29.960 ;
        RECT 757.105 6.170 757.275 29.960 ;
        RECT 781.825 6.170 781.995 29.960 ;
        RECT 806.545 6.170 806.715 29.960 ;
        RECT 831.265 6.170 831.435 29.960 ;
        RECT 855.985 6.170 856.155 29.960 ;
        RECT 880.705 6.170 880.875 29.960 ;
        RECT 905.425 6.170 905.595 29.960 ;
        RECT 930.145 6.170 930.315 29.960 ;
        RECT 954.865 6.170 955.035 29.960 ;
        RECT 979.585 6.170 979.755 29.960 ;
        RECT 455.895 4.610 980.785 4.780 ;
        RECT 455.895 30.750 980.785 30.920 ;
        RECT 455.975 4.610 456.145 30.920 ;
        RECT 980.535 4.610 980.705 30.920 ;
      LAYER met1 ;
        RECT 26.660 3.790 26.950 13.340 ;
        RECT 430.855 5.425 431.285 5.835 ;
        RECT 455.915 4.805 456.205 30.725 ;
        RECT 430.940 5.425 431.200 44.835 ;
        RECT 457.920 6.230 458.180 44.835 ;
        RECT 462.180 6.230 462.440 44.835 ;
        RECT 466.440 6.170 466.700 44.835 ;
        RECT 491.160 6.170 491.420 44.835 ;
        RECT 515.880 6.170 516.140 44.835 ;
        RECT 540.600 6.170 540.860 44.835 ;
        RECT 565.320 6.170 565.580 44.835 ;
        RECT 571.980 6.230 572.240 44.835 ;
        RECT 575.740 6.080 576.000 44.835 ;
        RECT 584.460 6.080 584.720 44.835 ;
        RECT 593.180 6.080 593.440 44.835 ;
        RECT 596.080 6.180 596.340 44.835 ;
        RECT 608.340 6.180 608.600 44.835 ;
        RECT 620.600 6.180 620.860 44.835 ;
        RECT 632.860 6.180 633.120 44.835 ;
        RECT 645.120 6.170 645.380 44.835 ;
        RECT 653.840 6.170 654.100 44.835 ;
        RECT 662.560 6.170 662.820 44.835 ;
        RECT 671.280 6.170 671.540 44.835 ;
        RECT 680.000 6.170 680.260 44.835 ;
        RECT 682.900 6.170 683.160 44.835 ;
        RECT 707.620 6.170 707.880 44.835 ;
        RECT 732.340 6.170 732.600 44.835 ;
        RECT 757.060 6.170 757.320 44.835 ;
        RECT 781.780 6.170 782.040 44.835 ;
        RECT 806.500 6.170 806.760 44.835 ;
        RECT 831.220 6.170 831.480 44.835 ;
        RECT 855.940 6.170 856.200 44.835 ;
        RECT 880.660 6.170 880.920 44.835 ;
        RECT 905.380 6.170 905.640 44.835 ;
        RECT 930.100 6.170 930.360 44.835 ;
        RECT 954.820 6.170 955.080 44.835 ;
        RECT 979.540 6.170 979.800 44.835 ;
        RECT 26.675 13.040 26.935 44.835 ;
        RECT 455.930 30.425 456.190 44.835 ;
      LAYER met2 ;
        RECT 26.405 44.335 980.070 44.835 ;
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
        RECT 321.670 6.160 321.840 13.970 ;
        RECT 352.390 6.160 352.560 13.970 ;
        RECT 370.650 6.160 370.820 13.970 ;
        RECT 401.370 6.160 401.540 13.970 ;
        RECT 419.630 6.210 419.800 25.920 ;
        RECT 424.350 6.210 424.520 25.920 ;
        RECT 429.070 6.210 429.240 25.920 ;
        RECT 439.590 6.220 439.760 7.910 ;
        RECT 443.350 6.230 443.520 6.900 ;
        RECT 447.110 6.230 447.280 6.900 ;
        RECT 450.870 6.230 451.040 6.900 ;
        RECT 87.660 4.610 452.930 4.780 ;
        RECT 87.660 26.750 452.930 26.920 ;
        RECT 87.740 4.610 87.910 26.920 ;
        RECT 452.680 4.610 452.850 26.920 ;
        RECT 0.235 0.210 1272.995 0.380 ;
        RECT 0.235 48.420 1272.995 48.590 ;
        RECT 0.315 0.210 0.485 48.590 ;
        RECT 1272.745 0.210 1272.915 48.590 ;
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
        RECT 321.625 6.160 321.885 32.835 ;
        RECT 352.345 6.160 352.605 32.835 ;
        RECT 370.605 6.160 370.865 32.835 ;
        RECT 401.325 6.160 401.585 32.835 ;
        RECT 419.585 6.210 419.845 32.835 ;
        RECT 424.305 6.210 424.565 32.835 ;
        RECT 429.025 6.210 429.285 32.835 ;
        RECT 439.545 6.220 439.805 32.835 ;
        RECT 443.305 6.230 443.565 32.835 ;
        RECT 447.065 6.230 447.325 32.835 ;
        RECT 450.825 6.230 451.085 32.835 ;
        RECT 3.235 8.425 3.495 32.835 ;
        RECT 87.695 26.425 87.955 32.835 ;
        RECT 0.270 31.335 0.530 32.835 ;
        RECT 0.255 0.405 0.545 48.395 ;
      LAYER met2 ;
        RECT 0.000 32.335 451.355 32.835 ;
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
      RECT 297.295 5.545 307.055 5.715 ;
      RECT 310.050 6.090 310.220 21.040 ;
      RECT 314.410 6.090 314.580 21.040 ;
      RECT 318.770 6.090 318.940 21.040 ;
      RECT 337.030 6.160 337.200 13.970 ;
      RECT 367.750 6.160 367.920 13.970 ;
      RECT 320.535 5.545 367.655 5.715 ;
      RECT 386.010 6.160 386.180 13.970 ;
      RECT 416.730 6.160 416.900 13.970 ;
      RECT 369.515 5.545 416.635 5.715 ;
      RECT 421.990 6.210 422.160 25.920 ;
      RECT 426.710 6.210 426.880 25.920 ;
      RECT 418.495 5.545 428.975 5.715 ;
      RECT 431.970 6.200 432.140 9.930 ;
      RECT 434.330 6.200 434.500 9.930 ;
      RECT 436.690 6.200 436.860 9.930 ;
      RECT 438.455 5.545 440.355 5.715 ;
      RECT 444.210 6.230 444.380 6.900 ;
      RECT 442.215 5.545 444.115 5.715 ;
      RECT 447.970 6.230 448.140 6.900 ;
      RECT 445.975 5.545 447.875 5.715 ;
      RECT 451.730 6.230 451.900 6.900 ;
      RECT 449.735 5.545 451.635 5.715 ;
      RECT 459.325 6.230 459.495 6.900 ;
      RECT 456.830 5.545 459.230 5.715 ;
      RECT 463.585 6.230 463.755 6.900 ;
      RECT 461.090 5.545 463.490 5.715 ;
      RECT 478.845 6.170 479.015 29.960 ;
      RECT 503.565 6.170 503.735 29.960 ;
      RECT 528.285 6.170 528.455 29.960 ;
      RECT 553.005 6.170 553.175 29.960 ;
      RECT 465.350 5.545 565.270 5.715 ;
      RECT 568.265 6.230 568.435 6.900 ;
      RECT 569.125 6.230 569.295 6.900 ;
      RECT 567.130 5.545 569.030 5.715 ;
      RECT 572.885 6.230 573.055 6.900 ;
      RECT 570.890 5.545 572.790 5.715 ;
      RECT 580.145 6.080 580.315 22.050 ;
      RECT 588.865 6.080 589.035 22.050 ;
      RECT 574.650 5.545 593.130 5.715 ;
      RECT 605.485 6.180 605.655 11.950 ;
      RECT 594.990 5.545 605.390 5.715 ;
      RECT 617.745 6.180 617.915 11.950 ;
      RECT 607.250 5.545 617.650 5.715 ;
      RECT 630.005 6.180 630.175 11.950 ;
      RECT 619.510 5.545 629.910 5.715 ;
      RECT 642.265 6.180 642.435 11.950 ;
      RECT 631.770 5.545 642.170 5.715 ;
      RECT 649.525 6.170 649.695 29.960 ;
      RECT 658.245 6.170 658.415 29.960 ;
      RECT 666.965 6.170 667.135 29.960 ;
      RECT 675.685 6.170 675.855 29.960 ;
      RECT 644.030 5.545 679.950 5.715 ;
      RECT 695.305 6.170 695.475 29.960 ;
      RECT 720.025 6.170 720.195 29.960 ;
      RECT 744.745 6.170 744.915 29.960 ;
      RECT 769.465 6.170 769.635 29.960 ;
      RECT 794.185 6.170 794.355 29.960 ;
      RECT 818.905 6.170 819.075 29.960 ;
      RECT 843.625 6.170 843.795 29.960 ;
      RECT 868.345 6.170 868.515 29.960 ;
      RECT 893.065 6.170 893.235 29.960 ;
      RECT 917.785 6.170 917.955 29.960 ;
      RECT 942.505 6.170 942.675 29.960 ;
      RECT 967.225 6.170 967.395 29.960 ;
      RECT 681.810 5.545 979.490 5.715 ;
      RECT 986.025 6.210 986.195 25.920 ;
      RECT 990.385 6.210 990.555 25.920 ;
      RECT 994.745 6.210 994.915 25.920 ;
      RECT 999.105 6.210 999.275 25.920 ;
      RECT 1003.465 6.210 1003.635 25.920 ;
      RECT 1007.825 6.210 1007.995 25.920 ;
      RECT 1012.185 6.210 1012.355 25.920 ;
      RECT 984.890 5.545 1012.090 5.715 ;
      RECT 1015.085 6.210 1015.255 25.920 ;
      RECT 1019.445 6.210 1019.615 25.920 ;
      RECT 1023.805 6.210 1023.975 25.920 ;
      RECT 1028.165 6.210 1028.335 25.920 ;
      RECT 1032.525 6.210 1032.695 25.920 ;
      RECT 1036.885 6.210 1037.055 25.920 ;
      RECT 1041.245 6.210 1041.415 25.920 ;
      RECT 983.955 4.610 1042.445 4.780 ;
      RECT 983.955 26.750 1042.445 26.920 ;
      RECT 984.035 4.610 984.205 26.920 ;
      RECT 1042.195 4.610 1042.365 26.920 ;
      RECT 1047.685 6.170 1047.855 29.960 ;
      RECT 1058.045 6.170 1058.215 29.960 ;
      RECT 1068.405 6.170 1068.575 29.960 ;
      RECT 1078.765 6.170 1078.935 29.960 ;
      RECT 1089.125 6.170 1089.295 29.960 ;
      RECT 1099.485 6.170 1099.655 29.960 ;
      RECT 1109.845 6.170 1110.015 29.960 ;
      RECT 1120.205 6.170 1120.375 29.960 ;
      RECT 1130.565 6.170 1130.735 29.960 ;
      RECT 1140.925 6.170 1141.095 29.960 ;
      RECT 1151.285 6.170 1151.455 29.960 ;
      RECT 1046.550 5.545 1151.190 5.715 ;
      RECT 1045.615 4.610 1152.485 4.780 ;
      RECT 1045.615 30.750 1152.485 30.920 ;
      RECT 1045.695 4.610 1045.865 30.920 ;
      RECT 1152.235 4.610 1152.405 30.920 ;
      RECT 1157.725 6.170 1157.895 29.960 ;
      RECT 1168.085 6.170 1168.255 29.960 ;
      RECT 1178.445 6.170 1178.615 29.960 ;
      RECT 1188.805 6.170 1188.975 29.960 ;
      RECT 1199.165 6.170 1199.335 29.960 ;
      RECT 1209.525 6.170 1209.695 29.960 ;
      RECT 1219.885 6.170 1220.055 29.960 ;
      RECT 1230.245 6.170 1230.415 29.960 ;
      RECT 1240.605 6.170 1240.775 29.960 ;
      RECT 1250.965 6.170 1251.135 29.960 ;
      RECT 1261.325 6.170 1261.495 29.960 ;
      RECT 1156.590 5.545 1261.230 5.715 ;
      RECT 1155.655 4.610 1262.525 4.780 ;
      RECT 1155.655 30.750 1262.525 30.920 ;
      RECT 1155.735 4.610 1155.905 30.920 ;
      RECT 1262.275 4.610 1262.445 30.920 ;
      RECT 1267.765 6.200 1267.935 9.930 ;
      RECT 1266.630 5.545 1268.530 5.715 ;
      RECT 1265.695 4.610 1269.825 4.780 ;
      RECT 1265.695 10.750 1269.825 10.920 ;
      RECT 1265.775 4.610 1265.945 10.920 ;
      RECT 1269.575 4.610 1269.745 10.920 ;
    LAYER met1 ;
      RECT 28.610 5.425 29.040 5.835 ;
      RECT 57.230 5.425 57.660 5.835 ;
      RECT 93.235 5.425 93.665 5.835 ;
      RECT 121.115 5.425 121.545 5.835 ;
      RECT 124.875 5.425 125.305 5.835 ;
      RECT 128.635 5.425 129.065 5.835 ;
      RECT 212.975 5.425 213.405 5.835 ;
      RECT 297.315 5.425 297.745 5.835 ;
      RECT 320.555 5.425 320.985 5.835 ;
      RECT 369.535 5.425 369.965 5.835 ;
      RECT 418.515 5.425 418.945 5.835 ;
      RECT 438.475 5.425 438.905 5.835 ;
      RECT 442.235 5.425 442.665 5.835 ;
      RECT 445.995 5.425 446.425 5.835 ;
      RECT 449.755 5.425 450.185 5.835 ;
      RECT 456.850 5.425 457.280 5.835 ;
      RECT 461.110 5.425 461.540 5.835 ;
      RECT 465.370 5.425 465.800 5.835 ;
      RECT 567.150 5.425 567.580 5.835 ;
      RECT 570.910 5.425 571.340 5.835 ;
      RECT 574.670 5.425 575.100 5.835 ;
      RECT 595.010 5.425 595.440 5.835 ;
      RECT 607.270 5.425 607.700 5.835 ;
      RECT 619.530 5.425 619.960 5.835 ;
      RECT 631.790 5.425 632.220 5.835 ;
      RECT 644.050 5.425 644.480 5.835 ;
      RECT 681.830 5.425 682.260 5.835 ;
      RECT 984.910 5.425 985.340 5.835 ;
      RECT 983.975 4.805 984.265 26.725 ;
      RECT 1046.570 5.425 1047.000 5.835 ;
      RECT 1045.635 4.805 1045.925 30.725 ;
      RECT 1156.610 5.425 1157.040 5.835 ;
      RECT 1155.675 4.805 1155.965 30.725 ;
      RECT 1266.650 5.425 1267.080 5.835 ;
      RECT 1265.715 4.805 1266.005 10.725 ;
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
      RECT 297.400 5.425 297.660 36.835 ;
      RECT 310.005 6.090 310.265 38.835 ;
      RECT 314.365 6.090 314.625 40.835 ;
      RECT 318.725 6.090 318.985 38.835 ;
      RECT 336.985 6.160 337.245 38.835 ;
      RECT 367.705 6.160 367.965 38.835 ;
      RECT 320.640 5.425 320.900 38.835 ;
      RECT 385.965 6.160 386.225 42.835 ;
      RECT 416.685 6.160 416.945 42.835 ;
      RECT 369.620 5.425 369.880 38.835 ;
      RECT 421.945 6.210 422.205 36.835 ;
      RECT 426.665 6.210 426.925 36.835 ;
      RECT 418.600 5.425 418.860 42.835 ;
      RECT 431.925 6.200 432.185 43.835 ;
      RECT 434.285 6.200 434.545 42.835 ;
      RECT 436.645 6.200 436.905 43.835 ;
      RECT 438.560 5.425 438.820 34.835 ;
      RECT 444.165 6.230 444.425 42.835 ;
      RECT 442.320 5.425 442.580 34.835 ;
      RECT 447.925 6.230 448.185 36.835 ;
      RECT 446.080 5.425 446.340 34.835 ;
      RECT 451.685 6.230 451.945 37.835 ;
      RECT 449.840 5.425 450.100 34.835 ;
      RECT 459.280 6.230 459.540 34.835 ;
      RECT 456.935 5.425 457.195 33.835 ;
      RECT 463.540 6.230 463.800 33.835 ;
      RECT 461.195 5.425 461.455 34.835 ;
      RECT 478.800 6.170 479.060 35.835 ;
      RECT 503.520 6.170 503.780 35.835 ;
      RECT 528.240 6.170 528.500 35.835 ;
      RECT 552.960 6.170 553.220 35.835 ;
      RECT 465.455 5.425 465.715 35.835 ;
      RECT 568.220 6.230 568.480 35.835 ;
      RECT 569.080 6.230 569.340 32.835 ;
      RECT 567.235 5.425 567.495 34.835 ;
      RECT 572.840 6.230 573.100 32.835 ;
      RECT 570.995 5.425 571.255 33.835 ;
      RECT 580.100 6.080 580.360 33.835 ;
      RECT 588.820 6.080 589.080 33.835 ;
      RECT 574.755 5.425 575.015 32.835 ;
      RECT 605.440 6.180 605.700 39.835 ;
      RECT 595.095 5.425 595.355 39.835 ;
      RECT 617.700 6.180 617.960 40.835 ;
      RECT 607.355 5.425 607.615 40.835 ;
      RECT 629.960 6.180 630.220 42.835 ;
      RECT 619.615 5.425 619.875 39.835 ;
      RECT 642.220 6.180 642.480 38.835 ;
      RECT 631.875 5.425 632.135 40.835 ;
      RECT 649.480 6.170 649.740 36.835 ;
      RECT 658.200 6.170 658.460 36.835 ;
      RECT 666.920 6.170 667.180 36.835 ;
      RECT 675.640 6.170 675.900 36.835 ;
      RECT 644.135 5.425 644.395 32.835 ;
      RECT 695.260 6.170 695.520 37.835 ;
      RECT 719.980 6.170 720.240 37.835 ;
      RECT 744.700 6.170 744.960 37.835 ;
      RECT 769.420 6.170 769.680 37.835 ;
      RECT 794.140 6.170 794.400 37.835 ;
      RECT 818.860 6.170 819.120 37.835 ;
      RECT 843.580 6.170 843.840 37.835 ;
      RECT 868.300 6.170 868.560 37.835 ;
      RECT 893.020 6.170 893.280 37.835 ;
      RECT 917.740 6.170 918.000 37.835 ;
      RECT 942.460 6.170 942.720 37.835 ;
      RECT 967.180 6.170 967.440 37.835 ;
      RECT 681.915 5.425 682.175 32.835 ;
      RECT 985.980 6.210 986.240 33.835 ;
      RECT 990.340 6.210 990.600 38.835 ;
      RECT 994.700 6.210 994.960 33.835 ;
      RECT 999.060 6.210 999.320 38.835 ;
      RECT 1003.420 6.210 1003.680 33.835 ;
      RECT 1007.780 6.210 1008.040 38.835 ;
      RECT 1012.140 6.210 1012.400 33.835 ;
      RECT 984.995 5.425 985.255 36.835 ;
      RECT 1015.040 6.210 1015.300 33.835 ;
      RECT 1019.400 6.210 1019.660 42.835 ;
      RECT 1023.760 6.210 1024.020 33.835 ;
      RECT 1028.120 6.210 1028.380 42.835 ;
      RECT 1032.480 6.210 1032.740 33.835 ;
      RECT 1036.840 6.210 1037.100 42.835 ;
      RECT 1041.200 6.210 1041.460 33.835 ;
      RECT 1047.640 6.170 1047.900 36.835 ;
      RECT 1058.000 6.170 1058.260 36.835 ;
      RECT 1068.360 6.170 1068.620 36.835 ;
      RECT 1078.720 6.170 1078.980 36.835 ;
      RECT 1089.080 6.170 1089.340 36.835 ;
      RECT 1099.440 6.170 1099.700 36.835 ;
      RECT 1109.800 6.170 1110.060 36.835 ;
      RECT 1120.160 6.170 1120.420 36.835 ;
      RECT 1130.520 6.170 1130.780 36.835 ;
      RECT 1140.880 6.170 1141.140 36.835 ;
      RECT 1151.240 6.170 1151.500 36.835 ;
      RECT 1046.655 5.425 1046.915 43.835 ;
      RECT 1157.680 6.170 1157.940 43.835 ;
      RECT 1168.040 6.170 1168.300 43.835 ;
      RECT 1178.400 6.170 1178.660 43.835 ;
      RECT 1188.760 6.170 1189.020 43.835 ;
      RECT 1199.120 6.170 1199.380 43.835 ;
      RECT 1209.480 6.170 1209.740 43.835 ;
      RECT 1219.840 6.170 1220.100 43.835 ;
      RECT 1230.200 6.170 1230.460 43.835 ;
      RECT 1240.560 6.170 1240.820 43.835 ;
      RECT 1250.920 6.170 1251.180 43.835 ;
      RECT 1261.280 6.170 1261.540 43.835 ;
      RECT 1156.695 5.425 1156.955 36.835 ;
      RECT 1267.720 6.200 1267.980 37.835 ;
      RECT 1266.735 5.425 1266.995 34.835 ;
      RECT 983.990 26.425 984.250 33.835 ;
      RECT 1045.650 30.425 1045.910 36.835 ;
      RECT 1155.690 30.425 1155.950 43.835 ;
      RECT 1265.730 10.425 1265.990 37.835 ;
    LAYER met2 ;
      RECT 5.465 33.335 93.850 33.835 ;
      RECT 29.410 35.335 79.740 35.835 ;
      RECT 28.425 37.335 1268.250 37.835 ;
      RECT 58.030 36.335 1157.225 36.835 ;
      RECT 90.275 34.335 1267.265 34.835 ;
      RECT 94.895 33.335 571.525 33.835 ;
      RECT 121.915 38.335 213.590 38.835 ;
      RECT 149.795 35.335 568.750 35.835 ;
      RECT 234.135 38.335 319.255 38.835 ;
      RECT 302.475 39.335 620.145 39.835 ;
      RECT 314.095 40.335 632.405 40.835 ;
      RECT 320.370 38.335 1008.310 38.835 ;
      RECT 385.695 42.335 1037.370 42.835 ;
      RECT 431.655 43.335 1261.810 43.835 ;
      RECT 568.810 32.335 682.445 32.835 ;
      RECT 579.830 33.335 1041.730 33.835 ;
  END
END driver

END LIBRARY
