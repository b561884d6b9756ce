VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO switch_cell
  CLASS BLOCK ;
  FOREIGN switch_cell ;
  ORIGIN 0 0 ;
  SIZE 794.345 BY 50.205 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.110 7.605 8.280 12.355 ;
        RECT 10.150 7.605 10.320 12.355 ;
        RECT 12.190 7.605 12.360 12.355 ;
        RECT 14.230 7.605 14.400 12.355 ;
        RECT 16.270 7.605 16.440 12.355 ;
        RECT 18.310 7.605 18.480 12.355 ;
        RECT 20.350 7.605 20.520 12.355 ;
        RECT 22.390 7.605 22.560 12.355 ;
        RECT 24.430 7.605 24.600 12.355 ;
        RECT 26.470 7.605 26.640 12.355 ;
        RECT 28.510 7.605 28.680 12.355 ;
        RECT 30.550 7.605 30.720 12.355 ;
        RECT 32.590 7.605 32.760 12.355 ;
        RECT 34.630 7.605 34.800 12.355 ;
        RECT 36.670 7.605 36.840 12.355 ;
        RECT 38.710 7.605 38.880 12.355 ;
        RECT 40.750 7.605 40.920 12.355 ;
        RECT 42.790 7.605 42.960 12.355 ;
        RECT 44.830 7.605 45.000 12.355 ;
        RECT 46.870 7.605 47.040 12.355 ;
        RECT 48.910 7.605 49.080 12.355 ;
      LAYER met1 ;
        RECT 8.065 7.605 8.325 14.890 ;
        RECT 10.105 7.605 10.365 14.890 ;
        RECT 12.145 7.605 12.405 14.890 ;
        RECT 14.185 7.605 14.445 14.890 ;
        RECT 16.225 7.605 16.485 14.890 ;
        RECT 18.265 7.605 18.525 14.890 ;
        RECT 20.305 7.605 20.565 14.890 ;
        RECT 22.345 7.605 22.605 14.890 ;
        RECT 24.385 7.605 24.645 14.890 ;
        RECT 26.425 7.605 26.685 14.890 ;
        RECT 28.465 7.605 28.725 14.890 ;
        RECT 30.505 7.605 30.765 14.890 ;
        RECT 32.545 7.605 32.805 14.890 ;
        RECT 34.585 7.605 34.845 14.890 ;
        RECT 36.625 7.605 36.885 14.890 ;
        RECT 38.665 7.605 38.925 14.890 ;
        RECT 40.705 7.605 40.965 14.890 ;
        RECT 42.745 7.605 43.005 14.890 ;
        RECT 44.785 7.605 45.045 14.890 ;
        RECT 46.825 7.605 47.085 14.890 ;
        RECT 48.865 7.605 49.125 14.890 ;
      LAYER met2 ;
        RECT 8.015 12.890 49.175 14.890 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.130 7.605 9.300 12.355 ;
        RECT 11.170 7.605 11.340 12.355 ;
        RECT 13.210 7.605 13.380 12.355 ;
        RECT 15.250 7.605 15.420 12.355 ;
        RECT 17.290 7.605 17.460 12.355 ;
        RECT 19.330 7.605 19.500 12.355 ;
        RECT 21.370 7.605 21.540 12.355 ;
        RECT 23.410 7.605 23.580 12.355 ;
        RECT 25.450 7.605 25.620 12.355 ;
        RECT 27.490 7.605 27.660 12.355 ;
        RECT 29.530 7.605 29.700 12.355 ;
        RECT 31.570 7.605 31.740 12.355 ;
        RECT 33.610 7.605 33.780 12.355 ;
        RECT 35.650 7.605 35.820 12.355 ;
        RECT 37.690 7.605 37.860 12.355 ;
        RECT 39.730 7.605 39.900 12.355 ;
        RECT 41.770 7.605 41.940 12.355 ;
        RECT 43.810 7.605 43.980 12.355 ;
        RECT 45.850 7.605 46.020 12.355 ;
        RECT 47.890 7.605 48.060 12.355 ;
      LAYER met1 ;
        RECT 9.085 4.470 9.345 12.355 ;
        RECT 11.125 4.470 11.385 12.355 ;
        RECT 13.165 4.470 13.425 12.355 ;
        RECT 15.205 4.470 15.465 12.355 ;
        RECT 17.245 4.470 17.505 12.355 ;
        RECT 19.285 4.470 19.545 12.355 ;
        RECT 21.325 4.470 21.585 12.355 ;
        RECT 23.365 4.470 23.625 12.355 ;
        RECT 25.405 4.470 25.665 12.355 ;
        RECT 27.445 4.470 27.705 12.355 ;
        RECT 29.485 4.470 29.745 12.355 ;
        RECT 31.525 4.470 31.785 12.355 ;
        RECT 33.565 4.470 33.825 12.355 ;
        RECT 35.605 4.470 35.865 12.355 ;
        RECT 37.645 4.470 37.905 12.355 ;
        RECT 39.685 4.470 39.945 12.355 ;
        RECT 41.725 4.470 41.985 12.355 ;
        RECT 43.765 4.470 44.025 12.355 ;
        RECT 45.805 4.470 46.065 12.355 ;
        RECT 47.845 4.470 48.105 12.355 ;
      LAYER met2 ;
        RECT 8.015 4.470 49.175 6.470 ;
    END
  END col
  PIN en
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 61.835 6.950 63.385 7.120 ;
        RECT 65.245 6.950 66.795 7.120 ;
        RECT 71.840 6.950 73.390 7.120 ;
        RECT 75.250 6.950 77.310 7.120 ;
        RECT 120.575 6.950 123.335 7.120 ;
      LAYER met1 ;
        RECT 61.855 6.830 62.285 7.240 ;
        RECT 65.265 6.830 65.695 7.240 ;
        RECT 71.860 6.830 72.290 7.240 ;
        RECT 75.270 6.830 75.700 7.240 ;
        RECT 120.595 6.830 121.025 7.240 ;
        RECT 61.940 6.830 62.200 40.240 ;
        RECT 65.350 6.830 65.610 40.240 ;
        RECT 71.945 6.830 72.205 40.240 ;
        RECT 75.355 6.830 75.615 40.240 ;
        RECT 120.680 6.830 120.940 40.240 ;
      LAYER met2 ;
        RECT 61.670 39.740 121.210 40.240 ;
    END
  END en
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 5.085 5.060 50.795 5.230 ;
        RECT 5.085 13.860 50.795 14.030 ;
        RECT 5.165 5.060 5.335 14.030 ;
        RECT 50.545 5.060 50.715 14.030 ;
        RECT 72.975 7.635 73.145 8.305 ;
        RECT 76.385 7.625 76.555 9.315 ;
        RECT 77.405 7.625 77.575 9.315 ;
        RECT 70.905 6.015 78.605 6.185 ;
        RECT 70.905 10.155 78.605 10.325 ;
        RECT 70.985 6.015 71.155 10.325 ;
        RECT 78.355 6.015 78.525 10.325 ;
        RECT 84.340 5.000 113.960 5.170 ;
        RECT 84.340 14.170 113.960 14.340 ;
        RECT 84.420 5.000 84.590 14.340 ;
        RECT 113.710 5.000 113.880 14.340 ;
      LAYER met1 ;
        RECT 5.105 5.255 5.395 13.835 ;
        RECT 70.925 6.210 71.215 10.130 ;
        RECT 84.360 5.195 84.650 14.145 ;
        RECT 5.120 13.535 5.380 38.240 ;
        RECT 72.930 7.635 73.190 38.240 ;
        RECT 76.340 7.625 76.600 38.240 ;
        RECT 77.360 7.625 77.620 38.240 ;
        RECT 70.940 9.830 71.200 38.240 ;
        RECT 84.375 13.845 84.635 38.240 ;
      LAYER met2 ;
        RECT 4.850 37.740 84.905 38.240 ;
    END
  END vdd
  PIN vhv
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 376.095 6.950 379.495 7.120 ;
        RECT 400.865 7.635 401.035 8.305 ;
        RECT 405.125 7.635 405.295 8.305 ;
        RECT 409.385 7.575 409.555 31.365 ;
        RECT 434.105 7.575 434.275 31.365 ;
        RECT 458.825 7.575 458.995 31.365 ;
        RECT 483.545 7.575 483.715 31.365 ;
        RECT 508.265 7.575 508.435 31.365 ;
        RECT 514.925 7.635 515.095 8.305 ;
        RECT 518.685 7.485 518.855 23.455 ;
        RECT 527.405 7.485 527.575 23.455 ;
        RECT 536.125 7.485 536.295 23.455 ;
        RECT 539.025 7.605 539.195 11.335 ;
        RECT 544.285 7.605 544.455 11.335 ;
        RECT 549.545 7.605 549.715 11.335 ;
        RECT 554.805 7.605 554.975 11.335 ;
        RECT 560.065 7.485 560.235 23.455 ;
        RECT 568.785 7.485 568.955 23.455 ;
        RECT 577.505 7.485 577.675 23.455 ;
        RECT 580.405 7.575 580.575 31.365 ;
        RECT 605.125 7.575 605.295 31.365 ;
        RECT 629.845 7.575 630.015 31.365 ;
        RECT 654.565 7.575 654.735 31.365 ;
        RECT 679.285 7.575 679.455 31.365 ;
        RECT 398.795 6.015 680.485 6.185 ;
        RECT 398.795 32.155 680.485 32.325 ;
        RECT 398.875 6.015 399.045 32.325 ;
        RECT 680.235 6.015 680.405 32.325 ;
      LAYER met1 ;
        RECT 376.115 6.830 376.545 7.240 ;
        RECT 398.815 6.210 399.105 32.130 ;
        RECT 376.200 6.830 376.460 47.240 ;
        RECT 400.820 7.635 401.080 47.240 ;
        RECT 405.080 7.635 405.340 47.240 ;
        RECT 409.340 7.575 409.600 47.240 ;
        RECT 434.060 7.575 434.320 47.240 ;
        RECT 458.780 7.575 459.040 47.240 ;
        RECT 483.500 7.575 483.760 47.240 ;
        RECT 508.220 7.575 508.480 47.240 ;
        RECT 514.880 7.635 515.140 47.240 ;
        RECT 518.640 7.485 518.900 47.240 ;
        RECT 527.360 7.485 527.620 47.240 ;
        RECT 536.080 7.485 536.340 47.240 ;
        RECT 538.980 7.605 539.240 47.240 ;
        RECT 544.240 7.605 544.500 47.240 ;
        RECT 549.500 7.605 549.760 47.240 ;
        RECT 554.760 7.605 555.020 47.240 ;
        RECT 560.020 7.485 560.280 47.240 ;
        RECT 568.740 7.485 569.000 47.240 ;
        RECT 577.460 7.485 577.720 47.240 ;
        RECT 580.360 7.575 580.620 47.240 ;
        RECT 605.080 7.575 605.340 47.240 ;
        RECT 629.800 7.575 630.060 47.240 ;
        RECT 654.520 7.575 654.780 47.240 ;
        RECT 679.240 7.575 679.500 47.240 ;
        RECT 398.830 31.830 399.090 47.240 ;
      LAYER met2 ;
        RECT 375.930 46.740 679.770 47.240 ;
    END
  END vhv
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 52.440 7.570 52.610 11.640 ;
        RECT 53.460 7.570 53.630 11.640 ;
        RECT 54.480 7.570 54.650 11.640 ;
        RECT 55.500 7.570 55.670 11.640 ;
        RECT 3.200 3.175 58.140 3.345 ;
        RECT 3.200 18.375 58.140 18.545 ;
        RECT 3.280 3.175 3.450 18.545 ;
        RECT 57.890 3.175 58.060 18.545 ;
        RECT 62.970 7.555 63.140 7.885 ;
        RECT 66.380 7.625 66.550 9.315 ;
        RECT 60.900 6.015 68.090 6.185 ;
        RECT 60.900 10.155 68.090 10.325 ;
        RECT 60.980 6.015 61.150 10.325 ;
        RECT 67.840 6.015 68.010 10.325 ;
        RECT 121.710 7.625 121.880 9.315 ;
        RECT 123.430 7.625 123.600 9.315 ;
        RECT 126.330 7.625 126.500 9.315 ;
        RECT 128.050 7.625 128.220 9.315 ;
        RECT 130.950 7.605 131.120 11.335 ;
        RECT 157.970 7.635 158.140 8.305 ;
        RECT 161.730 7.605 161.900 11.335 ;
        RECT 202.450 7.605 202.620 11.335 ;
        RECT 243.170 7.605 243.340 11.335 ;
        RECT 246.070 7.605 246.240 11.335 ;
        RECT 286.790 7.605 286.960 11.335 ;
        RECT 327.510 7.605 327.680 11.335 ;
        RECT 341.650 7.605 341.820 11.335 ;
        RECT 350.370 7.605 350.540 11.335 ;
        RECT 353.270 7.605 353.440 11.335 ;
        RECT 361.990 7.605 362.160 11.335 ;
        RECT 364.890 7.545 365.060 17.395 ;
        RECT 369.610 7.545 369.780 17.395 ;
        RECT 374.330 7.545 374.500 17.395 ;
        RECT 382.490 7.625 382.660 9.315 ;
        RECT 386.250 7.635 386.420 8.305 ;
        RECT 390.010 7.635 390.180 8.305 ;
        RECT 393.770 7.635 393.940 8.305 ;
        RECT 119.640 6.015 395.830 6.185 ;
        RECT 119.640 18.155 395.830 18.325 ;
        RECT 119.720 6.015 119.890 18.325 ;
        RECT 395.580 6.015 395.750 18.325 ;
        RECT 0.235 0.210 794.215 0.380 ;
        RECT 0.235 49.825 794.215 49.995 ;
        RECT 0.315 0.210 0.485 49.995 ;
        RECT 793.965 0.210 794.135 49.995 ;
      LAYER met1 ;
        RECT 3.475 3.115 57.865 3.405 ;
        RECT 52.395 3.115 52.655 11.640 ;
        RECT 53.415 3.115 53.675 11.640 ;
        RECT 54.435 3.115 54.695 11.640 ;
        RECT 55.455 3.115 55.715 11.640 ;
        RECT 60.920 6.210 61.210 10.130 ;
        RECT 119.660 6.210 119.950 18.130 ;
        RECT 3.475 3.115 3.735 37.240 ;
        RECT 62.925 7.555 63.185 37.240 ;
        RECT 66.335 7.625 66.595 37.240 ;
        RECT 121.665 7.625 121.925 37.240 ;
        RECT 123.385 7.625 123.645 37.240 ;
        RECT 126.285 7.625 126.545 37.240 ;
        RECT 128.005 7.625 128.265 37.240 ;
        RECT 130.905 7.605 131.165 37.240 ;
        RECT 157.925 7.635 158.185 37.240 ;
        RECT 161.685 7.605 161.945 37.240 ;
        RECT 202.405 7.605 202.665 37.240 ;
        RECT 243.125 7.605 243.385 37.240 ;
        RECT 246.025 7.605 246.285 37.240 ;
        RECT 286.745 7.605 287.005 37.240 ;
        RECT 327.465 7.605 327.725 37.240 ;
        RECT 341.605 7.605 341.865 37.240 ;
        RECT 350.325 7.605 350.585 37.240 ;
        RECT 353.225 7.605 353.485 37.240 ;
        RECT 361.945 7.605 362.205 37.240 ;
        RECT 364.845 7.545 365.105 37.240 ;
        RECT 369.565 7.545 369.825 37.240 ;
        RECT 374.285 7.545 374.545 37.240 ;
        RECT 382.445 7.625 382.705 37.240 ;
        RECT 386.205 7.635 386.465 37.240 ;
        RECT 389.965 7.635 390.225 37.240 ;
        RECT 393.725 7.635 393.985 37.240 ;
        RECT 60.935 9.830 61.195 37.240 ;
        RECT 119.675 17.830 119.935 37.240 ;
        RECT 0.270 32.740 0.530 37.240 ;
        RECT 0.255 0.405 0.545 49.800 ;
      LAYER met2 ;
        RECT 0.000 36.740 394.255 37.240 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 151.310 7.605 151.480 11.335 ;
        RECT 129.815 6.950 151.215 7.120 ;
        RECT 155.070 7.635 155.240 8.305 ;
      LAYER met1 ;
        RECT 129.835 6.830 130.265 7.240 ;
        RECT 151.265 7.605 151.525 40.240 ;
        RECT 129.920 6.830 130.180 40.240 ;
        RECT 155.025 7.635 155.285 40.240 ;
      LAYER met2 ;
        RECT 129.650 39.740 155.555 40.240 ;
    END
  END ibias
  OBS
    LAYER li1 ;
      RECT 8.620 7.605 8.790 12.355 ;
      RECT 9.640 7.605 9.810 12.355 ;
      RECT 10.660 7.605 10.830 12.355 ;
      RECT 11.680 7.605 11.850 12.355 ;
      RECT 12.700 7.605 12.870 12.355 ;
      RECT 13.720 7.605 13.890 12.355 ;
      RECT 14.740 7.605 14.910 12.355 ;
      RECT 15.760 7.605 15.930 12.355 ;
      RECT 16.780 7.605 16.950 12.355 ;
      RECT 17.800 7.605 17.970 12.355 ;
      RECT 18.820 7.605 18.990 12.355 ;
      RECT 19.840 7.605 20.010 12.355 ;
      RECT 20.860 7.605 21.030 12.355 ;
      RECT 21.880 7.605 22.050 12.355 ;
      RECT 22.900 7.605 23.070 12.355 ;
      RECT 23.920 7.605 24.090 12.355 ;
      RECT 24.940 7.605 25.110 12.355 ;
      RECT 25.960 7.605 26.130 12.355 ;
      RECT 26.980 7.605 27.150 12.355 ;
      RECT 28.000 7.605 28.170 12.355 ;
      RECT 29.020 7.605 29.190 12.355 ;
      RECT 30.040 7.605 30.210 12.355 ;
      RECT 31.060 7.605 31.230 12.355 ;
      RECT 32.080 7.605 32.250 12.355 ;
      RECT 33.100 7.605 33.270 12.355 ;
      RECT 34.120 7.605 34.290 12.355 ;
      RECT 35.140 7.605 35.310 12.355 ;
      RECT 36.160 7.605 36.330 12.355 ;
      RECT 37.180 7.605 37.350 12.355 ;
      RECT 38.200 7.605 38.370 12.355 ;
      RECT 39.220 7.605 39.390 12.355 ;
      RECT 40.240 7.605 40.410 12.355 ;
      RECT 41.260 7.605 41.430 12.355 ;
      RECT 42.280 7.605 42.450 12.355 ;
      RECT 43.300 7.605 43.470 12.355 ;
      RECT 44.320 7.605 44.490 12.355 ;
      RECT 45.340 7.605 45.510 12.355 ;
      RECT 46.360 7.605 46.530 12.355 ;
      RECT 47.380 7.605 47.550 12.355 ;
      RECT 48.400 7.605 48.570 12.355 ;
      RECT 6.975 6.950 48.815 7.120 ;
      RECT 6.100 6.075 49.780 6.245 ;
      RECT 6.100 12.845 49.780 13.015 ;
      RECT 6.180 6.075 6.350 13.015 ;
      RECT 49.530 6.075 49.700 13.015 ;
      RECT 8.620 12.185 8.790 13.015 ;
      RECT 9.640 12.185 9.810 13.015 ;
      RECT 10.660 12.185 10.830 13.015 ;
      RECT 11.680 12.185 11.850 13.015 ;
      RECT 12.700 12.185 12.870 13.015 ;
      RECT 13.720 12.185 13.890 13.015 ;
      RECT 14.740 12.185 14.910 13.015 ;
      RECT 15.760 12.185 15.930 13.015 ;
      RECT 16.780 12.185 16.950 13.015 ;
      RECT 17.800 12.185 17.970 13.015 ;
      RECT 18.820 12.185 18.990 13.015 ;
      RECT 19.840 12.185 20.010 13.015 ;
      RECT 20.860 12.185 21.030 13.015 ;
      RECT 21.880 12.185 22.050 13.015 ;
      RECT 22.900 12.185 23.070 13.015 ;
      RECT 23.920 12.185 24.090 13.015 ;
      RECT 24.940 12.185 25.110 13.015 ;
      RECT 25.960 12.185 26.130 13.015 ;
      RECT 26.980 12.185 27.150 13.015 ;
      RECT 28.000 12.185 28.170 13.015 ;
      RECT 29.020 12.185 29.190 13.015 ;
      RECT 30.040 12.185 30.210 13.015 ;
      RECT 31.060 12.185 31.230 13.015 ;
      RECT 32.080 12.185 32.250 13.015 ;
      RECT 33.100 12.185 33.270 13.015 ;
      RECT 34.120 12.185 34.290 13.015 ;
      RECT 35.140 12.185 35.310 13.015 ;
      RECT 36.160 12.185 36.330 13.015 ;
      RECT 37.180 12.185 37.350 13.015 ;
      RECT 38.200 12.185 38.370 13.015 ;
      RECT 39.220 12.185 39.390 13.015 ;
      RECT 40.240 12.185 40.410 13.015 ;
      RECT 41.260 12.185 41.430 13.015 ;
      RECT 42.280 12.185 42.450 13.015 ;
      RECT 43.300 12.185 43.470 13.015 ;
      RECT 44.320 12.185 44.490 13.015 ;
      RECT 45.340 12.185 45.510 13.015 ;
      RECT 46.360 12.185 46.530 13.015 ;
      RECT 47.380 12.185 47.550 13.015 ;
      RECT 48.400 12.185 48.570 13.015 ;
      RECT 52.950 7.570 53.120 11.640 ;
      RECT 53.970 7.570 54.140 11.640 ;
      RECT 54.990 7.570 55.160 11.640 ;
      RECT 52.705 6.950 56.805 7.120 ;
      RECT 63.480 7.555 63.650 7.885 ;
      RECT 66.890 7.625 67.060 9.315 ;
      RECT 73.485 7.635 73.655 8.305 ;
      RECT 76.895 7.625 77.065 9.315 ;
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
      RECT 86.290 6.950 98.040 7.120 ;
      RECT 101.035 7.595 101.205 12.345 ;
      RECT 101.545 7.595 101.715 12.345 ;
      RECT 102.055 7.595 102.225 12.345 ;
      RECT 102.565 7.595 102.735 12.345 ;
      RECT 103.075 7.595 103.245 12.345 ;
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
      RECT 99.900 6.950 111.650 7.120 ;
      RECT 85.355 6.015 112.945 6.185 ;
      RECT 85.355 13.155 112.945 13.325 ;
      RECT 85.435 6.015 85.605 13.325 ;
      RECT 112.695 6.015 112.865 13.325 ;
      RECT 101.035 12.175 101.205 13.325 ;
      RECT 102.055 12.175 102.225 13.325 ;
      RECT 103.075 12.175 103.245 13.325 ;
      RECT 104.095 12.175 104.265 13.325 ;
      RECT 105.115 12.175 105.285 13.325 ;
      RECT 106.135 12.175 106.305 13.325 ;
      RECT 107.155 12.175 107.325 13.325 ;
      RECT 108.175 12.175 108.345 13.325 ;
      RECT 109.195 12.175 109.365 13.325 ;
      RECT 110.215 12.175 110.385 13.325 ;
      RECT 111.235 12.175 111.405 13.325 ;
      RECT 122.570 7.625 122.740 9.315 ;
      RECT 127.190 7.625 127.360 9.315 ;
      RECT 125.195 6.950 127.955 7.120 ;
      RECT 154.210 7.635 154.380 8.305 ;
      RECT 153.075 6.950 154.975 7.120 ;
      RECT 158.830 7.635 159.000 8.305 ;
      RECT 156.835 6.950 158.735 7.120 ;
      RECT 182.090 7.605 182.260 11.335 ;
      RECT 222.810 7.605 222.980 11.335 ;
      RECT 160.595 6.950 243.075 7.120 ;
      RECT 266.430 7.605 266.600 11.335 ;
      RECT 307.150 7.605 307.320 11.335 ;
      RECT 244.935 6.950 327.415 7.120 ;
      RECT 330.410 7.595 330.580 12.345 ;
      RECT 331.770 7.595 331.940 12.345 ;
      RECT 333.130 7.595 333.300 12.345 ;
      RECT 329.275 6.950 333.035 7.120 ;
      RECT 336.030 7.595 336.200 12.345 ;
      RECT 337.390 7.595 337.560 12.345 ;
      RECT 338.750 7.595 338.920 12.345 ;
      RECT 334.895 6.950 338.655 7.120 ;
      RECT 346.010 7.605 346.180 11.335 ;
      RECT 340.515 6.950 350.275 7.120 ;
      RECT 357.630 7.605 357.800 11.335 ;
      RECT 352.135 6.950 361.895 7.120 ;
      RECT 367.250 7.545 367.420 17.395 ;
      RECT 371.970 7.545 372.140 17.395 ;
      RECT 363.755 6.950 374.235 7.120 ;
      RECT 377.230 7.635 377.400 8.305 ;
      RECT 379.590 7.635 379.760 8.305 ;
      RECT 383.350 7.625 383.520 9.315 ;
      RECT 381.355 6.950 383.255 7.120 ;
      RECT 387.110 7.635 387.280 8.305 ;
      RECT 385.115 6.950 387.015 7.120 ;
      RECT 390.870 7.635 391.040 8.305 ;
      RECT 388.875 6.950 390.775 7.120 ;
      RECT 394.630 7.635 394.800 8.305 ;
      RECT 392.635 6.950 394.535 7.120 ;
      RECT 402.225 7.635 402.395 8.305 ;
      RECT 399.730 6.950 402.130 7.120 ;
      RECT 406.485 7.635 406.655 8.305 ;
      RECT 403.990 6.950 406.390 7.120 ;
      RECT 421.745 7.575 421.915 31.365 ;
      RECT 446.465 7.575 446.635 31.365 ;
      RECT 471.185 7.575 471.355 31.365 ;
      RECT 495.905 7.575 496.075 31.365 ;
      RECT 408.250 6.950 508.170 7.120 ;
      RECT 511.165 7.635 511.335 8.305 ;
      RECT 512.025 7.635 512.195 8.305 ;
      RECT 510.030 6.950 511.930 7.120 ;
      RECT 515.785 7.635 515.955 8.305 ;
      RECT 513.790 6.950 515.690 7.120 ;
      RECT 523.045 7.485 523.215 23.455 ;
      RECT 531.765 7.485 531.935 23.455 ;
      RECT 517.550 6.950 536.030 7.120 ;
      RECT 541.385 7.605 541.555 11.335 ;
      RECT 537.890 6.950 541.290 7.120 ;
      RECT 546.645 7.605 546.815 11.335 ;
      RECT 543.150 6.950 546.550 7.120 ;
      RECT 551.905 7.605 552.075 11.335 ;
      RECT 548.410 6.950 551.810 7.120 ;
      RECT 557.165 7.605 557.335 11.335 ;
      RECT 553.670 6.950 557.070 7.120 ;
      RECT 564.425 7.485 564.595 23.455 ;
      RECT 573.145 7.485 573.315 23.455 ;
      RECT 558.930 6.950 577.410 7.120 ;
      RECT 592.765 7.575 592.935 31.365 ;
      RECT 617.485 7.575 617.655 31.365 ;
      RECT 642.205 7.575 642.375 31.365 ;
      RECT 666.925 7.575 667.095 31.365 ;
      RECT 579.270 6.950 679.190 7.120 ;
      RECT 685.725 7.595 685.895 12.345 ;
      RECT 688.085 7.595 688.255 12.345 ;
      RECT 690.445 7.595 690.615 12.345 ;
      RECT 692.805 7.595 692.975 12.345 ;
      RECT 695.165 7.595 695.335 12.345 ;
      RECT 684.590 6.950 695.070 7.120 ;
      RECT 698.065 7.595 698.235 12.345 ;
      RECT 700.425 7.595 700.595 12.345 ;
      RECT 702.785 7.595 702.955 12.345 ;
      RECT 705.145 7.595 705.315 12.345 ;
      RECT 707.505 7.595 707.675 12.345 ;
      RECT 696.930 6.950 707.410 7.120 ;
      RECT 683.655 6.015 708.705 6.185 ;
      RECT 683.655 13.155 708.705 13.325 ;
      RECT 683.735 6.015 683.905 13.325 ;
      RECT 708.455 6.015 708.625 13.325 ;
      RECT 713.945 7.545 714.115 17.395 ;
      RECT 724.305 7.545 724.475 17.395 ;
      RECT 734.665 7.545 734.835 17.395 ;
      RECT 745.025 7.545 745.195 17.395 ;
      RECT 712.810 6.950 744.930 7.120 ;
      RECT 711.875 6.015 746.225 6.185 ;
      RECT 711.875 18.155 746.225 18.325 ;
      RECT 711.955 6.015 712.125 18.325 ;
      RECT 745.975 6.015 746.145 18.325 ;
      RECT 751.465 7.545 751.635 17.395 ;
      RECT 761.825 7.545 761.995 17.395 ;
      RECT 772.185 7.545 772.355 17.395 ;
      RECT 782.545 7.545 782.715 17.395 ;
      RECT 750.330 6.950 782.450 7.120 ;
      RECT 749.395 6.015 783.745 6.185 ;
      RECT 749.395 18.155 783.745 18.325 ;
      RECT 749.475 6.015 749.645 18.325 ;
      RECT 783.495 6.015 783.665 18.325 ;
      RECT 788.985 7.605 789.155 11.335 ;
      RECT 789.845 7.605 790.015 11.335 ;
      RECT 787.850 6.950 789.750 7.120 ;
      RECT 786.915 6.015 791.045 6.185 ;
      RECT 786.915 12.155 791.045 12.325 ;
      RECT 786.995 6.015 787.165 12.325 ;
      RECT 790.795 6.015 790.965 12.325 ;
    LAYER met1 ;
      RECT 8.575 7.605 8.835 17.290 ;
      RECT 9.595 7.605 9.855 17.290 ;
      RECT 10.615 7.605 10.875 17.290 ;
      RECT 11.635 7.605 11.895 17.290 ;
      RECT 12.655 7.605 12.915 17.290 ;
      RECT 13.675 7.605 13.935 17.290 ;
      RECT 14.695 7.605 14.955 17.290 ;
      RECT 15.715 7.605 15.975 17.290 ;
      RECT 16.735 7.605 16.995 17.290 ;
      RECT 17.755 7.605 18.015 17.290 ;
      RECT 18.775 7.605 19.035 17.290 ;
      RECT 19.795 7.605 20.055 17.290 ;
      RECT 20.815 7.605 21.075 17.290 ;
      RECT 21.835 7.605 22.095 17.290 ;
      RECT 22.855 7.605 23.115 17.290 ;
      RECT 23.875 7.605 24.135 17.290 ;
      RECT 24.895 7.605 25.155 17.290 ;
      RECT 25.915 7.605 26.175 17.290 ;
      RECT 26.935 7.605 27.195 17.290 ;
      RECT 27.955 7.605 28.215 17.290 ;
      RECT 28.975 7.605 29.235 17.290 ;
      RECT 29.995 7.605 30.255 17.290 ;
      RECT 31.015 7.605 31.275 17.290 ;
      RECT 32.035 7.605 32.295 17.290 ;
      RECT 33.055 7.605 33.315 17.290 ;
      RECT 34.075 7.605 34.335 17.290 ;
      RECT 35.095 7.605 35.355 17.290 ;
      RECT 36.115 7.605 36.375 17.290 ;
      RECT 37.135 7.605 37.395 17.290 ;
      RECT 38.155 7.605 38.415 17.290 ;
      RECT 39.175 7.605 39.435 17.290 ;
      RECT 40.195 7.605 40.455 17.290 ;
      RECT 41.215 7.605 41.475 17.290 ;
      RECT 42.235 7.605 42.495 17.290 ;
      RECT 43.255 7.605 43.515 17.290 ;
      RECT 44.275 7.605 44.535 17.290 ;
      RECT 45.295 7.605 45.555 17.290 ;
      RECT 46.315 7.605 46.575 17.290 ;
      RECT 47.335 7.605 47.595 17.290 ;
      RECT 48.355 7.605 48.615 17.290 ;
      RECT 52.905 7.570 53.165 17.290 ;
      RECT 53.925 7.570 54.185 17.290 ;
      RECT 54.945 7.570 55.205 17.290 ;
      RECT 6.995 6.830 7.425 7.240 ;
      RECT 56.355 6.830 56.785 7.240 ;
      RECT 86.310 6.830 86.740 7.240 ;
      RECT 99.920 6.830 100.350 7.240 ;
      RECT 125.215 6.830 125.645 7.240 ;
      RECT 153.095 6.830 153.525 7.240 ;
      RECT 156.855 6.830 157.285 7.240 ;
      RECT 160.615 6.830 161.045 7.240 ;
      RECT 244.955 6.830 245.385 7.240 ;
      RECT 329.295 6.830 329.725 7.240 ;
      RECT 334.915 6.830 335.345 7.240 ;
      RECT 340.535 6.830 340.965 7.240 ;
      RECT 352.155 6.830 352.585 7.240 ;
      RECT 363.775 6.830 364.205 7.240 ;
      RECT 381.375 6.830 381.805 7.240 ;
      RECT 385.135 6.830 385.565 7.240 ;
      RECT 388.895 6.830 389.325 7.240 ;
      RECT 392.655 6.830 393.085 7.240 ;
      RECT 399.750 6.830 400.180 7.240 ;
      RECT 404.010 6.830 404.440 7.240 ;
      RECT 408.270 6.830 408.700 7.240 ;
      RECT 510.050 6.830 510.480 7.240 ;
      RECT 513.810 6.830 514.240 7.240 ;
      RECT 517.570 6.830 518.000 7.240 ;
      RECT 537.910 6.830 538.340 7.240 ;
      RECT 543.170 6.830 543.600 7.240 ;
      RECT 548.430 6.830 548.860 7.240 ;
      RECT 553.690 6.830 554.120 7.240 ;
      RECT 558.950 6.830 559.380 7.240 ;
      RECT 579.290 6.830 579.720 7.240 ;
      RECT 684.610 6.830 685.040 7.240 ;
      RECT 696.950 6.830 697.380 7.240 ;
      RECT 683.675 6.210 683.965 13.130 ;
      RECT 712.830 6.830 713.260 7.240 ;
      RECT 711.895 6.210 712.185 18.130 ;
      RECT 750.350 6.830 750.780 7.240 ;
      RECT 749.415 6.210 749.705 18.130 ;
      RECT 787.870 6.830 788.300 7.240 ;
      RECT 786.935 6.210 787.225 12.130 ;
      RECT 7.080 6.830 7.340 34.240 ;
      RECT 56.440 6.830 56.700 35.240 ;
      RECT 54.945 15.290 55.205 36.240 ;
      RECT 63.435 7.555 63.695 39.240 ;
      RECT 66.845 7.625 67.105 35.240 ;
      RECT 73.440 7.635 73.700 39.240 ;
      RECT 76.850 7.625 77.110 35.240 ;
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
      RECT 86.395 6.830 86.655 38.240 ;
      RECT 100.990 7.595 101.250 41.240 ;
      RECT 101.500 7.595 101.760 35.240 ;
      RECT 102.010 7.595 102.270 41.240 ;
      RECT 102.520 7.595 102.780 35.240 ;
      RECT 103.030 7.595 103.290 41.240 ;
      RECT 103.540 7.595 103.800 35.240 ;
      RECT 104.050 7.595 104.310 41.240 ;
      RECT 104.560 7.595 104.820 35.240 ;
      RECT 105.070 7.595 105.330 41.240 ;
      RECT 105.580 7.595 105.840 35.240 ;
      RECT 106.090 7.595 106.350 41.240 ;
      RECT 106.600 7.595 106.860 35.240 ;
      RECT 107.110 7.595 107.370 41.240 ;
      RECT 107.620 7.595 107.880 35.240 ;
      RECT 108.130 7.595 108.390 41.240 ;
      RECT 108.640 7.595 108.900 35.240 ;
      RECT 109.150 7.595 109.410 41.240 ;
      RECT 109.660 7.595 109.920 35.240 ;
      RECT 110.170 7.595 110.430 41.240 ;
      RECT 110.680 7.595 110.940 35.240 ;
      RECT 111.190 7.595 111.450 41.240 ;
      RECT 111.700 7.595 111.960 35.240 ;
      RECT 100.005 6.830 100.265 35.240 ;
      RECT 122.525 7.625 122.785 35.240 ;
      RECT 127.145 7.625 127.405 39.240 ;
      RECT 125.300 6.830 125.560 39.240 ;
      RECT 154.165 7.635 154.425 42.240 ;
      RECT 153.180 6.830 153.440 39.240 ;
      RECT 158.785 7.635 159.045 42.240 ;
      RECT 156.940 6.830 157.200 35.240 ;
      RECT 182.045 7.605 182.305 40.240 ;
      RECT 222.765 7.605 223.025 40.240 ;
      RECT 160.700 6.830 160.960 42.240 ;
      RECT 266.385 7.605 266.645 42.240 ;
      RECT 307.105 7.605 307.365 42.240 ;
      RECT 245.040 6.830 245.300 42.240 ;
      RECT 330.365 7.595 330.625 42.240 ;
      RECT 331.725 7.595 331.985 43.240 ;
      RECT 333.085 7.595 333.345 42.240 ;
      RECT 329.380 6.830 329.640 41.240 ;
      RECT 335.985 7.595 336.245 42.240 ;
      RECT 337.345 7.595 337.605 44.240 ;
      RECT 338.705 7.595 338.965 42.240 ;
      RECT 335.000 6.830 335.260 36.240 ;
      RECT 345.965 7.605 346.225 42.240 ;
      RECT 340.620 6.830 340.880 42.240 ;
      RECT 357.585 7.605 357.845 45.240 ;
      RECT 352.240 6.830 352.500 42.240 ;
      RECT 367.205 7.545 367.465 41.240 ;
      RECT 371.925 7.545 372.185 41.240 ;
      RECT 363.860 6.830 364.120 45.240 ;
      RECT 377.185 7.635 377.445 46.240 ;
      RECT 379.545 7.635 379.805 45.240 ;
      RECT 383.305 7.625 383.565 34.240 ;
      RECT 381.460 6.830 381.720 35.240 ;
      RECT 387.065 7.635 387.325 45.240 ;
      RECT 385.220 6.830 385.480 35.240 ;
      RECT 390.825 7.635 391.085 41.240 ;
      RECT 388.980 6.830 389.240 35.240 ;
      RECT 394.585 7.635 394.845 38.240 ;
      RECT 392.740 6.830 393.000 35.240 ;
      RECT 402.180 7.635 402.440 35.240 ;
      RECT 399.835 6.830 400.095 39.240 ;
      RECT 406.440 7.635 406.700 39.240 ;
      RECT 404.095 6.830 404.355 35.240 ;
      RECT 421.700 7.575 421.960 40.240 ;
      RECT 446.420 7.575 446.680 40.240 ;
      RECT 471.140 7.575 471.400 40.240 ;
      RECT 495.860 7.575 496.120 40.240 ;
      RECT 408.355 6.830 408.615 40.240 ;
      RECT 511.120 7.635 511.380 40.240 ;
      RECT 511.980 7.635 512.240 37.240 ;
      RECT 510.135 6.830 510.395 35.240 ;
      RECT 515.740 7.635 516.000 37.240 ;
      RECT 513.895 6.830 514.155 39.240 ;
      RECT 523.000 7.485 523.260 39.240 ;
      RECT 531.720 7.485 531.980 39.240 ;
      RECT 517.655 6.830 517.915 37.240 ;
      RECT 541.340 7.605 541.600 43.240 ;
      RECT 537.995 6.830 538.255 43.240 ;
      RECT 546.600 7.605 546.860 44.240 ;
      RECT 543.255 6.830 543.515 44.240 ;
      RECT 551.860 7.605 552.120 45.240 ;
      RECT 548.515 6.830 548.775 43.240 ;
      RECT 557.120 7.605 557.380 42.240 ;
      RECT 553.775 6.830 554.035 44.240 ;
      RECT 564.380 7.485 564.640 41.240 ;
      RECT 573.100 7.485 573.360 41.240 ;
      RECT 559.035 6.830 559.295 37.240 ;
      RECT 592.720 7.575 592.980 38.240 ;
      RECT 617.440 7.575 617.700 38.240 ;
      RECT 642.160 7.575 642.420 38.240 ;
      RECT 666.880 7.575 667.140 38.240 ;
      RECT 579.375 6.830 579.635 37.240 ;
      RECT 685.680 7.595 685.940 39.240 ;
      RECT 688.040 7.595 688.300 42.240 ;
      RECT 690.400 7.595 690.660 39.240 ;
      RECT 692.760 7.595 693.020 42.240 ;
      RECT 695.120 7.595 695.380 39.240 ;
      RECT 684.695 6.830 684.955 41.240 ;
      RECT 698.020 7.595 698.280 39.240 ;
      RECT 700.380 7.595 700.640 45.240 ;
      RECT 702.740 7.595 703.000 39.240 ;
      RECT 705.100 7.595 705.360 45.240 ;
      RECT 707.460 7.595 707.720 39.240 ;
      RECT 697.035 6.830 697.295 36.240 ;
      RECT 713.900 7.545 714.160 41.240 ;
      RECT 724.260 7.545 724.520 41.240 ;
      RECT 734.620 7.545 734.880 41.240 ;
      RECT 744.980 7.545 745.240 41.240 ;
      RECT 712.915 6.830 713.175 46.240 ;
      RECT 751.420 7.545 751.680 46.240 ;
      RECT 761.780 7.545 762.040 46.240 ;
      RECT 772.140 7.545 772.400 46.240 ;
      RECT 782.500 7.545 782.760 46.240 ;
      RECT 750.435 6.830 750.695 41.240 ;
      RECT 788.940 7.605 789.200 38.240 ;
      RECT 789.800 7.605 790.060 34.240 ;
      RECT 787.955 6.830 788.215 35.240 ;
      RECT 683.690 12.830 683.950 39.240 ;
      RECT 711.910 17.830 712.170 41.240 ;
      RECT 749.430 17.830 749.690 46.240 ;
      RECT 786.950 11.830 787.210 38.240 ;
    LAYER met2 ;
      RECT 8.015 15.290 55.765 17.290 ;
      RECT 6.810 33.740 790.330 34.240 ;
      RECT 56.170 34.740 77.380 35.240 ;
      RECT 54.675 35.740 697.565 36.240 ;
      RECT 63.165 38.740 125.830 39.240 ;
      RECT 87.110 34.740 112.230 35.240 ;
      RECT 86.125 37.740 789.470 38.240 ;
      RECT 100.720 40.740 750.965 41.240 ;
      RECT 122.255 34.740 788.485 35.240 ;
      RECT 126.875 38.740 514.425 39.240 ;
      RECT 153.895 41.740 245.570 42.240 ;
      RECT 181.775 39.740 511.650 40.240 ;
      RECT 266.115 41.740 339.235 42.240 ;
      RECT 331.455 42.740 549.045 43.240 ;
      RECT 337.075 43.740 554.305 44.240 ;
      RECT 340.350 41.740 693.290 42.240 ;
      RECT 357.315 44.740 705.630 45.240 ;
      RECT 376.915 45.740 783.030 46.240 ;
      RECT 511.710 36.740 579.905 37.240 ;
      RECT 522.730 38.740 707.990 39.240 ;
  END
END switch_cell

END LIBRARY
