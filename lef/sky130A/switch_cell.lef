VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO switch_cell
  CLASS BLOCK ;
  FOREIGN switch_cell ;
  ORIGIN 0 0 ;
  SIZE 1314.525 BY 50.205 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.110 7.520 8.280 12.610 ;
        RECT 10.150 7.520 10.320 12.610 ;
        RECT 12.190 7.520 12.360 12.610 ;
        RECT 14.230 7.520 14.400 12.610 ;
        RECT 16.270 7.520 16.440 12.610 ;
        RECT 18.310 7.520 18.480 12.610 ;
        RECT 20.350 7.520 20.520 12.610 ;
        RECT 22.390 7.520 22.560 12.610 ;
        RECT 24.430 7.520 24.600 12.610 ;
        RECT 26.470 7.520 26.640 12.610 ;
        RECT 28.510 7.520 28.680 12.610 ;
        RECT 30.550 7.520 30.720 12.610 ;
        RECT 32.590 7.520 32.760 12.610 ;
        RECT 34.630 7.520 34.800 12.610 ;
        RECT 36.670 7.520 36.840 12.610 ;
        RECT 38.710 7.520 38.880 12.610 ;
        RECT 40.750 7.520 40.920 12.610 ;
      LAYER met1 ;
        RECT 8.065 7.520 8.325 15.065 ;
        RECT 10.105 7.520 10.365 15.065 ;
        RECT 12.145 7.520 12.405 15.065 ;
        RECT 14.185 7.520 14.445 15.065 ;
        RECT 16.225 7.520 16.485 15.065 ;
        RECT 18.265 7.520 18.525 15.065 ;
        RECT 20.305 7.520 20.565 15.065 ;
        RECT 22.345 7.520 22.605 15.065 ;
        RECT 24.385 7.520 24.645 15.065 ;
        RECT 26.425 7.520 26.685 15.065 ;
        RECT 28.465 7.520 28.725 15.065 ;
        RECT 30.505 7.520 30.765 15.065 ;
        RECT 32.545 7.520 32.805 15.065 ;
        RECT 34.585 7.520 34.845 15.065 ;
        RECT 36.625 7.520 36.885 15.065 ;
        RECT 38.665 7.520 38.925 15.065 ;
        RECT 40.705 7.520 40.965 15.065 ;
      LAYER met2 ;
        RECT 8.015 13.065 41.015 15.065 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.130 7.520 9.300 12.610 ;
        RECT 11.170 7.520 11.340 12.610 ;
        RECT 13.210 7.520 13.380 12.610 ;
        RECT 15.250 7.520 15.420 12.610 ;
        RECT 17.290 7.520 17.460 12.610 ;
        RECT 19.330 7.520 19.500 12.610 ;
        RECT 21.370 7.520 21.540 12.610 ;
        RECT 23.410 7.520 23.580 12.610 ;
        RECT 25.450 7.520 25.620 12.610 ;
        RECT 27.490 7.520 27.660 12.610 ;
        RECT 29.530 7.520 29.700 12.610 ;
        RECT 31.570 7.520 31.740 12.610 ;
        RECT 33.610 7.520 33.780 12.610 ;
        RECT 35.650 7.520 35.820 12.610 ;
        RECT 37.690 7.520 37.860 12.610 ;
        RECT 39.730 7.520 39.900 12.610 ;
      LAYER met1 ;
        RECT 9.085 4.470 9.345 12.610 ;
        RECT 11.125 4.470 11.385 12.610 ;
        RECT 13.165 4.470 13.425 12.610 ;
        RECT 15.205 4.470 15.465 12.610 ;
        RECT 17.245 4.470 17.505 12.610 ;
        RECT 19.285 4.470 19.545 12.610 ;
        RECT 21.325 4.470 21.585 12.610 ;
        RECT 23.365 4.470 23.625 12.610 ;
        RECT 25.405 4.470 25.665 12.610 ;
        RECT 27.445 4.470 27.705 12.610 ;
        RECT 29.485 4.470 29.745 12.610 ;
        RECT 31.525 4.470 31.785 12.610 ;
        RECT 33.565 4.470 33.825 12.610 ;
        RECT 35.605 4.470 35.865 12.610 ;
        RECT 37.645 4.470 37.905 12.610 ;
        RECT 39.685 4.470 39.945 12.610 ;
      LAYER met2 ;
        RECT 8.015 4.470 41.015 6.470 ;
    END
  END col
  PIN en
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 53.675 6.950 55.225 7.120 ;
        RECT 57.085 6.950 58.635 7.120 ;
        RECT 63.680 6.950 65.230 7.120 ;
        RECT 67.090 6.950 69.150 7.120 ;
        RECT 133.835 6.950 136.595 7.120 ;
      LAYER met1 ;
        RECT 53.695 6.830 54.125 7.240 ;
        RECT 57.105 6.830 57.535 7.240 ;
        RECT 63.700 6.830 64.130 7.240 ;
        RECT 67.110 6.830 67.540 7.240 ;
        RECT 133.855 6.830 134.285 7.240 ;
        RECT 53.780 6.830 54.040 40.240 ;
        RECT 57.190 6.830 57.450 40.240 ;
        RECT 63.785 6.830 64.045 40.240 ;
        RECT 67.195 6.830 67.455 40.240 ;
        RECT 133.940 6.830 134.200 40.240 ;
      LAYER met2 ;
        RECT 53.510 39.740 134.470 40.240 ;
    END
  END en
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 5.085 5.060 42.635 5.230 ;
        RECT 5.085 14.035 42.635 14.205 ;
        RECT 5.165 5.060 5.335 14.205 ;
        RECT 42.385 5.060 42.555 14.205 ;
        RECT 64.815 7.635 64.985 8.305 ;
        RECT 68.225 7.625 68.395 9.315 ;
        RECT 69.245 7.625 69.415 9.315 ;
        RECT 62.745 6.015 70.445 6.185 ;
        RECT 62.745 10.155 70.445 10.325 ;
        RECT 62.825 6.015 62.995 10.325 ;
        RECT 70.195 6.015 70.365 10.325 ;
        RECT 76.180 5.000 127.220 5.170 ;
        RECT 76.180 14.170 127.220 14.340 ;
        RECT 76.260 5.000 76.430 14.340 ;
        RECT 126.970 5.000 127.140 14.340 ;
      LAYER met1 ;
        RECT 5.105 5.255 5.395 14.010 ;
        RECT 62.765 6.210 63.055 10.130 ;
        RECT 76.200 5.195 76.490 14.145 ;
        RECT 5.120 13.710 5.380 38.240 ;
        RECT 64.770 7.635 65.030 38.240 ;
        RECT 68.180 7.625 68.440 38.240 ;
        RECT 69.200 7.625 69.460 38.240 ;
        RECT 62.780 9.830 63.040 38.240 ;
        RECT 76.215 13.845 76.475 38.240 ;
      LAYER met2 ;
        RECT 4.850 37.740 76.745 38.240 ;
    END
  END vdd
  PIN vhv
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 442.795 6.950 448.555 7.120 ;
        RECT 469.925 7.635 470.095 8.305 ;
        RECT 474.185 7.635 474.355 8.305 ;
        RECT 478.445 7.575 478.615 31.365 ;
        RECT 503.165 7.575 503.335 31.365 ;
        RECT 527.885 7.575 528.055 31.365 ;
        RECT 552.605 7.575 552.775 31.365 ;
        RECT 577.325 7.575 577.495 31.365 ;
        RECT 583.985 7.635 584.155 8.305 ;
        RECT 587.745 7.485 587.915 23.455 ;
        RECT 596.465 7.485 596.635 23.455 ;
        RECT 605.185 7.485 605.355 23.455 ;
        RECT 608.085 7.565 608.255 15.375 ;
        RECT 623.345 7.565 623.515 15.375 ;
        RECT 638.605 7.565 638.775 15.375 ;
        RECT 653.865 7.565 654.035 15.375 ;
        RECT 669.125 7.575 669.295 31.365 ;
        RECT 677.845 7.575 678.015 31.365 ;
        RECT 686.565 7.575 686.735 31.365 ;
        RECT 695.285 7.575 695.455 31.365 ;
        RECT 704.005 7.575 704.175 31.365 ;
        RECT 706.905 7.575 707.075 31.365 ;
        RECT 731.625 7.575 731.795 31.365 ;
        RECT 756.345 7.575 756.515 31.365 ;
        RECT 781.065 7.575 781.235 31.365 ;
        RECT 805.785 7.575 805.955 31.365 ;
        RECT 830.505 7.575 830.675 31.365 ;
        RECT 855.225 7.575 855.395 31.365 ;
        RECT 879.945 7.575 880.115 31.365 ;
        RECT 904.665 7.575 904.835 31.365 ;
        RECT 929.385 7.575 929.555 31.365 ;
        RECT 954.105 7.575 954.275 31.365 ;
        RECT 978.825 7.575 978.995 31.365 ;
        RECT 1003.545 7.575 1003.715 31.365 ;
        RECT 467.855 6.015 1004.745 6.185 ;
        RECT 467.855 32.155 1004.745 32.325 ;
        RECT 467.935 6.015 468.105 32.325 ;
        RECT 1004.495 6.015 1004.665 32.325 ;
      LAYER met1 ;
        RECT 442.815 6.830 443.245 7.240 ;
        RECT 467.875 6.210 468.165 32.130 ;
        RECT 442.900 6.830 443.160 47.240 ;
        RECT 469.880 7.635 470.140 47.240 ;
        RECT 474.140 7.635 474.400 47.240 ;
        RECT 478.400 7.575 478.660 47.240 ;
        RECT 503.120 7.575 503.380 47.240 ;
        RECT 527.840 7.575 528.100 47.240 ;
        RECT 552.560 7.575 552.820 47.240 ;
        RECT 577.280 7.575 577.540 47.240 ;
        RECT 583.940 7.635 584.200 47.240 ;
        RECT 587.700 7.485 587.960 47.240 ;
        RECT 596.420 7.485 596.680 47.240 ;
        RECT 605.140 7.485 605.400 47.240 ;
        RECT 608.040 7.565 608.300 47.240 ;
        RECT 623.300 7.565 623.560 47.240 ;
        RECT 638.560 7.565 638.820 47.240 ;
        RECT 653.820 7.565 654.080 47.240 ;
        RECT 669.080 7.575 669.340 47.240 ;
        RECT 677.800 7.575 678.060 47.240 ;
        RECT 686.520 7.575 686.780 47.240 ;
        RECT 695.240 7.575 695.500 47.240 ;
        RECT 703.960 7.575 704.220 47.240 ;
        RECT 706.860 7.575 707.120 47.240 ;
        RECT 731.580 7.575 731.840 47.240 ;
        RECT 756.300 7.575 756.560 47.240 ;
        RECT 781.020 7.575 781.280 47.240 ;
        RECT 805.740 7.575 806.000 47.240 ;
        RECT 830.460 7.575 830.720 47.240 ;
        RECT 855.180 7.575 855.440 47.240 ;
        RECT 879.900 7.575 880.160 47.240 ;
        RECT 904.620 7.575 904.880 47.240 ;
        RECT 929.340 7.575 929.600 47.240 ;
        RECT 954.060 7.575 954.320 47.240 ;
        RECT 978.780 7.575 979.040 47.240 ;
        RECT 1003.500 7.575 1003.760 47.240 ;
        RECT 467.890 31.830 468.150 47.240 ;
      LAYER met2 ;
        RECT 442.630 46.740 1004.030 47.240 ;
    END
  END vhv
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 44.280 7.545 44.450 10.935 ;
        RECT 45.300 7.545 45.470 10.935 ;
        RECT 46.320 7.545 46.490 10.935 ;
        RECT 47.340 7.545 47.510 10.935 ;
        RECT 3.200 3.175 49.980 3.345 ;
        RECT 3.200 18.550 49.980 18.720 ;
        RECT 3.280 3.175 3.450 18.720 ;
        RECT 49.730 3.175 49.900 18.720 ;
        RECT 54.810 7.555 54.980 7.885 ;
        RECT 58.220 7.625 58.390 9.315 ;
        RECT 52.740 6.015 59.930 6.185 ;
        RECT 52.740 10.155 59.930 10.325 ;
        RECT 52.820 6.015 52.990 10.325 ;
        RECT 59.680 6.015 59.850 10.325 ;
        RECT 134.970 7.625 135.140 9.315 ;
        RECT 136.690 7.625 136.860 9.315 ;
        RECT 139.590 7.625 139.760 9.315 ;
        RECT 141.310 7.625 141.480 9.315 ;
        RECT 144.210 7.605 144.380 11.335 ;
        RECT 171.230 7.635 171.400 8.305 ;
        RECT 174.990 7.605 175.160 11.335 ;
        RECT 215.710 7.605 215.880 11.335 ;
        RECT 256.430 7.605 256.600 11.335 ;
        RECT 259.330 7.605 259.500 11.335 ;
        RECT 300.050 7.605 300.220 11.335 ;
        RECT 340.770 7.605 340.940 11.335 ;
        RECT 384.350 7.565 384.520 15.375 ;
        RECT 405.070 7.565 405.240 15.375 ;
        RECT 407.970 7.565 408.140 15.375 ;
        RECT 428.690 7.565 428.860 15.375 ;
        RECT 431.590 7.615 431.760 27.325 ;
        RECT 436.310 7.615 436.480 27.325 ;
        RECT 441.030 7.615 441.200 27.325 ;
        RECT 451.550 7.625 451.720 9.315 ;
        RECT 455.310 7.635 455.480 8.305 ;
        RECT 459.070 7.635 459.240 8.305 ;
        RECT 462.830 7.635 463.000 8.305 ;
        RECT 132.900 6.015 464.890 6.185 ;
        RECT 132.900 28.155 464.890 28.325 ;
        RECT 132.980 6.015 133.150 28.325 ;
        RECT 464.640 6.015 464.810 28.325 ;
        RECT 0.235 0.210 1314.395 0.380 ;
        RECT 0.235 49.825 1314.395 49.995 ;
        RECT 0.315 0.210 0.485 49.995 ;
        RECT 1314.145 0.210 1314.315 49.995 ;
      LAYER met1 ;
        RECT 3.475 3.115 49.705 3.405 ;
        RECT 44.235 3.115 44.495 10.935 ;
        RECT 45.255 3.115 45.515 10.935 ;
        RECT 46.275 3.115 46.535 10.935 ;
        RECT 47.295 3.115 47.555 10.935 ;
        RECT 52.760 6.210 53.050 10.130 ;
        RECT 132.920 6.210 133.210 28.130 ;
        RECT 3.475 3.115 3.735 37.240 ;
        RECT 54.765 7.555 55.025 37.240 ;
        RECT 58.175 7.625 58.435 37.240 ;
        RECT 134.925 7.625 135.185 37.240 ;
        RECT 136.645 7.625 136.905 37.240 ;
        RECT 139.545 7.625 139.805 37.240 ;
        RECT 141.265 7.625 141.525 37.240 ;
        RECT 144.165 7.605 144.425 37.240 ;
        RECT 171.185 7.635 171.445 37.240 ;
        RECT 174.945 7.605 175.205 37.240 ;
        RECT 215.665 7.605 215.925 37.240 ;
        RECT 256.385 7.605 256.645 37.240 ;
        RECT 259.285 7.605 259.545 37.240 ;
        RECT 300.005 7.605 300.265 37.240 ;
        RECT 340.725 7.605 340.985 37.240 ;
        RECT 384.305 7.565 384.565 37.240 ;
        RECT 405.025 7.565 405.285 37.240 ;
        RECT 407.925 7.565 408.185 37.240 ;
        RECT 428.645 7.565 428.905 37.240 ;
        RECT 431.545 7.615 431.805 37.240 ;
        RECT 436.265 7.615 436.525 37.240 ;
        RECT 440.985 7.615 441.245 37.240 ;
        RECT 451.505 7.625 451.765 37.240 ;
        RECT 455.265 7.635 455.525 37.240 ;
        RECT 459.025 7.635 459.285 37.240 ;
        RECT 462.785 7.635 463.045 37.240 ;
        RECT 52.775 9.830 53.035 37.240 ;
        RECT 132.935 27.830 133.195 37.240 ;
        RECT 0.270 32.740 0.530 37.240 ;
        RECT 0.255 0.405 0.545 49.800 ;
      LAYER met2 ;
        RECT 0.000 36.740 463.315 37.240 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 164.570 7.605 164.740 11.335 ;
        RECT 143.075 6.950 164.475 7.120 ;
        RECT 168.330 7.635 168.500 8.305 ;
      LAYER met1 ;
        RECT 143.095 6.830 143.525 7.240 ;
        RECT 164.525 7.605 164.785 40.240 ;
        RECT 143.180 6.830 143.440 40.240 ;
        RECT 168.285 7.635 168.545 40.240 ;
      LAYER met2 ;
        RECT 142.910 39.740 168.815 40.240 ;
    END
  END ibias
  OBS
    LAYER li1 ;
      RECT 8.620 7.520 8.790 12.610 ;
      RECT 9.640 7.520 9.810 12.610 ;
      RECT 10.660 7.520 10.830 12.610 ;
      RECT 11.680 7.520 11.850 12.610 ;
      RECT 12.700 7.520 12.870 12.610 ;
      RECT 13.720 7.520 13.890 12.610 ;
      RECT 14.740 7.520 14.910 12.610 ;
      RECT 15.760 7.520 15.930 12.610 ;
      RECT 16.780 7.520 16.950 12.610 ;
      RECT 17.800 7.520 17.970 12.610 ;
      RECT 18.820 7.520 18.990 12.610 ;
      RECT 19.840 7.520 20.010 12.610 ;
      RECT 20.860 7.520 21.030 12.610 ;
      RECT 21.880 7.520 22.050 12.610 ;
      RECT 22.900 7.520 23.070 12.610 ;
      RECT 23.920 7.520 24.090 12.610 ;
      RECT 24.940 7.520 25.110 12.610 ;
      RECT 25.960 7.520 26.130 12.610 ;
      RECT 26.980 7.520 27.150 12.610 ;
      RECT 28.000 7.520 28.170 12.610 ;
      RECT 29.020 7.520 29.190 12.610 ;
      RECT 30.040 7.520 30.210 12.610 ;
      RECT 31.060 7.520 31.230 12.610 ;
      RECT 32.080 7.520 32.250 12.610 ;
      RECT 33.100 7.520 33.270 12.610 ;
      RECT 34.120 7.520 34.290 12.610 ;
      RECT 35.140 7.520 35.310 12.610 ;
      RECT 36.160 7.520 36.330 12.610 ;
      RECT 37.180 7.520 37.350 12.610 ;
      RECT 38.200 7.520 38.370 12.610 ;
      RECT 39.220 7.520 39.390 12.610 ;
      RECT 40.240 7.520 40.410 12.610 ;
      RECT 6.975 6.950 40.655 7.120 ;
      RECT 6.100 6.075 41.620 6.245 ;
      RECT 6.100 13.020 41.620 13.190 ;
      RECT 6.180 6.075 6.350 13.190 ;
      RECT 41.370 6.075 41.540 13.190 ;
      RECT 8.620 12.440 8.790 13.190 ;
      RECT 9.640 12.440 9.810 13.190 ;
      RECT 10.660 12.440 10.830 13.190 ;
      RECT 11.680 12.440 11.850 13.190 ;
      RECT 12.700 12.440 12.870 13.190 ;
      RECT 13.720 12.440 13.890 13.190 ;
      RECT 14.740 12.440 14.910 13.190 ;
      RECT 15.760 12.440 15.930 13.190 ;
      RECT 16.780 12.440 16.950 13.190 ;
      RECT 17.800 12.440 17.970 13.190 ;
      RECT 18.820 12.440 18.990 13.190 ;
      RECT 19.840 12.440 20.010 13.190 ;
      RECT 20.860 12.440 21.030 13.190 ;
      RECT 21.880 12.440 22.050 13.190 ;
      RECT 22.900 12.440 23.070 13.190 ;
      RECT 23.920 12.440 24.090 13.190 ;
      RECT 24.940 12.440 25.110 13.190 ;
      RECT 25.960 12.440 26.130 13.190 ;
      RECT 26.980 12.440 27.150 13.190 ;
      RECT 28.000 12.440 28.170 13.190 ;
      RECT 29.020 12.440 29.190 13.190 ;
      RECT 30.040 12.440 30.210 13.190 ;
      RECT 31.060 12.440 31.230 13.190 ;
      RECT 32.080 12.440 32.250 13.190 ;
      RECT 33.100 12.440 33.270 13.190 ;
      RECT 34.120 12.440 34.290 13.190 ;
      RECT 35.140 12.440 35.310 13.190 ;
      RECT 36.160 12.440 36.330 13.190 ;
      RECT 37.180 12.440 37.350 13.190 ;
      RECT 38.200 12.440 38.370 13.190 ;
      RECT 39.220 12.440 39.390 13.190 ;
      RECT 40.240 12.440 40.410 13.190 ;
      RECT 44.790 7.545 44.960 10.935 ;
      RECT 45.810 7.545 45.980 10.935 ;
      RECT 46.830 7.545 47.000 10.935 ;
      RECT 44.545 6.950 48.645 7.120 ;
      RECT 55.320 7.555 55.490 7.885 ;
      RECT 58.730 7.625 58.900 9.315 ;
      RECT 65.325 7.635 65.495 8.305 ;
      RECT 68.735 7.625 68.905 9.315 ;
      RECT 79.265 7.595 79.435 12.345 ;
      RECT 79.775 7.595 79.945 12.345 ;
      RECT 80.285 7.595 80.455 12.345 ;
      RECT 80.795 7.595 80.965 12.345 ;
      RECT 81.305 7.595 81.475 12.345 ;
      RECT 81.815 7.595 81.985 12.345 ;
      RECT 82.325 7.595 82.495 12.345 ;
      RECT 82.835 7.595 83.005 12.345 ;
      RECT 83.345 7.595 83.515 12.345 ;
      RECT 83.855 7.595 84.025 12.345 ;
      RECT 84.365 7.595 84.535 12.345 ;
      RECT 84.875 7.595 85.045 12.345 ;
      RECT 85.385 7.595 85.555 12.345 ;
      RECT 85.895 7.595 86.065 12.345 ;
      RECT 86.405 7.595 86.575 12.345 ;
      RECT 86.915 7.595 87.085 12.345 ;
      RECT 87.425 7.595 87.595 12.345 ;
      RECT 87.935 7.595 88.105 12.345 ;
      RECT 88.445 7.595 88.615 12.345 ;
      RECT 88.955 7.595 89.125 12.345 ;
      RECT 89.465 7.595 89.635 12.345 ;
      RECT 89.975 7.595 90.145 12.345 ;
      RECT 90.485 7.595 90.655 12.345 ;
      RECT 90.995 7.595 91.165 12.345 ;
      RECT 91.505 7.595 91.675 12.345 ;
      RECT 92.015 7.595 92.185 12.345 ;
      RECT 92.525 7.595 92.695 12.345 ;
      RECT 93.035 7.595 93.205 12.345 ;
      RECT 93.545 7.595 93.715 12.345 ;
      RECT 94.055 7.595 94.225 12.345 ;
      RECT 94.565 7.595 94.735 12.345 ;
      RECT 95.075 7.595 95.245 12.345 ;
      RECT 95.585 7.595 95.755 12.345 ;
      RECT 96.095 7.595 96.265 12.345 ;
      RECT 96.605 7.595 96.775 12.345 ;
      RECT 97.115 7.595 97.285 12.345 ;
      RECT 97.625 7.595 97.795 12.345 ;
      RECT 98.135 7.595 98.305 12.345 ;
      RECT 98.645 7.595 98.815 12.345 ;
      RECT 99.155 7.595 99.325 12.345 ;
      RECT 99.665 7.595 99.835 12.345 ;
      RECT 100.175 7.595 100.345 12.345 ;
      RECT 100.685 7.595 100.855 12.345 ;
      RECT 78.130 6.950 100.590 7.120 ;
      RECT 103.585 7.595 103.755 12.345 ;
      RECT 104.095 7.595 104.265 12.345 ;
      RECT 104.605 7.595 104.775 12.345 ;
      RECT 105.115 7.595 105.285 12.345 ;
      RECT 105.625 7.595 105.795 12.345 ;
      RECT 106.135 7.595 106.305 12.345 ;
      RECT 106.645 7.595 106.815 12.345 ;
      RECT 107.155 7.595 107.325 12.345 ;
      RECT 107.665 7.595 107.835 12.345 ;
      RECT 108.175 7.595 108.345 12.345 ;
      RECT 108.685 7.595 108.855 12.345 ;
      RECT 109.195 7.595 109.365 12.345 ;
      RECT 109.705 7.595 109.875 12.345 ;
      RECT 110.215 7.595 110.385 12.345 ;
      RECT 110.725 7.595 110.895 12.345 ;
      RECT 111.235 7.595 111.405 12.345 ;
      RECT 111.745 7.595 111.915 12.345 ;
      RECT 112.255 7.595 112.425 12.345 ;
      RECT 112.765 7.595 112.935 12.345 ;
      RECT 113.275 7.595 113.445 12.345 ;
      RECT 113.785 7.595 113.955 12.345 ;
      RECT 114.295 7.595 114.465 12.345 ;
      RECT 114.805 7.595 114.975 12.345 ;
      RECT 115.315 7.595 115.485 12.345 ;
      RECT 115.825 7.595 115.995 12.345 ;
      RECT 116.335 7.595 116.505 12.345 ;
      RECT 116.845 7.595 117.015 12.345 ;
      RECT 117.355 7.595 117.525 12.345 ;
      RECT 117.865 7.595 118.035 12.345 ;
      RECT 118.375 7.595 118.545 12.345 ;
      RECT 118.885 7.595 119.055 12.345 ;
      RECT 119.395 7.595 119.565 12.345 ;
      RECT 119.905 7.595 120.075 12.345 ;
      RECT 120.415 7.595 120.585 12.345 ;
      RECT 120.925 7.595 121.095 12.345 ;
      RECT 121.435 7.595 121.605 12.345 ;
      RECT 121.945 7.595 122.115 12.345 ;
      RECT 122.455 7.595 122.625 12.345 ;
      RECT 122.965 7.595 123.135 12.345 ;
      RECT 123.475 7.595 123.645 12.345 ;
      RECT 123.985 7.595 124.155 12.345 ;
      RECT 124.495 7.595 124.665 12.345 ;
      RECT 125.005 7.595 125.175 12.345 ;
      RECT 102.450 6.950 124.910 7.120 ;
      RECT 77.195 6.015 126.205 6.185 ;
      RECT 77.195 13.155 126.205 13.325 ;
      RECT 77.275 6.015 77.445 13.325 ;
      RECT 125.955 6.015 126.125 13.325 ;
      RECT 103.585 12.175 103.755 13.325 ;
      RECT 104.605 12.175 104.775 13.325 ;
      RECT 105.625 12.175 105.795 13.325 ;
      RECT 106.645 12.175 106.815 13.325 ;
      RECT 107.665 12.175 107.835 13.325 ;
      RECT 108.685 12.175 108.855 13.325 ;
      RECT 109.705 12.175 109.875 13.325 ;
      RECT 110.725 12.175 110.895 13.325 ;
      RECT 111.745 12.175 111.915 13.325 ;
      RECT 112.765 12.175 112.935 13.325 ;
      RECT 113.785 12.175 113.955 13.325 ;
      RECT 114.805 12.175 114.975 13.325 ;
      RECT 115.825 12.175 115.995 13.325 ;
      RECT 116.845 12.175 117.015 13.325 ;
      RECT 117.865 12.175 118.035 13.325 ;
      RECT 118.885 12.175 119.055 13.325 ;
      RECT 119.905 12.175 120.075 13.325 ;
      RECT 120.925 12.175 121.095 13.325 ;
      RECT 121.945 12.175 122.115 13.325 ;
      RECT 122.965 12.175 123.135 13.325 ;
      RECT 123.985 12.175 124.155 13.325 ;
      RECT 125.005 12.175 125.175 13.325 ;
      RECT 135.830 7.625 136.000 9.315 ;
      RECT 140.450 7.625 140.620 9.315 ;
      RECT 138.455 6.950 141.215 7.120 ;
      RECT 167.470 7.635 167.640 8.305 ;
      RECT 166.335 6.950 168.235 7.120 ;
      RECT 172.090 7.635 172.260 8.305 ;
      RECT 170.095 6.950 171.995 7.120 ;
      RECT 195.350 7.605 195.520 11.335 ;
      RECT 236.070 7.605 236.240 11.335 ;
      RECT 173.855 6.950 256.335 7.120 ;
      RECT 279.690 7.605 279.860 11.335 ;
      RECT 320.410 7.605 320.580 11.335 ;
      RECT 258.195 6.950 340.675 7.120 ;
      RECT 343.670 7.495 343.840 22.445 ;
      RECT 348.030 7.495 348.200 22.445 ;
      RECT 352.390 7.495 352.560 22.445 ;
      RECT 356.750 7.495 356.920 22.445 ;
      RECT 361.110 7.495 361.280 22.445 ;
      RECT 342.535 6.950 361.015 7.120 ;
      RECT 364.010 7.495 364.180 22.445 ;
      RECT 368.370 7.495 368.540 22.445 ;
      RECT 372.730 7.495 372.900 22.445 ;
      RECT 377.090 7.495 377.260 22.445 ;
      RECT 381.450 7.495 381.620 22.445 ;
      RECT 362.875 6.950 381.355 7.120 ;
      RECT 394.710 7.565 394.880 15.375 ;
      RECT 383.215 6.950 404.975 7.120 ;
      RECT 418.330 7.565 418.500 15.375 ;
      RECT 406.835 6.950 428.595 7.120 ;
      RECT 433.950 7.615 434.120 27.325 ;
      RECT 438.670 7.615 438.840 27.325 ;
      RECT 430.455 6.950 440.935 7.120 ;
      RECT 443.930 7.605 444.100 11.335 ;
      RECT 446.290 7.605 446.460 11.335 ;
      RECT 448.650 7.605 448.820 11.335 ;
      RECT 452.410 7.625 452.580 9.315 ;
      RECT 450.415 6.950 452.315 7.120 ;
      RECT 456.170 7.635 456.340 8.305 ;
      RECT 454.175 6.950 456.075 7.120 ;
      RECT 459.930 7.635 460.100 8.305 ;
      RECT 457.935 6.950 459.835 7.120 ;
      RECT 463.690 7.635 463.860 8.305 ;
      RECT 461.695 6.950 463.595 7.120 ;
      RECT 471.285 7.635 471.455 8.305 ;
      RECT 468.790 6.950 471.190 7.120 ;
      RECT 475.545 7.635 475.715 8.305 ;
      RECT 473.050 6.950 475.450 7.120 ;
      RECT 490.805 7.575 490.975 31.365 ;
      RECT 515.525 7.575 515.695 31.365 ;
      RECT 540.245 7.575 540.415 31.365 ;
      RECT 564.965 7.575 565.135 31.365 ;
      RECT 477.310 6.950 577.230 7.120 ;
      RECT 580.225 7.635 580.395 8.305 ;
      RECT 581.085 7.635 581.255 8.305 ;
      RECT 579.090 6.950 580.990 7.120 ;
      RECT 584.845 7.635 585.015 8.305 ;
      RECT 582.850 6.950 584.750 7.120 ;
      RECT 592.105 7.485 592.275 23.455 ;
      RECT 600.825 7.485 600.995 23.455 ;
      RECT 586.610 6.950 605.090 7.120 ;
      RECT 620.445 7.565 620.615 15.375 ;
      RECT 606.950 6.950 620.350 7.120 ;
      RECT 635.705 7.565 635.875 15.375 ;
      RECT 622.210 6.950 635.610 7.120 ;
      RECT 650.965 7.565 651.135 15.375 ;
      RECT 637.470 6.950 650.870 7.120 ;
      RECT 666.225 7.565 666.395 15.375 ;
      RECT 652.730 6.950 666.130 7.120 ;
      RECT 673.485 7.575 673.655 31.365 ;
      RECT 682.205 7.575 682.375 31.365 ;
      RECT 690.925 7.575 691.095 31.365 ;
      RECT 699.645 7.575 699.815 31.365 ;
      RECT 667.990 6.950 703.910 7.120 ;
      RECT 719.265 7.575 719.435 31.365 ;
      RECT 743.985 7.575 744.155 31.365 ;
      RECT 768.705 7.575 768.875 31.365 ;
      RECT 793.425 7.575 793.595 31.365 ;
      RECT 818.145 7.575 818.315 31.365 ;
      RECT 842.865 7.575 843.035 31.365 ;
      RECT 867.585 7.575 867.755 31.365 ;
      RECT 892.305 7.575 892.475 31.365 ;
      RECT 917.025 7.575 917.195 31.365 ;
      RECT 941.745 7.575 941.915 31.365 ;
      RECT 966.465 7.575 966.635 31.365 ;
      RECT 991.185 7.575 991.355 31.365 ;
      RECT 705.770 6.950 1003.450 7.120 ;
      RECT 1009.985 7.615 1010.155 27.325 ;
      RECT 1014.345 7.615 1014.515 27.325 ;
      RECT 1018.705 7.615 1018.875 27.325 ;
      RECT 1023.065 7.615 1023.235 27.325 ;
      RECT 1027.425 7.615 1027.595 27.325 ;
      RECT 1031.785 7.615 1031.955 27.325 ;
      RECT 1036.145 7.615 1036.315 27.325 ;
      RECT 1040.505 7.615 1040.675 27.325 ;
      RECT 1044.865 7.615 1045.035 27.325 ;
      RECT 1008.850 6.950 1044.770 7.120 ;
      RECT 1047.765 7.615 1047.935 27.325 ;
      RECT 1052.125 7.615 1052.295 27.325 ;
      RECT 1056.485 7.615 1056.655 27.325 ;
      RECT 1060.845 7.615 1061.015 27.325 ;
      RECT 1065.205 7.615 1065.375 27.325 ;
      RECT 1069.565 7.615 1069.735 27.325 ;
      RECT 1073.925 7.615 1074.095 27.325 ;
      RECT 1078.285 7.615 1078.455 27.325 ;
      RECT 1082.645 7.615 1082.815 27.325 ;
      RECT 1046.630 6.950 1082.550 7.120 ;
      RECT 1007.915 6.015 1083.845 6.185 ;
      RECT 1007.915 28.155 1083.845 28.325 ;
      RECT 1007.995 6.015 1008.165 28.325 ;
      RECT 1083.595 6.015 1083.765 28.325 ;
      RECT 1089.085 7.575 1089.255 31.365 ;
      RECT 1099.445 7.575 1099.615 31.365 ;
      RECT 1109.805 7.575 1109.975 31.365 ;
      RECT 1120.165 7.575 1120.335 31.365 ;
      RECT 1130.525 7.575 1130.695 31.365 ;
      RECT 1140.885 7.575 1141.055 31.365 ;
      RECT 1151.245 7.575 1151.415 31.365 ;
      RECT 1161.605 7.575 1161.775 31.365 ;
      RECT 1171.965 7.575 1172.135 31.365 ;
      RECT 1182.325 7.575 1182.495 31.365 ;
      RECT 1192.685 7.575 1192.855 31.365 ;
      RECT 1087.950 6.950 1192.590 7.120 ;
      RECT 1087.015 6.015 1193.885 6.185 ;
      RECT 1087.015 32.155 1193.885 32.325 ;
      RECT 1087.095 6.015 1087.265 32.325 ;
      RECT 1193.635 6.015 1193.805 32.325 ;
      RECT 1199.125 7.575 1199.295 31.365 ;
      RECT 1209.485 7.575 1209.655 31.365 ;
      RECT 1219.845 7.575 1220.015 31.365 ;
      RECT 1230.205 7.575 1230.375 31.365 ;
      RECT 1240.565 7.575 1240.735 31.365 ;
      RECT 1250.925 7.575 1251.095 31.365 ;
      RECT 1261.285 7.575 1261.455 31.365 ;
      RECT 1271.645 7.575 1271.815 31.365 ;
      RECT 1282.005 7.575 1282.175 31.365 ;
      RECT 1292.365 7.575 1292.535 31.365 ;
      RECT 1302.725 7.575 1302.895 31.365 ;
      RECT 1197.990 6.950 1302.630 7.120 ;
      RECT 1197.055 6.015 1303.925 6.185 ;
      RECT 1197.055 32.155 1303.925 32.325 ;
      RECT 1197.135 6.015 1197.305 32.325 ;
      RECT 1303.675 6.015 1303.845 32.325 ;
      RECT 1309.165 7.605 1309.335 11.335 ;
      RECT 1310.025 7.605 1310.195 11.335 ;
      RECT 1308.030 6.950 1309.930 7.120 ;
      RECT 1307.095 6.015 1311.225 6.185 ;
      RECT 1307.095 12.155 1311.225 12.325 ;
      RECT 1307.175 6.015 1307.345 12.325 ;
      RECT 1310.975 6.015 1311.145 12.325 ;
    LAYER met1 ;
      RECT 8.575 7.520 8.835 17.465 ;
      RECT 9.595 7.520 9.855 17.465 ;
      RECT 10.615 7.520 10.875 17.465 ;
      RECT 11.635 7.520 11.895 17.465 ;
      RECT 12.655 7.520 12.915 17.465 ;
      RECT 13.675 7.520 13.935 17.465 ;
      RECT 14.695 7.520 14.955 17.465 ;
      RECT 15.715 7.520 15.975 17.465 ;
      RECT 16.735 7.520 16.995 17.465 ;
      RECT 17.755 7.520 18.015 17.465 ;
      RECT 18.775 7.520 19.035 17.465 ;
      RECT 19.795 7.520 20.055 17.465 ;
      RECT 20.815 7.520 21.075 17.465 ;
      RECT 21.835 7.520 22.095 17.465 ;
      RECT 22.855 7.520 23.115 17.465 ;
      RECT 23.875 7.520 24.135 17.465 ;
      RECT 24.895 7.520 25.155 17.465 ;
      RECT 25.915 7.520 26.175 17.465 ;
      RECT 26.935 7.520 27.195 17.465 ;
      RECT 27.955 7.520 28.215 17.465 ;
      RECT 28.975 7.520 29.235 17.465 ;
      RECT 29.995 7.520 30.255 17.465 ;
      RECT 31.015 7.520 31.275 17.465 ;
      RECT 32.035 7.520 32.295 17.465 ;
      RECT 33.055 7.520 33.315 17.465 ;
      RECT 34.075 7.520 34.335 17.465 ;
      RECT 35.095 7.520 35.355 17.465 ;
      RECT 36.115 7.520 36.375 17.465 ;
      RECT 37.135 7.520 37.395 17.465 ;
      RECT 38.155 7.520 38.415 17.465 ;
      RECT 39.175 7.520 39.435 17.465 ;
      RECT 40.195 7.520 40.455 17.465 ;
      RECT 44.745 7.545 45.005 17.465 ;
      RECT 45.765 7.545 46.025 17.465 ;
      RECT 46.785 7.545 47.045 17.465 ;
      RECT 6.995 6.830 7.425 7.240 ;
      RECT 48.195 6.830 48.625 7.240 ;
      RECT 78.150 6.830 78.580 7.240 ;
      RECT 102.470 6.830 102.900 7.240 ;
      RECT 138.475 6.830 138.905 7.240 ;
      RECT 166.355 6.830 166.785 7.240 ;
      RECT 170.115 6.830 170.545 7.240 ;
      RECT 173.875 6.830 174.305 7.240 ;
      RECT 258.215 6.830 258.645 7.240 ;
      RECT 342.555 6.830 342.985 7.240 ;
      RECT 362.895 6.830 363.325 7.240 ;
      RECT 383.235 6.830 383.665 7.240 ;
      RECT 406.855 6.830 407.285 7.240 ;
      RECT 430.475 6.830 430.905 7.240 ;
      RECT 450.435 6.830 450.865 7.240 ;
      RECT 454.195 6.830 454.625 7.240 ;
      RECT 457.955 6.830 458.385 7.240 ;
      RECT 461.715 6.830 462.145 7.240 ;
      RECT 468.810 6.830 469.240 7.240 ;
      RECT 473.070 6.830 473.500 7.240 ;
      RECT 477.330 6.830 477.760 7.240 ;
      RECT 579.110 6.830 579.540 7.240 ;
      RECT 582.870 6.830 583.300 7.240 ;
      RECT 586.630 6.830 587.060 7.240 ;
      RECT 606.970 6.830 607.400 7.240 ;
      RECT 622.230 6.830 622.660 7.240 ;
      RECT 637.490 6.830 637.920 7.240 ;
      RECT 652.750 6.830 653.180 7.240 ;
      RECT 668.010 6.830 668.440 7.240 ;
      RECT 705.790 6.830 706.220 7.240 ;
      RECT 1008.870 6.830 1009.300 7.240 ;
      RECT 1046.650 6.830 1047.080 7.240 ;
      RECT 1007.935 6.210 1008.225 28.130 ;
      RECT 1087.970 6.830 1088.400 7.240 ;
      RECT 1087.035 6.210 1087.325 32.130 ;
      RECT 1198.010 6.830 1198.440 7.240 ;
      RECT 1197.075 6.210 1197.365 32.130 ;
      RECT 1308.050 6.830 1308.480 7.240 ;
      RECT 1307.115 6.210 1307.405 12.130 ;
      RECT 7.080 6.830 7.340 34.240 ;
      RECT 48.280 6.830 48.540 35.240 ;
      RECT 46.785 15.465 47.045 36.240 ;
      RECT 55.275 7.555 55.535 39.240 ;
      RECT 58.685 7.625 58.945 35.240 ;
      RECT 65.280 7.635 65.540 39.240 ;
      RECT 68.690 7.625 68.950 35.240 ;
      RECT 79.220 7.595 79.480 35.240 ;
      RECT 79.730 7.595 79.990 38.240 ;
      RECT 80.240 7.595 80.500 35.240 ;
      RECT 80.750 7.595 81.010 38.240 ;
      RECT 81.260 7.595 81.520 35.240 ;
      RECT 81.770 7.595 82.030 38.240 ;
      RECT 82.280 7.595 82.540 35.240 ;
      RECT 82.790 7.595 83.050 38.240 ;
      RECT 83.300 7.595 83.560 35.240 ;
      RECT 83.810 7.595 84.070 38.240 ;
      RECT 84.320 7.595 84.580 35.240 ;
      RECT 84.830 7.595 85.090 38.240 ;
      RECT 85.340 7.595 85.600 35.240 ;
      RECT 85.850 7.595 86.110 38.240 ;
      RECT 86.360 7.595 86.620 35.240 ;
      RECT 86.870 7.595 87.130 38.240 ;
      RECT 87.380 7.595 87.640 35.240 ;
      RECT 87.890 7.595 88.150 38.240 ;
      RECT 88.400 7.595 88.660 35.240 ;
      RECT 88.910 7.595 89.170 38.240 ;
      RECT 89.420 7.595 89.680 35.240 ;
      RECT 89.930 7.595 90.190 38.240 ;
      RECT 90.440 7.595 90.700 35.240 ;
      RECT 90.950 7.595 91.210 38.240 ;
      RECT 91.460 7.595 91.720 35.240 ;
      RECT 91.970 7.595 92.230 38.240 ;
      RECT 92.480 7.595 92.740 35.240 ;
      RECT 92.990 7.595 93.250 38.240 ;
      RECT 93.500 7.595 93.760 35.240 ;
      RECT 94.010 7.595 94.270 38.240 ;
      RECT 94.520 7.595 94.780 35.240 ;
      RECT 95.030 7.595 95.290 38.240 ;
      RECT 95.540 7.595 95.800 35.240 ;
      RECT 96.050 7.595 96.310 38.240 ;
      RECT 96.560 7.595 96.820 35.240 ;
      RECT 97.070 7.595 97.330 38.240 ;
      RECT 97.580 7.595 97.840 35.240 ;
      RECT 98.090 7.595 98.350 38.240 ;
      RECT 98.600 7.595 98.860 35.240 ;
      RECT 99.110 7.595 99.370 38.240 ;
      RECT 99.620 7.595 99.880 35.240 ;
      RECT 100.130 7.595 100.390 38.240 ;
      RECT 100.640 7.595 100.900 35.240 ;
      RECT 78.235 6.830 78.495 38.240 ;
      RECT 103.540 7.595 103.800 41.240 ;
      RECT 104.050 7.595 104.310 35.240 ;
      RECT 104.560 7.595 104.820 41.240 ;
      RECT 105.070 7.595 105.330 35.240 ;
      RECT 105.580 7.595 105.840 41.240 ;
      RECT 106.090 7.595 106.350 35.240 ;
      RECT 106.600 7.595 106.860 41.240 ;
      RECT 107.110 7.595 107.370 35.240 ;
      RECT 107.620 7.595 107.880 41.240 ;
      RECT 108.130 7.595 108.390 35.240 ;
      RECT 108.640 7.595 108.900 41.240 ;
      RECT 109.150 7.595 109.410 35.240 ;
      RECT 109.660 7.595 109.920 41.240 ;
      RECT 110.170 7.595 110.430 35.240 ;
      RECT 110.680 7.595 110.940 41.240 ;
      RECT 111.190 7.595 111.450 35.240 ;
      RECT 111.700 7.595 111.960 41.240 ;
      RECT 112.210 7.595 112.470 35.240 ;
      RECT 112.720 7.595 112.980 41.240 ;
      RECT 113.230 7.595 113.490 35.240 ;
      RECT 113.740 7.595 114.000 41.240 ;
      RECT 114.250 7.595 114.510 35.240 ;
      RECT 114.760 7.595 115.020 41.240 ;
      RECT 115.270 7.595 115.530 35.240 ;
      RECT 115.780 7.595 116.040 41.240 ;
      RECT 116.290 7.595 116.550 35.240 ;
      RECT 116.800 7.595 117.060 41.240 ;
      RECT 117.310 7.595 117.570 35.240 ;
      RECT 117.820 7.595 118.080 41.240 ;
      RECT 118.330 7.595 118.590 35.240 ;
      RECT 118.840 7.595 119.100 41.240 ;
      RECT 119.350 7.595 119.610 35.240 ;
      RECT 119.860 7.595 120.120 41.240 ;
      RECT 120.370 7.595 120.630 35.240 ;
      RECT 120.880 7.595 121.140 41.240 ;
      RECT 121.390 7.595 121.650 35.240 ;
      RECT 121.900 7.595 122.160 41.240 ;
      RECT 122.410 7.595 122.670 35.240 ;
      RECT 122.920 7.595 123.180 41.240 ;
      RECT 123.430 7.595 123.690 35.240 ;
      RECT 123.940 7.595 124.200 41.240 ;
      RECT 124.450 7.595 124.710 35.240 ;
      RECT 124.960 7.595 125.220 41.240 ;
      RECT 102.555 6.830 102.815 35.240 ;
      RECT 135.785 7.625 136.045 35.240 ;
      RECT 140.405 7.625 140.665 39.240 ;
      RECT 138.560 6.830 138.820 39.240 ;
      RECT 167.425 7.635 167.685 42.240 ;
      RECT 166.440 6.830 166.700 39.240 ;
      RECT 172.045 7.635 172.305 42.240 ;
      RECT 170.200 6.830 170.460 35.240 ;
      RECT 195.305 7.605 195.565 40.240 ;
      RECT 236.025 7.605 236.285 40.240 ;
      RECT 173.960 6.830 174.220 42.240 ;
      RECT 279.645 7.605 279.905 42.240 ;
      RECT 320.365 7.605 320.625 42.240 ;
      RECT 258.300 6.830 258.560 42.240 ;
      RECT 343.625 7.495 343.885 42.240 ;
      RECT 347.985 7.495 348.245 43.240 ;
      RECT 352.345 7.495 352.605 42.240 ;
      RECT 356.705 7.495 356.965 43.240 ;
      RECT 361.065 7.495 361.325 42.240 ;
      RECT 342.640 6.830 342.900 41.240 ;
      RECT 363.965 7.495 364.225 42.240 ;
      RECT 368.325 7.495 368.585 44.240 ;
      RECT 372.685 7.495 372.945 42.240 ;
      RECT 377.045 7.495 377.305 44.240 ;
      RECT 381.405 7.495 381.665 42.240 ;
      RECT 362.980 6.830 363.240 36.240 ;
      RECT 394.665 7.565 394.925 42.240 ;
      RECT 383.320 6.830 383.580 42.240 ;
      RECT 418.285 7.565 418.545 45.240 ;
      RECT 406.940 6.830 407.200 42.240 ;
      RECT 433.905 7.615 434.165 41.240 ;
      RECT 438.625 7.615 438.885 41.240 ;
      RECT 430.560 6.830 430.820 45.240 ;
      RECT 443.885 7.605 444.145 46.240 ;
      RECT 446.245 7.605 446.505 45.240 ;
      RECT 448.605 7.605 448.865 46.240 ;
      RECT 452.365 7.625 452.625 34.240 ;
      RECT 450.520 6.830 450.780 35.240 ;
      RECT 456.125 7.635 456.385 45.240 ;
      RECT 454.280 6.830 454.540 35.240 ;
      RECT 459.885 7.635 460.145 41.240 ;
      RECT 458.040 6.830 458.300 35.240 ;
      RECT 463.645 7.635 463.905 38.240 ;
      RECT 461.800 6.830 462.060 35.240 ;
      RECT 471.240 7.635 471.500 35.240 ;
      RECT 468.895 6.830 469.155 39.240 ;
      RECT 475.500 7.635 475.760 39.240 ;
      RECT 473.155 6.830 473.415 35.240 ;
      RECT 490.760 7.575 491.020 40.240 ;
      RECT 515.480 7.575 515.740 40.240 ;
      RECT 540.200 7.575 540.460 40.240 ;
      RECT 564.920 7.575 565.180 40.240 ;
      RECT 477.415 6.830 477.675 40.240 ;
      RECT 580.180 7.635 580.440 40.240 ;
      RECT 581.040 7.635 581.300 37.240 ;
      RECT 579.195 6.830 579.455 35.240 ;
      RECT 584.800 7.635 585.060 37.240 ;
      RECT 582.955 6.830 583.215 39.240 ;
      RECT 592.060 7.485 592.320 39.240 ;
      RECT 600.780 7.485 601.040 39.240 ;
      RECT 586.715 6.830 586.975 37.240 ;
      RECT 620.400 7.565 620.660 43.240 ;
      RECT 607.055 6.830 607.315 43.240 ;
      RECT 635.660 7.565 635.920 44.240 ;
      RECT 622.315 6.830 622.575 44.240 ;
      RECT 650.920 7.565 651.180 45.240 ;
      RECT 637.575 6.830 637.835 43.240 ;
      RECT 666.180 7.565 666.440 42.240 ;
      RECT 652.835 6.830 653.095 44.240 ;
      RECT 673.440 7.575 673.700 41.240 ;
      RECT 682.160 7.575 682.420 41.240 ;
      RECT 690.880 7.575 691.140 41.240 ;
      RECT 699.600 7.575 699.860 41.240 ;
      RECT 668.095 6.830 668.355 37.240 ;
      RECT 719.220 7.575 719.480 38.240 ;
      RECT 743.940 7.575 744.200 38.240 ;
      RECT 768.660 7.575 768.920 38.240 ;
      RECT 793.380 7.575 793.640 38.240 ;
      RECT 818.100 7.575 818.360 38.240 ;
      RECT 842.820 7.575 843.080 38.240 ;
      RECT 867.540 7.575 867.800 38.240 ;
      RECT 892.260 7.575 892.520 38.240 ;
      RECT 916.980 7.575 917.240 38.240 ;
      RECT 941.700 7.575 941.960 38.240 ;
      RECT 966.420 7.575 966.680 38.240 ;
      RECT 991.140 7.575 991.400 38.240 ;
      RECT 705.875 6.830 706.135 37.240 ;
      RECT 1009.940 7.615 1010.200 39.240 ;
      RECT 1014.300 7.615 1014.560 42.240 ;
      RECT 1018.660 7.615 1018.920 39.240 ;
      RECT 1023.020 7.615 1023.280 42.240 ;
      RECT 1027.380 7.615 1027.640 39.240 ;
      RECT 1031.740 7.615 1032.000 42.240 ;
      RECT 1036.100 7.615 1036.360 39.240 ;
      RECT 1040.460 7.615 1040.720 42.240 ;
      RECT 1044.820 7.615 1045.080 39.240 ;
      RECT 1008.955 6.830 1009.215 41.240 ;
      RECT 1047.720 7.615 1047.980 39.240 ;
      RECT 1052.080 7.615 1052.340 45.240 ;
      RECT 1056.440 7.615 1056.700 39.240 ;
      RECT 1060.800 7.615 1061.060 45.240 ;
      RECT 1065.160 7.615 1065.420 39.240 ;
      RECT 1069.520 7.615 1069.780 45.240 ;
      RECT 1073.880 7.615 1074.140 39.240 ;
      RECT 1078.240 7.615 1078.500 45.240 ;
      RECT 1082.600 7.615 1082.860 39.240 ;
      RECT 1046.735 6.830 1046.995 36.240 ;
      RECT 1089.040 7.575 1089.300 41.240 ;
      RECT 1099.400 7.575 1099.660 41.240 ;
      RECT 1109.760 7.575 1110.020 41.240 ;
      RECT 1120.120 7.575 1120.380 41.240 ;
      RECT 1130.480 7.575 1130.740 41.240 ;
      RECT 1140.840 7.575 1141.100 41.240 ;
      RECT 1151.200 7.575 1151.460 41.240 ;
      RECT 1161.560 7.575 1161.820 41.240 ;
      RECT 1171.920 7.575 1172.180 41.240 ;
      RECT 1182.280 7.575 1182.540 41.240 ;
      RECT 1192.640 7.575 1192.900 41.240 ;
      RECT 1088.055 6.830 1088.315 46.240 ;
      RECT 1199.080 7.575 1199.340 46.240 ;
      RECT 1209.440 7.575 1209.700 46.240 ;
      RECT 1219.800 7.575 1220.060 46.240 ;
      RECT 1230.160 7.575 1230.420 46.240 ;
      RECT 1240.520 7.575 1240.780 46.240 ;
      RECT 1250.880 7.575 1251.140 46.240 ;
      RECT 1261.240 7.575 1261.500 46.240 ;
      RECT 1271.600 7.575 1271.860 46.240 ;
      RECT 1281.960 7.575 1282.220 46.240 ;
      RECT 1292.320 7.575 1292.580 46.240 ;
      RECT 1302.680 7.575 1302.940 46.240 ;
      RECT 1198.095 6.830 1198.355 41.240 ;
      RECT 1309.120 7.605 1309.380 38.240 ;
      RECT 1309.980 7.605 1310.240 34.240 ;
      RECT 1308.135 6.830 1308.395 35.240 ;
      RECT 1007.950 27.830 1008.210 39.240 ;
      RECT 1087.050 31.830 1087.310 41.240 ;
      RECT 1197.090 31.830 1197.350 46.240 ;
      RECT 1307.130 11.830 1307.390 38.240 ;
    LAYER met2 ;
      RECT 8.015 15.465 47.605 17.465 ;
      RECT 6.810 33.740 1310.510 34.240 ;
      RECT 48.010 34.740 69.220 35.240 ;
      RECT 46.515 35.740 1047.265 36.240 ;
      RECT 55.005 38.740 139.090 39.240 ;
      RECT 78.950 34.740 124.980 35.240 ;
      RECT 77.965 37.740 1309.650 38.240 ;
      RECT 103.270 40.740 1198.625 41.240 ;
      RECT 135.515 34.740 1308.665 35.240 ;
      RECT 140.135 38.740 583.485 39.240 ;
      RECT 167.155 41.740 258.830 42.240 ;
      RECT 195.035 39.740 580.710 40.240 ;
      RECT 279.375 41.740 381.935 42.240 ;
      RECT 347.715 42.740 638.105 43.240 ;
      RECT 368.055 43.740 653.365 44.240 ;
      RECT 383.050 41.740 1040.990 42.240 ;
      RECT 418.015 44.740 1078.770 45.240 ;
      RECT 443.615 45.740 1303.210 46.240 ;
      RECT 580.770 36.740 706.405 37.240 ;
      RECT 591.790 38.740 1083.130 39.240 ;
  END
END switch_cell

END LIBRARY
