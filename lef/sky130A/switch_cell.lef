VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO switch_cell
  CLASS BLOCK ;
  FOREIGN switch_cell ;
  ORIGIN 0 0 ;
  SIZE 1315.525 BY 50.205 ;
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
      LAYER met2 ;
        RECT 8.015 13.065 34.895 15.065 ;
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
      LAYER met2 ;
        RECT 8.015 4.470 34.895 6.470 ;
    END
  END col
  PIN en
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 46.535 6.950 48.085 7.120 ;
        RECT 49.945 6.950 51.495 7.120 ;
        RECT 56.540 6.950 58.090 7.120 ;
        RECT 59.950 6.950 62.010 7.120 ;
        RECT 130.995 6.950 133.755 7.120 ;
      LAYER met1 ;
        RECT 46.555 6.830 46.985 7.240 ;
        RECT 49.965 6.830 50.395 7.240 ;
        RECT 56.560 6.830 56.990 7.240 ;
        RECT 59.970 6.830 60.400 7.240 ;
        RECT 131.015 6.830 131.445 7.240 ;
        RECT 46.640 6.830 46.900 40.240 ;
        RECT 50.050 6.830 50.310 40.240 ;
        RECT 56.645 6.830 56.905 40.240 ;
        RECT 60.055 6.830 60.315 40.240 ;
        RECT 131.100 6.830 131.360 40.240 ;
      LAYER met2 ;
        RECT 46.370 39.740 131.630 40.240 ;
    END
  END en
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 5.085 5.060 36.515 5.230 ;
        RECT 5.085 14.035 36.515 14.205 ;
        RECT 5.165 5.060 5.335 14.205 ;
        RECT 36.265 5.060 36.435 14.205 ;
        RECT 57.675 7.635 57.845 8.305 ;
        RECT 61.085 7.625 61.255 9.315 ;
        RECT 62.105 7.625 62.275 9.315 ;
        RECT 55.605 6.015 63.305 6.185 ;
        RECT 55.605 10.155 63.305 10.325 ;
        RECT 55.685 6.015 55.855 10.325 ;
        RECT 63.055 6.015 63.225 10.325 ;
        RECT 97.660 5.000 124.380 5.170 ;
        RECT 97.660 14.170 124.380 14.340 ;
        RECT 97.740 5.000 97.910 14.340 ;
        RECT 124.130 5.000 124.300 14.340 ;
      LAYER met1 ;
        RECT 5.105 5.255 5.395 14.010 ;
        RECT 55.625 6.210 55.915 10.130 ;
        RECT 97.680 5.195 97.970 14.145 ;
        RECT 5.120 13.710 5.380 38.240 ;
        RECT 57.630 7.635 57.890 38.240 ;
        RECT 61.040 7.625 61.300 38.240 ;
        RECT 62.060 7.625 62.320 38.240 ;
        RECT 55.640 9.830 55.900 38.240 ;
        RECT 97.695 13.845 97.955 38.240 ;
      LAYER met2 ;
        RECT 4.850 37.740 98.225 38.240 ;
    END
  END vdd
  PIN vhv
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 69.040 5.000 91.060 5.170 ;
        RECT 69.040 14.770 91.060 14.940 ;
        RECT 69.120 5.000 69.290 14.940 ;
        RECT 90.810 5.000 90.980 14.940 ;
        RECT 473.235 6.950 478.995 7.120 ;
        RECT 500.365 7.635 500.535 8.305 ;
        RECT 504.625 7.635 504.795 8.305 ;
        RECT 508.885 7.575 509.055 31.365 ;
        RECT 533.605 7.575 533.775 31.365 ;
        RECT 558.325 7.575 558.495 31.365 ;
        RECT 583.045 7.575 583.215 31.365 ;
        RECT 607.765 7.575 607.935 31.365 ;
        RECT 614.425 7.635 614.595 8.305 ;
        RECT 618.185 7.485 618.355 23.455 ;
        RECT 626.905 7.485 627.075 23.455 ;
        RECT 635.625 7.485 635.795 23.455 ;
        RECT 638.525 7.585 638.695 13.355 ;
        RECT 650.785 7.585 650.955 13.355 ;
        RECT 663.045 7.585 663.215 13.355 ;
        RECT 675.305 7.585 675.475 13.355 ;
        RECT 687.565 7.575 687.735 31.365 ;
        RECT 696.285 7.575 696.455 31.365 ;
        RECT 705.005 7.575 705.175 31.365 ;
        RECT 713.725 7.575 713.895 31.365 ;
        RECT 722.445 7.575 722.615 31.365 ;
        RECT 725.345 7.575 725.515 31.365 ;
        RECT 750.065 7.575 750.235 31.365 ;
        RECT 774.785 7.575 774.955 31.365 ;
        RECT 799.505 7.575 799.675 31.365 ;
        RECT 824.225 7.575 824.395 31.365 ;
        RECT 848.945 7.575 849.115 31.365 ;
        RECT 873.665 7.575 873.835 31.365 ;
        RECT 898.385 7.575 898.555 31.365 ;
        RECT 923.105 7.575 923.275 31.365 ;
        RECT 947.825 7.575 947.995 31.365 ;
        RECT 972.545 7.575 972.715 31.365 ;
        RECT 997.265 7.575 997.435 31.365 ;
        RECT 1021.985 7.575 1022.155 31.365 ;
        RECT 498.295 6.015 1023.185 6.185 ;
        RECT 498.295 32.155 1023.185 32.325 ;
        RECT 498.375 6.015 498.545 32.325 ;
        RECT 1022.935 6.015 1023.105 32.325 ;
      LAYER met1 ;
        RECT 69.060 5.195 69.350 14.745 ;
        RECT 473.255 6.830 473.685 7.240 ;
        RECT 498.315 6.210 498.605 32.130 ;
        RECT 473.340 6.830 473.600 47.240 ;
        RECT 500.320 7.635 500.580 47.240 ;
        RECT 504.580 7.635 504.840 47.240 ;
        RECT 508.840 7.575 509.100 47.240 ;
        RECT 533.560 7.575 533.820 47.240 ;
        RECT 558.280 7.575 558.540 47.240 ;
        RECT 583.000 7.575 583.260 47.240 ;
        RECT 607.720 7.575 607.980 47.240 ;
        RECT 614.380 7.635 614.640 47.240 ;
        RECT 618.140 7.485 618.400 47.240 ;
        RECT 626.860 7.485 627.120 47.240 ;
        RECT 635.580 7.485 635.840 47.240 ;
        RECT 638.480 7.585 638.740 47.240 ;
        RECT 650.740 7.585 651.000 47.240 ;
        RECT 663.000 7.585 663.260 47.240 ;
        RECT 675.260 7.585 675.520 47.240 ;
        RECT 687.520 7.575 687.780 47.240 ;
        RECT 696.240 7.575 696.500 47.240 ;
        RECT 704.960 7.575 705.220 47.240 ;
        RECT 713.680 7.575 713.940 47.240 ;
        RECT 722.400 7.575 722.660 47.240 ;
        RECT 725.300 7.575 725.560 47.240 ;
        RECT 750.020 7.575 750.280 47.240 ;
        RECT 774.740 7.575 775.000 47.240 ;
        RECT 799.460 7.575 799.720 47.240 ;
        RECT 824.180 7.575 824.440 47.240 ;
        RECT 848.900 7.575 849.160 47.240 ;
        RECT 873.620 7.575 873.880 47.240 ;
        RECT 898.340 7.575 898.600 47.240 ;
        RECT 923.060 7.575 923.320 47.240 ;
        RECT 947.780 7.575 948.040 47.240 ;
        RECT 972.500 7.575 972.760 47.240 ;
        RECT 997.220 7.575 997.480 47.240 ;
        RECT 1021.940 7.575 1022.200 47.240 ;
        RECT 69.075 14.445 69.335 47.240 ;
        RECT 498.330 31.830 498.590 47.240 ;
      LAYER met2 ;
        RECT 68.805 46.740 1022.470 47.240 ;
    END
  END vhv
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 38.160 7.595 38.330 12.345 ;
        RECT 39.180 7.595 39.350 12.345 ;
        RECT 40.200 7.595 40.370 12.345 ;
        RECT 3.200 3.175 42.840 3.345 ;
        RECT 3.200 18.550 42.840 18.720 ;
        RECT 3.280 3.175 3.450 18.720 ;
        RECT 42.590 3.175 42.760 18.720 ;
        RECT 47.670 7.555 47.840 7.885 ;
        RECT 51.080 7.625 51.250 9.315 ;
        RECT 45.600 6.015 52.790 6.185 ;
        RECT 45.600 10.155 52.790 10.325 ;
        RECT 45.680 6.015 45.850 10.325 ;
        RECT 52.540 6.015 52.710 10.325 ;
        RECT 132.130 7.625 132.300 9.315 ;
        RECT 133.850 7.625 134.020 9.315 ;
        RECT 136.750 7.625 136.920 9.315 ;
        RECT 138.470 7.625 138.640 9.315 ;
        RECT 141.370 7.605 141.540 11.335 ;
        RECT 168.390 7.635 168.560 8.305 ;
        RECT 172.150 7.605 172.320 11.335 ;
        RECT 212.870 7.605 213.040 11.335 ;
        RECT 253.590 7.605 253.760 11.335 ;
        RECT 256.490 7.605 256.660 11.335 ;
        RECT 297.210 7.605 297.380 11.335 ;
        RECT 337.930 7.605 338.100 11.335 ;
        RECT 364.070 7.565 364.240 15.375 ;
        RECT 394.790 7.565 394.960 15.375 ;
        RECT 413.050 7.565 413.220 15.375 ;
        RECT 443.770 7.565 443.940 15.375 ;
        RECT 462.030 7.615 462.200 27.325 ;
        RECT 466.750 7.615 466.920 27.325 ;
        RECT 471.470 7.615 471.640 27.325 ;
        RECT 481.990 7.625 482.160 9.315 ;
        RECT 485.750 7.635 485.920 8.305 ;
        RECT 489.510 7.635 489.680 8.305 ;
        RECT 493.270 7.635 493.440 8.305 ;
        RECT 130.060 6.015 495.330 6.185 ;
        RECT 130.060 28.155 495.330 28.325 ;
        RECT 130.140 6.015 130.310 28.325 ;
        RECT 495.080 6.015 495.250 28.325 ;
        RECT 0.235 0.210 1315.395 0.380 ;
        RECT 0.235 49.825 1315.395 49.995 ;
        RECT 0.315 0.210 0.485 49.995 ;
        RECT 1315.145 0.210 1315.315 49.995 ;
      LAYER met1 ;
        RECT 3.475 3.115 42.565 3.405 ;
        RECT 38.115 3.115 38.375 12.345 ;
        RECT 39.135 3.115 39.395 12.345 ;
        RECT 40.155 3.115 40.415 12.345 ;
        RECT 45.620 6.210 45.910 10.130 ;
        RECT 130.080 6.210 130.370 28.130 ;
        RECT 3.475 3.115 3.735 37.240 ;
        RECT 47.625 7.555 47.885 37.240 ;
        RECT 51.035 7.625 51.295 37.240 ;
        RECT 132.085 7.625 132.345 37.240 ;
        RECT 133.805 7.625 134.065 37.240 ;
        RECT 136.705 7.625 136.965 37.240 ;
        RECT 138.425 7.625 138.685 37.240 ;
        RECT 141.325 7.605 141.585 37.240 ;
        RECT 168.345 7.635 168.605 37.240 ;
        RECT 172.105 7.605 172.365 37.240 ;
        RECT 212.825 7.605 213.085 37.240 ;
        RECT 253.545 7.605 253.805 37.240 ;
        RECT 256.445 7.605 256.705 37.240 ;
        RECT 297.165 7.605 297.425 37.240 ;
        RECT 337.885 7.605 338.145 37.240 ;
        RECT 364.025 7.565 364.285 37.240 ;
        RECT 394.745 7.565 395.005 37.240 ;
        RECT 413.005 7.565 413.265 37.240 ;
        RECT 443.725 7.565 443.985 37.240 ;
        RECT 461.985 7.615 462.245 37.240 ;
        RECT 466.705 7.615 466.965 37.240 ;
        RECT 471.425 7.615 471.685 37.240 ;
        RECT 481.945 7.625 482.205 37.240 ;
        RECT 485.705 7.635 485.965 37.240 ;
        RECT 489.465 7.635 489.725 37.240 ;
        RECT 493.225 7.635 493.485 37.240 ;
        RECT 45.635 9.830 45.895 37.240 ;
        RECT 130.095 27.830 130.355 37.240 ;
        RECT 0.270 32.740 0.530 37.240 ;
        RECT 0.255 0.405 0.545 49.800 ;
      LAYER met2 ;
        RECT 0.000 36.740 493.755 37.240 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 161.730 7.605 161.900 11.335 ;
        RECT 140.235 6.950 161.635 7.120 ;
        RECT 165.490 7.635 165.660 8.305 ;
      LAYER met1 ;
        RECT 140.255 6.830 140.685 7.240 ;
        RECT 161.685 7.605 161.945 40.240 ;
        RECT 140.340 6.830 140.600 40.240 ;
        RECT 165.445 7.635 165.705 40.240 ;
      LAYER met2 ;
        RECT 140.070 39.740 165.975 40.240 ;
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
      RECT 6.975 6.950 34.535 7.120 ;
      RECT 6.100 6.075 35.500 6.245 ;
      RECT 6.100 13.020 35.500 13.190 ;
      RECT 6.180 6.075 6.350 13.190 ;
      RECT 35.250 6.075 35.420 13.190 ;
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
      RECT 38.670 7.595 38.840 12.345 ;
      RECT 39.690 7.595 39.860 12.345 ;
      RECT 38.425 6.950 41.505 7.120 ;
      RECT 48.180 7.555 48.350 7.885 ;
      RECT 51.590 7.625 51.760 9.315 ;
      RECT 58.185 7.635 58.355 8.305 ;
      RECT 61.595 7.625 61.765 9.315 ;
      RECT 72.125 7.555 72.295 12.985 ;
      RECT 80.485 7.555 80.655 12.985 ;
      RECT 88.845 7.555 89.015 12.985 ;
      RECT 70.990 6.950 88.750 7.120 ;
      RECT 70.055 6.015 90.045 6.185 ;
      RECT 70.055 13.755 90.045 13.925 ;
      RECT 70.135 6.015 70.305 13.925 ;
      RECT 89.795 6.015 89.965 13.925 ;
      RECT 72.125 12.815 72.295 13.925 ;
      RECT 88.845 12.815 89.015 13.925 ;
      RECT 100.745 7.595 100.915 12.345 ;
      RECT 101.255 7.595 101.425 12.345 ;
      RECT 101.765 7.595 101.935 12.345 ;
      RECT 102.275 7.595 102.445 12.345 ;
      RECT 102.785 7.595 102.955 12.345 ;
      RECT 103.295 7.595 103.465 12.345 ;
      RECT 103.805 7.595 103.975 12.345 ;
      RECT 104.315 7.595 104.485 12.345 ;
      RECT 104.825 7.595 104.995 12.345 ;
      RECT 105.335 7.595 105.505 12.345 ;
      RECT 105.845 7.595 106.015 12.345 ;
      RECT 106.355 7.595 106.525 12.345 ;
      RECT 106.865 7.595 107.035 12.345 ;
      RECT 107.375 7.595 107.545 12.345 ;
      RECT 107.885 7.595 108.055 12.345 ;
      RECT 108.395 7.595 108.565 12.345 ;
      RECT 108.905 7.595 109.075 12.345 ;
      RECT 109.415 7.595 109.585 12.345 ;
      RECT 109.925 7.595 110.095 12.345 ;
      RECT 110.435 7.595 110.605 12.345 ;
      RECT 110.945 7.595 111.115 12.345 ;
      RECT 111.455 7.595 111.625 12.345 ;
      RECT 111.965 7.595 112.135 12.345 ;
      RECT 112.475 7.595 112.645 12.345 ;
      RECT 112.985 7.595 113.155 12.345 ;
      RECT 113.495 7.595 113.665 12.345 ;
      RECT 114.005 7.595 114.175 12.345 ;
      RECT 114.515 7.595 114.685 12.345 ;
      RECT 115.025 7.595 115.195 12.345 ;
      RECT 115.535 7.595 115.705 12.345 ;
      RECT 116.045 7.595 116.215 12.345 ;
      RECT 116.555 7.595 116.725 12.345 ;
      RECT 117.065 7.595 117.235 12.345 ;
      RECT 117.575 7.595 117.745 12.345 ;
      RECT 118.085 7.595 118.255 12.345 ;
      RECT 118.595 7.595 118.765 12.345 ;
      RECT 119.105 7.595 119.275 12.345 ;
      RECT 119.615 7.595 119.785 12.345 ;
      RECT 120.125 7.595 120.295 12.345 ;
      RECT 120.635 7.595 120.805 12.345 ;
      RECT 121.145 7.595 121.315 12.345 ;
      RECT 121.655 7.595 121.825 12.345 ;
      RECT 122.165 7.595 122.335 12.345 ;
      RECT 99.610 6.950 122.070 7.120 ;
      RECT 98.675 6.015 123.365 6.185 ;
      RECT 98.675 13.155 123.365 13.325 ;
      RECT 98.755 6.015 98.925 13.325 ;
      RECT 123.115 6.015 123.285 13.325 ;
      RECT 100.745 12.175 100.915 13.325 ;
      RECT 101.765 12.175 101.935 13.325 ;
      RECT 102.785 12.175 102.955 13.325 ;
      RECT 103.805 12.175 103.975 13.325 ;
      RECT 104.825 12.175 104.995 13.325 ;
      RECT 105.845 12.175 106.015 13.325 ;
      RECT 106.865 12.175 107.035 13.325 ;
      RECT 107.885 12.175 108.055 13.325 ;
      RECT 108.905 12.175 109.075 13.325 ;
      RECT 109.925 12.175 110.095 13.325 ;
      RECT 110.945 12.175 111.115 13.325 ;
      RECT 111.965 12.175 112.135 13.325 ;
      RECT 112.985 12.175 113.155 13.325 ;
      RECT 114.005 12.175 114.175 13.325 ;
      RECT 115.025 12.175 115.195 13.325 ;
      RECT 116.045 12.175 116.215 13.325 ;
      RECT 117.065 12.175 117.235 13.325 ;
      RECT 118.085 12.175 118.255 13.325 ;
      RECT 119.105 12.175 119.275 13.325 ;
      RECT 120.125 12.175 120.295 13.325 ;
      RECT 121.145 12.175 121.315 13.325 ;
      RECT 122.165 12.175 122.335 13.325 ;
      RECT 132.990 7.625 133.160 9.315 ;
      RECT 137.610 7.625 137.780 9.315 ;
      RECT 135.615 6.950 138.375 7.120 ;
      RECT 164.630 7.635 164.800 8.305 ;
      RECT 163.495 6.950 165.395 7.120 ;
      RECT 169.250 7.635 169.420 8.305 ;
      RECT 167.255 6.950 169.155 7.120 ;
      RECT 192.510 7.605 192.680 11.335 ;
      RECT 233.230 7.605 233.400 11.335 ;
      RECT 171.015 6.950 253.495 7.120 ;
      RECT 276.850 7.605 277.020 11.335 ;
      RECT 317.570 7.605 317.740 11.335 ;
      RECT 255.355 6.950 337.835 7.120 ;
      RECT 340.830 7.495 341.000 22.445 ;
      RECT 345.190 7.495 345.360 22.445 ;
      RECT 349.550 7.495 349.720 22.445 ;
      RECT 339.695 6.950 349.455 7.120 ;
      RECT 352.450 7.495 352.620 22.445 ;
      RECT 356.810 7.495 356.980 22.445 ;
      RECT 361.170 7.495 361.340 22.445 ;
      RECT 351.315 6.950 361.075 7.120 ;
      RECT 379.430 7.565 379.600 15.375 ;
      RECT 410.150 7.565 410.320 15.375 ;
      RECT 362.935 6.950 410.055 7.120 ;
      RECT 428.410 7.565 428.580 15.375 ;
      RECT 459.130 7.565 459.300 15.375 ;
      RECT 411.915 6.950 459.035 7.120 ;
      RECT 464.390 7.615 464.560 27.325 ;
      RECT 469.110 7.615 469.280 27.325 ;
      RECT 460.895 6.950 471.375 7.120 ;
      RECT 474.370 7.605 474.540 11.335 ;
      RECT 476.730 7.605 476.900 11.335 ;
      RECT 479.090 7.605 479.260 11.335 ;
      RECT 482.850 7.625 483.020 9.315 ;
      RECT 480.855 6.950 482.755 7.120 ;
      RECT 486.610 7.635 486.780 8.305 ;
      RECT 484.615 6.950 486.515 7.120 ;
      RECT 490.370 7.635 490.540 8.305 ;
      RECT 488.375 6.950 490.275 7.120 ;
      RECT 494.130 7.635 494.300 8.305 ;
      RECT 492.135 6.950 494.035 7.120 ;
      RECT 501.725 7.635 501.895 8.305 ;
      RECT 499.230 6.950 501.630 7.120 ;
      RECT 505.985 7.635 506.155 8.305 ;
      RECT 503.490 6.950 505.890 7.120 ;
      RECT 521.245 7.575 521.415 31.365 ;
      RECT 545.965 7.575 546.135 31.365 ;
      RECT 570.685 7.575 570.855 31.365 ;
      RECT 595.405 7.575 595.575 31.365 ;
      RECT 507.750 6.950 607.670 7.120 ;
      RECT 610.665 7.635 610.835 8.305 ;
      RECT 611.525 7.635 611.695 8.305 ;
      RECT 609.530 6.950 611.430 7.120 ;
      RECT 615.285 7.635 615.455 8.305 ;
      RECT 613.290 6.950 615.190 7.120 ;
      RECT 622.545 7.485 622.715 23.455 ;
      RECT 631.265 7.485 631.435 23.455 ;
      RECT 617.050 6.950 635.530 7.120 ;
      RECT 647.885 7.585 648.055 13.355 ;
      RECT 637.390 6.950 647.790 7.120 ;
      RECT 660.145 7.585 660.315 13.355 ;
      RECT 649.650 6.950 660.050 7.120 ;
      RECT 672.405 7.585 672.575 13.355 ;
      RECT 661.910 6.950 672.310 7.120 ;
      RECT 684.665 7.585 684.835 13.355 ;
      RECT 674.170 6.950 684.570 7.120 ;
      RECT 691.925 7.575 692.095 31.365 ;
      RECT 700.645 7.575 700.815 31.365 ;
      RECT 709.365 7.575 709.535 31.365 ;
      RECT 718.085 7.575 718.255 31.365 ;
      RECT 686.430 6.950 722.350 7.120 ;
      RECT 737.705 7.575 737.875 31.365 ;
      RECT 762.425 7.575 762.595 31.365 ;
      RECT 787.145 7.575 787.315 31.365 ;
      RECT 811.865 7.575 812.035 31.365 ;
      RECT 836.585 7.575 836.755 31.365 ;
      RECT 861.305 7.575 861.475 31.365 ;
      RECT 886.025 7.575 886.195 31.365 ;
      RECT 910.745 7.575 910.915 31.365 ;
      RECT 935.465 7.575 935.635 31.365 ;
      RECT 960.185 7.575 960.355 31.365 ;
      RECT 984.905 7.575 985.075 31.365 ;
      RECT 1009.625 7.575 1009.795 31.365 ;
      RECT 724.210 6.950 1021.890 7.120 ;
      RECT 1028.425 7.615 1028.595 27.325 ;
      RECT 1032.785 7.615 1032.955 27.325 ;
      RECT 1037.145 7.615 1037.315 27.325 ;
      RECT 1041.505 7.615 1041.675 27.325 ;
      RECT 1045.865 7.615 1046.035 27.325 ;
      RECT 1050.225 7.615 1050.395 27.325 ;
      RECT 1054.585 7.615 1054.755 27.325 ;
      RECT 1027.290 6.950 1054.490 7.120 ;
      RECT 1057.485 7.615 1057.655 27.325 ;
      RECT 1061.845 7.615 1062.015 27.325 ;
      RECT 1066.205 7.615 1066.375 27.325 ;
      RECT 1070.565 7.615 1070.735 27.325 ;
      RECT 1074.925 7.615 1075.095 27.325 ;
      RECT 1079.285 7.615 1079.455 27.325 ;
      RECT 1083.645 7.615 1083.815 27.325 ;
      RECT 1056.350 6.950 1083.550 7.120 ;
      RECT 1026.355 6.015 1084.845 6.185 ;
      RECT 1026.355 28.155 1084.845 28.325 ;
      RECT 1026.435 6.015 1026.605 28.325 ;
      RECT 1084.595 6.015 1084.765 28.325 ;
      RECT 1090.085 7.575 1090.255 31.365 ;
      RECT 1100.445 7.575 1100.615 31.365 ;
      RECT 1110.805 7.575 1110.975 31.365 ;
      RECT 1121.165 7.575 1121.335 31.365 ;
      RECT 1131.525 7.575 1131.695 31.365 ;
      RECT 1141.885 7.575 1142.055 31.365 ;
      RECT 1152.245 7.575 1152.415 31.365 ;
      RECT 1162.605 7.575 1162.775 31.365 ;
      RECT 1172.965 7.575 1173.135 31.365 ;
      RECT 1183.325 7.575 1183.495 31.365 ;
      RECT 1193.685 7.575 1193.855 31.365 ;
      RECT 1088.950 6.950 1193.590 7.120 ;
      RECT 1088.015 6.015 1194.885 6.185 ;
      RECT 1088.015 32.155 1194.885 32.325 ;
      RECT 1088.095 6.015 1088.265 32.325 ;
      RECT 1194.635 6.015 1194.805 32.325 ;
      RECT 1200.125 7.575 1200.295 31.365 ;
      RECT 1210.485 7.575 1210.655 31.365 ;
      RECT 1220.845 7.575 1221.015 31.365 ;
      RECT 1231.205 7.575 1231.375 31.365 ;
      RECT 1241.565 7.575 1241.735 31.365 ;
      RECT 1251.925 7.575 1252.095 31.365 ;
      RECT 1262.285 7.575 1262.455 31.365 ;
      RECT 1272.645 7.575 1272.815 31.365 ;
      RECT 1283.005 7.575 1283.175 31.365 ;
      RECT 1293.365 7.575 1293.535 31.365 ;
      RECT 1303.725 7.575 1303.895 31.365 ;
      RECT 1198.990 6.950 1303.630 7.120 ;
      RECT 1198.055 6.015 1304.925 6.185 ;
      RECT 1198.055 32.155 1304.925 32.325 ;
      RECT 1198.135 6.015 1198.305 32.325 ;
      RECT 1304.675 6.015 1304.845 32.325 ;
      RECT 1310.165 7.605 1310.335 11.335 ;
      RECT 1311.025 7.605 1311.195 11.335 ;
      RECT 1309.030 6.950 1310.930 7.120 ;
      RECT 1308.095 6.015 1312.225 6.185 ;
      RECT 1308.095 12.155 1312.225 12.325 ;
      RECT 1308.175 6.015 1308.345 12.325 ;
      RECT 1311.975 6.015 1312.145 12.325 ;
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
      RECT 38.625 7.595 38.885 17.465 ;
      RECT 39.645 7.595 39.905 17.465 ;
      RECT 6.995 6.830 7.425 7.240 ;
      RECT 41.055 6.830 41.485 7.240 ;
      RECT 71.010 6.830 71.440 7.240 ;
      RECT 99.630 6.830 100.060 7.240 ;
      RECT 135.635 6.830 136.065 7.240 ;
      RECT 163.515 6.830 163.945 7.240 ;
      RECT 167.275 6.830 167.705 7.240 ;
      RECT 171.035 6.830 171.465 7.240 ;
      RECT 255.375 6.830 255.805 7.240 ;
      RECT 339.715 6.830 340.145 7.240 ;
      RECT 351.335 6.830 351.765 7.240 ;
      RECT 362.955 6.830 363.385 7.240 ;
      RECT 411.935 6.830 412.365 7.240 ;
      RECT 460.915 6.830 461.345 7.240 ;
      RECT 480.875 6.830 481.305 7.240 ;
      RECT 484.635 6.830 485.065 7.240 ;
      RECT 488.395 6.830 488.825 7.240 ;
      RECT 492.155 6.830 492.585 7.240 ;
      RECT 499.250 6.830 499.680 7.240 ;
      RECT 503.510 6.830 503.940 7.240 ;
      RECT 507.770 6.830 508.200 7.240 ;
      RECT 609.550 6.830 609.980 7.240 ;
      RECT 613.310 6.830 613.740 7.240 ;
      RECT 617.070 6.830 617.500 7.240 ;
      RECT 637.410 6.830 637.840 7.240 ;
      RECT 649.670 6.830 650.100 7.240 ;
      RECT 661.930 6.830 662.360 7.240 ;
      RECT 674.190 6.830 674.620 7.240 ;
      RECT 686.450 6.830 686.880 7.240 ;
      RECT 724.230 6.830 724.660 7.240 ;
      RECT 1027.310 6.830 1027.740 7.240 ;
      RECT 1056.370 6.830 1056.800 7.240 ;
      RECT 1026.375 6.210 1026.665 28.130 ;
      RECT 1088.970 6.830 1089.400 7.240 ;
      RECT 1088.035 6.210 1088.325 32.130 ;
      RECT 1199.010 6.830 1199.440 7.240 ;
      RECT 1198.075 6.210 1198.365 32.130 ;
      RECT 1309.050 6.830 1309.480 7.240 ;
      RECT 1308.115 6.210 1308.405 12.130 ;
      RECT 7.080 6.830 7.340 34.240 ;
      RECT 41.140 6.830 41.400 35.240 ;
      RECT 39.645 15.465 39.905 36.240 ;
      RECT 48.135 7.555 48.395 39.240 ;
      RECT 51.545 7.625 51.805 35.240 ;
      RECT 58.140 7.635 58.400 39.240 ;
      RECT 61.550 7.625 61.810 35.240 ;
      RECT 72.080 7.555 72.340 35.240 ;
      RECT 80.440 7.555 80.700 41.240 ;
      RECT 88.800 7.555 89.060 35.240 ;
      RECT 71.095 6.830 71.355 41.240 ;
      RECT 100.700 7.595 100.960 38.240 ;
      RECT 101.210 7.595 101.470 35.240 ;
      RECT 101.720 7.595 101.980 38.240 ;
      RECT 102.230 7.595 102.490 35.240 ;
      RECT 102.740 7.595 103.000 38.240 ;
      RECT 103.250 7.595 103.510 35.240 ;
      RECT 103.760 7.595 104.020 38.240 ;
      RECT 104.270 7.595 104.530 35.240 ;
      RECT 104.780 7.595 105.040 38.240 ;
      RECT 105.290 7.595 105.550 35.240 ;
      RECT 105.800 7.595 106.060 38.240 ;
      RECT 106.310 7.595 106.570 35.240 ;
      RECT 106.820 7.595 107.080 38.240 ;
      RECT 107.330 7.595 107.590 35.240 ;
      RECT 107.840 7.595 108.100 38.240 ;
      RECT 108.350 7.595 108.610 35.240 ;
      RECT 108.860 7.595 109.120 38.240 ;
      RECT 109.370 7.595 109.630 35.240 ;
      RECT 109.880 7.595 110.140 38.240 ;
      RECT 110.390 7.595 110.650 35.240 ;
      RECT 110.900 7.595 111.160 38.240 ;
      RECT 111.410 7.595 111.670 35.240 ;
      RECT 111.920 7.595 112.180 38.240 ;
      RECT 112.430 7.595 112.690 35.240 ;
      RECT 112.940 7.595 113.200 38.240 ;
      RECT 113.450 7.595 113.710 35.240 ;
      RECT 113.960 7.595 114.220 38.240 ;
      RECT 114.470 7.595 114.730 35.240 ;
      RECT 114.980 7.595 115.240 38.240 ;
      RECT 115.490 7.595 115.750 35.240 ;
      RECT 116.000 7.595 116.260 38.240 ;
      RECT 116.510 7.595 116.770 35.240 ;
      RECT 117.020 7.595 117.280 38.240 ;
      RECT 117.530 7.595 117.790 35.240 ;
      RECT 118.040 7.595 118.300 38.240 ;
      RECT 118.550 7.595 118.810 35.240 ;
      RECT 119.060 7.595 119.320 38.240 ;
      RECT 119.570 7.595 119.830 35.240 ;
      RECT 120.080 7.595 120.340 38.240 ;
      RECT 120.590 7.595 120.850 35.240 ;
      RECT 121.100 7.595 121.360 38.240 ;
      RECT 121.610 7.595 121.870 35.240 ;
      RECT 122.120 7.595 122.380 38.240 ;
      RECT 99.715 6.830 99.975 35.240 ;
      RECT 132.945 7.625 133.205 35.240 ;
      RECT 137.565 7.625 137.825 39.240 ;
      RECT 135.720 6.830 135.980 39.240 ;
      RECT 164.585 7.635 164.845 42.240 ;
      RECT 163.600 6.830 163.860 39.240 ;
      RECT 169.205 7.635 169.465 42.240 ;
      RECT 167.360 6.830 167.620 35.240 ;
      RECT 192.465 7.605 192.725 40.240 ;
      RECT 233.185 7.605 233.445 40.240 ;
      RECT 171.120 6.830 171.380 42.240 ;
      RECT 276.805 7.605 277.065 42.240 ;
      RECT 317.525 7.605 317.785 42.240 ;
      RECT 255.460 6.830 255.720 42.240 ;
      RECT 340.785 7.495 341.045 42.240 ;
      RECT 345.145 7.495 345.405 43.240 ;
      RECT 349.505 7.495 349.765 42.240 ;
      RECT 339.800 6.830 340.060 38.240 ;
      RECT 352.405 7.495 352.665 42.240 ;
      RECT 356.765 7.495 357.025 44.240 ;
      RECT 361.125 7.495 361.385 42.240 ;
      RECT 351.420 6.830 351.680 36.240 ;
      RECT 379.385 7.565 379.645 42.240 ;
      RECT 410.105 7.565 410.365 42.240 ;
      RECT 363.040 6.830 363.300 42.240 ;
      RECT 428.365 7.565 428.625 45.240 ;
      RECT 459.085 7.565 459.345 45.240 ;
      RECT 412.020 6.830 412.280 42.240 ;
      RECT 464.345 7.615 464.605 38.240 ;
      RECT 469.065 7.615 469.325 38.240 ;
      RECT 461.000 6.830 461.260 45.240 ;
      RECT 474.325 7.605 474.585 46.240 ;
      RECT 476.685 7.605 476.945 45.240 ;
      RECT 479.045 7.605 479.305 46.240 ;
      RECT 482.805 7.625 483.065 34.240 ;
      RECT 480.960 6.830 481.220 35.240 ;
      RECT 486.565 7.635 486.825 45.240 ;
      RECT 484.720 6.830 484.980 35.240 ;
      RECT 490.325 7.635 490.585 38.240 ;
      RECT 488.480 6.830 488.740 35.240 ;
      RECT 494.085 7.635 494.345 41.240 ;
      RECT 492.240 6.830 492.500 35.240 ;
      RECT 501.680 7.635 501.940 35.240 ;
      RECT 499.335 6.830 499.595 39.240 ;
      RECT 505.940 7.635 506.200 39.240 ;
      RECT 503.595 6.830 503.855 35.240 ;
      RECT 521.200 7.575 521.460 40.240 ;
      RECT 545.920 7.575 546.180 40.240 ;
      RECT 570.640 7.575 570.900 40.240 ;
      RECT 595.360 7.575 595.620 40.240 ;
      RECT 507.855 6.830 508.115 40.240 ;
      RECT 610.620 7.635 610.880 40.240 ;
      RECT 611.480 7.635 611.740 37.240 ;
      RECT 609.635 6.830 609.895 35.240 ;
      RECT 615.240 7.635 615.500 37.240 ;
      RECT 613.395 6.830 613.655 39.240 ;
      RECT 622.500 7.485 622.760 39.240 ;
      RECT 631.220 7.485 631.480 39.240 ;
      RECT 617.155 6.830 617.415 37.240 ;
      RECT 647.840 7.585 648.100 43.240 ;
      RECT 637.495 6.830 637.755 43.240 ;
      RECT 660.100 7.585 660.360 44.240 ;
      RECT 649.755 6.830 650.015 44.240 ;
      RECT 672.360 7.585 672.620 45.240 ;
      RECT 662.015 6.830 662.275 43.240 ;
      RECT 684.620 7.585 684.880 42.240 ;
      RECT 674.275 6.830 674.535 44.240 ;
      RECT 691.880 7.575 692.140 38.240 ;
      RECT 700.600 7.575 700.860 38.240 ;
      RECT 709.320 7.575 709.580 38.240 ;
      RECT 718.040 7.575 718.300 38.240 ;
      RECT 686.535 6.830 686.795 37.240 ;
      RECT 737.660 7.575 737.920 41.240 ;
      RECT 762.380 7.575 762.640 41.240 ;
      RECT 787.100 7.575 787.360 41.240 ;
      RECT 811.820 7.575 812.080 41.240 ;
      RECT 836.540 7.575 836.800 41.240 ;
      RECT 861.260 7.575 861.520 41.240 ;
      RECT 885.980 7.575 886.240 41.240 ;
      RECT 910.700 7.575 910.960 41.240 ;
      RECT 935.420 7.575 935.680 41.240 ;
      RECT 960.140 7.575 960.400 41.240 ;
      RECT 984.860 7.575 985.120 41.240 ;
      RECT 1009.580 7.575 1009.840 41.240 ;
      RECT 724.315 6.830 724.575 37.240 ;
      RECT 1028.380 7.615 1028.640 39.240 ;
      RECT 1032.740 7.615 1033.000 42.240 ;
      RECT 1037.100 7.615 1037.360 39.240 ;
      RECT 1041.460 7.615 1041.720 42.240 ;
      RECT 1045.820 7.615 1046.080 39.240 ;
      RECT 1050.180 7.615 1050.440 42.240 ;
      RECT 1054.540 7.615 1054.800 39.240 ;
      RECT 1027.395 6.830 1027.655 38.240 ;
      RECT 1057.440 7.615 1057.700 39.240 ;
      RECT 1061.800 7.615 1062.060 45.240 ;
      RECT 1066.160 7.615 1066.420 39.240 ;
      RECT 1070.520 7.615 1070.780 45.240 ;
      RECT 1074.880 7.615 1075.140 39.240 ;
      RECT 1079.240 7.615 1079.500 45.240 ;
      RECT 1083.600 7.615 1083.860 39.240 ;
      RECT 1056.455 6.830 1056.715 36.240 ;
      RECT 1090.040 7.575 1090.300 38.240 ;
      RECT 1100.400 7.575 1100.660 38.240 ;
      RECT 1110.760 7.575 1111.020 38.240 ;
      RECT 1121.120 7.575 1121.380 38.240 ;
      RECT 1131.480 7.575 1131.740 38.240 ;
      RECT 1141.840 7.575 1142.100 38.240 ;
      RECT 1152.200 7.575 1152.460 38.240 ;
      RECT 1162.560 7.575 1162.820 38.240 ;
      RECT 1172.920 7.575 1173.180 38.240 ;
      RECT 1183.280 7.575 1183.540 38.240 ;
      RECT 1193.640 7.575 1193.900 38.240 ;
      RECT 1089.055 6.830 1089.315 46.240 ;
      RECT 1200.080 7.575 1200.340 46.240 ;
      RECT 1210.440 7.575 1210.700 46.240 ;
      RECT 1220.800 7.575 1221.060 46.240 ;
      RECT 1231.160 7.575 1231.420 46.240 ;
      RECT 1241.520 7.575 1241.780 46.240 ;
      RECT 1251.880 7.575 1252.140 46.240 ;
      RECT 1262.240 7.575 1262.500 46.240 ;
      RECT 1272.600 7.575 1272.860 46.240 ;
      RECT 1282.960 7.575 1283.220 46.240 ;
      RECT 1293.320 7.575 1293.580 46.240 ;
      RECT 1303.680 7.575 1303.940 46.240 ;
      RECT 1199.095 6.830 1199.355 38.240 ;
      RECT 1310.120 7.605 1310.380 41.240 ;
      RECT 1310.980 7.605 1311.240 34.240 ;
      RECT 1309.135 6.830 1309.395 35.240 ;
      RECT 1026.390 27.830 1026.650 39.240 ;
      RECT 1088.050 31.830 1088.310 38.240 ;
      RECT 1198.090 31.830 1198.350 46.240 ;
      RECT 1308.130 11.830 1308.390 41.240 ;
    LAYER met2 ;
      RECT 8.015 15.465 40.465 17.465 ;
      RECT 6.810 33.740 1311.510 34.240 ;
      RECT 40.870 34.740 62.080 35.240 ;
      RECT 39.375 35.740 1056.985 36.240 ;
      RECT 47.865 38.740 136.250 39.240 ;
      RECT 71.810 34.740 122.140 35.240 ;
      RECT 70.825 40.740 1310.650 41.240 ;
      RECT 100.430 37.740 1199.625 38.240 ;
      RECT 132.675 34.740 1309.665 35.240 ;
      RECT 137.295 38.740 613.925 39.240 ;
      RECT 164.315 41.740 255.990 42.240 ;
      RECT 192.195 39.740 611.150 40.240 ;
      RECT 276.535 41.740 361.655 42.240 ;
      RECT 344.875 42.740 662.545 43.240 ;
      RECT 356.495 43.740 674.805 44.240 ;
      RECT 362.770 41.740 1050.710 42.240 ;
      RECT 428.095 44.740 1079.770 45.240 ;
      RECT 474.055 45.740 1304.210 46.240 ;
      RECT 611.210 36.740 724.845 37.240 ;
      RECT 622.230 38.740 1084.130 39.240 ;
  END
END switch_cell

END LIBRARY
