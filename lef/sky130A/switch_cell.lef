VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO switch_cell
  CLASS BLOCK ;
  FOREIGN switch_cell ;
  ORIGIN 0 0 ;
  SIZE 1311.685 BY 50.205 ;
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
        RECT 439.955 6.950 445.715 7.120 ;
        RECT 467.085 7.635 467.255 8.305 ;
        RECT 471.345 7.635 471.515 8.305 ;
        RECT 475.605 7.575 475.775 31.365 ;
        RECT 500.325 7.575 500.495 31.365 ;
        RECT 525.045 7.575 525.215 31.365 ;
        RECT 549.765 7.575 549.935 31.365 ;
        RECT 574.485 7.575 574.655 31.365 ;
        RECT 581.145 7.635 581.315 8.305 ;
        RECT 584.905 7.485 585.075 23.455 ;
        RECT 593.625 7.485 593.795 23.455 ;
        RECT 602.345 7.485 602.515 23.455 ;
        RECT 605.245 7.565 605.415 15.375 ;
        RECT 620.505 7.565 620.675 15.375 ;
        RECT 635.765 7.565 635.935 15.375 ;
        RECT 651.025 7.565 651.195 15.375 ;
        RECT 666.285 7.575 666.455 31.365 ;
        RECT 675.005 7.575 675.175 31.365 ;
        RECT 683.725 7.575 683.895 31.365 ;
        RECT 692.445 7.575 692.615 31.365 ;
        RECT 701.165 7.575 701.335 31.365 ;
        RECT 704.065 7.575 704.235 31.365 ;
        RECT 728.785 7.575 728.955 31.365 ;
        RECT 753.505 7.575 753.675 31.365 ;
        RECT 778.225 7.575 778.395 31.365 ;
        RECT 802.945 7.575 803.115 31.365 ;
        RECT 827.665 7.575 827.835 31.365 ;
        RECT 852.385 7.575 852.555 31.365 ;
        RECT 877.105 7.575 877.275 31.365 ;
        RECT 901.825 7.575 901.995 31.365 ;
        RECT 926.545 7.575 926.715 31.365 ;
        RECT 951.265 7.575 951.435 31.365 ;
        RECT 975.985 7.575 976.155 31.365 ;
        RECT 1000.705 7.575 1000.875 31.365 ;
        RECT 465.015 6.015 1001.905 6.185 ;
        RECT 465.015 32.155 1001.905 32.325 ;
        RECT 465.095 6.015 465.265 32.325 ;
        RECT 1001.655 6.015 1001.825 32.325 ;
      LAYER met1 ;
        RECT 69.060 5.195 69.350 14.745 ;
        RECT 439.975 6.830 440.405 7.240 ;
        RECT 465.035 6.210 465.325 32.130 ;
        RECT 440.060 6.830 440.320 47.240 ;
        RECT 467.040 7.635 467.300 47.240 ;
        RECT 471.300 7.635 471.560 47.240 ;
        RECT 475.560 7.575 475.820 47.240 ;
        RECT 500.280 7.575 500.540 47.240 ;
        RECT 525.000 7.575 525.260 47.240 ;
        RECT 549.720 7.575 549.980 47.240 ;
        RECT 574.440 7.575 574.700 47.240 ;
        RECT 581.100 7.635 581.360 47.240 ;
        RECT 584.860 7.485 585.120 47.240 ;
        RECT 593.580 7.485 593.840 47.240 ;
        RECT 602.300 7.485 602.560 47.240 ;
        RECT 605.200 7.565 605.460 47.240 ;
        RECT 620.460 7.565 620.720 47.240 ;
        RECT 635.720 7.565 635.980 47.240 ;
        RECT 650.980 7.565 651.240 47.240 ;
        RECT 666.240 7.575 666.500 47.240 ;
        RECT 674.960 7.575 675.220 47.240 ;
        RECT 683.680 7.575 683.940 47.240 ;
        RECT 692.400 7.575 692.660 47.240 ;
        RECT 701.120 7.575 701.380 47.240 ;
        RECT 704.020 7.575 704.280 47.240 ;
        RECT 728.740 7.575 729.000 47.240 ;
        RECT 753.460 7.575 753.720 47.240 ;
        RECT 778.180 7.575 778.440 47.240 ;
        RECT 802.900 7.575 803.160 47.240 ;
        RECT 827.620 7.575 827.880 47.240 ;
        RECT 852.340 7.575 852.600 47.240 ;
        RECT 877.060 7.575 877.320 47.240 ;
        RECT 901.780 7.575 902.040 47.240 ;
        RECT 926.500 7.575 926.760 47.240 ;
        RECT 951.220 7.575 951.480 47.240 ;
        RECT 975.940 7.575 976.200 47.240 ;
        RECT 1000.660 7.575 1000.920 47.240 ;
        RECT 69.075 14.445 69.335 47.240 ;
        RECT 465.050 31.830 465.310 47.240 ;
      LAYER met2 ;
        RECT 68.805 46.740 1001.190 47.240 ;
    END
  END vhv
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 38.160 7.590 38.330 11.660 ;
        RECT 39.180 7.590 39.350 11.660 ;
        RECT 40.200 7.590 40.370 11.660 ;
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
        RECT 381.510 7.565 381.680 15.375 ;
        RECT 402.230 7.565 402.400 15.375 ;
        RECT 405.130 7.565 405.300 15.375 ;
        RECT 425.850 7.565 426.020 15.375 ;
        RECT 428.750 7.615 428.920 27.325 ;
        RECT 433.470 7.615 433.640 27.325 ;
        RECT 438.190 7.615 438.360 27.325 ;
        RECT 448.710 7.625 448.880 9.315 ;
        RECT 452.470 7.635 452.640 8.305 ;
        RECT 456.230 7.635 456.400 8.305 ;
        RECT 459.990 7.635 460.160 8.305 ;
        RECT 130.060 6.015 462.050 6.185 ;
        RECT 130.060 28.155 462.050 28.325 ;
        RECT 130.140 6.015 130.310 28.325 ;
        RECT 461.800 6.015 461.970 28.325 ;
        RECT 0.235 0.210 1311.555 0.380 ;
        RECT 0.235 49.825 1311.555 49.995 ;
        RECT 0.315 0.210 0.485 49.995 ;
        RECT 1311.305 0.210 1311.475 49.995 ;
      LAYER met1 ;
        RECT 3.475 3.115 42.565 3.405 ;
        RECT 38.115 3.115 38.375 11.660 ;
        RECT 39.135 3.115 39.395 11.660 ;
        RECT 40.155 3.115 40.415 11.660 ;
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
        RECT 381.465 7.565 381.725 37.240 ;
        RECT 402.185 7.565 402.445 37.240 ;
        RECT 405.085 7.565 405.345 37.240 ;
        RECT 425.805 7.565 426.065 37.240 ;
        RECT 428.705 7.615 428.965 37.240 ;
        RECT 433.425 7.615 433.685 37.240 ;
        RECT 438.145 7.615 438.405 37.240 ;
        RECT 448.665 7.625 448.925 37.240 ;
        RECT 452.425 7.635 452.685 37.240 ;
        RECT 456.185 7.635 456.445 37.240 ;
        RECT 459.945 7.635 460.205 37.240 ;
        RECT 45.635 9.830 45.895 37.240 ;
        RECT 130.095 27.830 130.355 37.240 ;
        RECT 0.270 32.740 0.530 37.240 ;
        RECT 0.255 0.405 0.545 49.800 ;
      LAYER met2 ;
        RECT 0.000 36.740 460.475 37.240 ;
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
      RECT 38.670 7.590 38.840 11.660 ;
      RECT 39.690 7.590 39.860 11.660 ;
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
      RECT 353.910 7.495 354.080 22.445 ;
      RECT 358.270 7.495 358.440 22.445 ;
      RECT 339.695 6.950 358.175 7.120 ;
      RECT 361.170 7.495 361.340 22.445 ;
      RECT 365.530 7.495 365.700 22.445 ;
      RECT 369.890 7.495 370.060 22.445 ;
      RECT 374.250 7.495 374.420 22.445 ;
      RECT 378.610 7.495 378.780 22.445 ;
      RECT 360.035 6.950 378.515 7.120 ;
      RECT 391.870 7.565 392.040 15.375 ;
      RECT 380.375 6.950 402.135 7.120 ;
      RECT 415.490 7.565 415.660 15.375 ;
      RECT 403.995 6.950 425.755 7.120 ;
      RECT 431.110 7.615 431.280 27.325 ;
      RECT 435.830 7.615 436.000 27.325 ;
      RECT 427.615 6.950 438.095 7.120 ;
      RECT 441.090 7.605 441.260 11.335 ;
      RECT 443.450 7.605 443.620 11.335 ;
      RECT 445.810 7.605 445.980 11.335 ;
      RECT 449.570 7.625 449.740 9.315 ;
      RECT 447.575 6.950 449.475 7.120 ;
      RECT 453.330 7.635 453.500 8.305 ;
      RECT 451.335 6.950 453.235 7.120 ;
      RECT 457.090 7.635 457.260 8.305 ;
      RECT 455.095 6.950 456.995 7.120 ;
      RECT 460.850 7.635 461.020 8.305 ;
      RECT 458.855 6.950 460.755 7.120 ;
      RECT 468.445 7.635 468.615 8.305 ;
      RECT 465.950 6.950 468.350 7.120 ;
      RECT 472.705 7.635 472.875 8.305 ;
      RECT 470.210 6.950 472.610 7.120 ;
      RECT 487.965 7.575 488.135 31.365 ;
      RECT 512.685 7.575 512.855 31.365 ;
      RECT 537.405 7.575 537.575 31.365 ;
      RECT 562.125 7.575 562.295 31.365 ;
      RECT 474.470 6.950 574.390 7.120 ;
      RECT 577.385 7.635 577.555 8.305 ;
      RECT 578.245 7.635 578.415 8.305 ;
      RECT 576.250 6.950 578.150 7.120 ;
      RECT 582.005 7.635 582.175 8.305 ;
      RECT 580.010 6.950 581.910 7.120 ;
      RECT 589.265 7.485 589.435 23.455 ;
      RECT 597.985 7.485 598.155 23.455 ;
      RECT 583.770 6.950 602.250 7.120 ;
      RECT 617.605 7.565 617.775 15.375 ;
      RECT 604.110 6.950 617.510 7.120 ;
      RECT 632.865 7.565 633.035 15.375 ;
      RECT 619.370 6.950 632.770 7.120 ;
      RECT 648.125 7.565 648.295 15.375 ;
      RECT 634.630 6.950 648.030 7.120 ;
      RECT 663.385 7.565 663.555 15.375 ;
      RECT 649.890 6.950 663.290 7.120 ;
      RECT 670.645 7.575 670.815 31.365 ;
      RECT 679.365 7.575 679.535 31.365 ;
      RECT 688.085 7.575 688.255 31.365 ;
      RECT 696.805 7.575 696.975 31.365 ;
      RECT 665.150 6.950 701.070 7.120 ;
      RECT 716.425 7.575 716.595 31.365 ;
      RECT 741.145 7.575 741.315 31.365 ;
      RECT 765.865 7.575 766.035 31.365 ;
      RECT 790.585 7.575 790.755 31.365 ;
      RECT 815.305 7.575 815.475 31.365 ;
      RECT 840.025 7.575 840.195 31.365 ;
      RECT 864.745 7.575 864.915 31.365 ;
      RECT 889.465 7.575 889.635 31.365 ;
      RECT 914.185 7.575 914.355 31.365 ;
      RECT 938.905 7.575 939.075 31.365 ;
      RECT 963.625 7.575 963.795 31.365 ;
      RECT 988.345 7.575 988.515 31.365 ;
      RECT 702.930 6.950 1000.610 7.120 ;
      RECT 1007.145 7.615 1007.315 27.325 ;
      RECT 1011.505 7.615 1011.675 27.325 ;
      RECT 1015.865 7.615 1016.035 27.325 ;
      RECT 1020.225 7.615 1020.395 27.325 ;
      RECT 1024.585 7.615 1024.755 27.325 ;
      RECT 1028.945 7.615 1029.115 27.325 ;
      RECT 1033.305 7.615 1033.475 27.325 ;
      RECT 1037.665 7.615 1037.835 27.325 ;
      RECT 1042.025 7.615 1042.195 27.325 ;
      RECT 1006.010 6.950 1041.930 7.120 ;
      RECT 1044.925 7.615 1045.095 27.325 ;
      RECT 1049.285 7.615 1049.455 27.325 ;
      RECT 1053.645 7.615 1053.815 27.325 ;
      RECT 1058.005 7.615 1058.175 27.325 ;
      RECT 1062.365 7.615 1062.535 27.325 ;
      RECT 1066.725 7.615 1066.895 27.325 ;
      RECT 1071.085 7.615 1071.255 27.325 ;
      RECT 1075.445 7.615 1075.615 27.325 ;
      RECT 1079.805 7.615 1079.975 27.325 ;
      RECT 1043.790 6.950 1079.710 7.120 ;
      RECT 1005.075 6.015 1081.005 6.185 ;
      RECT 1005.075 28.155 1081.005 28.325 ;
      RECT 1005.155 6.015 1005.325 28.325 ;
      RECT 1080.755 6.015 1080.925 28.325 ;
      RECT 1086.245 7.575 1086.415 31.365 ;
      RECT 1096.605 7.575 1096.775 31.365 ;
      RECT 1106.965 7.575 1107.135 31.365 ;
      RECT 1117.325 7.575 1117.495 31.365 ;
      RECT 1127.685 7.575 1127.855 31.365 ;
      RECT 1138.045 7.575 1138.215 31.365 ;
      RECT 1148.405 7.575 1148.575 31.365 ;
      RECT 1158.765 7.575 1158.935 31.365 ;
      RECT 1169.125 7.575 1169.295 31.365 ;
      RECT 1179.485 7.575 1179.655 31.365 ;
      RECT 1189.845 7.575 1190.015 31.365 ;
      RECT 1085.110 6.950 1189.750 7.120 ;
      RECT 1084.175 6.015 1191.045 6.185 ;
      RECT 1084.175 32.155 1191.045 32.325 ;
      RECT 1084.255 6.015 1084.425 32.325 ;
      RECT 1190.795 6.015 1190.965 32.325 ;
      RECT 1196.285 7.575 1196.455 31.365 ;
      RECT 1206.645 7.575 1206.815 31.365 ;
      RECT 1217.005 7.575 1217.175 31.365 ;
      RECT 1227.365 7.575 1227.535 31.365 ;
      RECT 1237.725 7.575 1237.895 31.365 ;
      RECT 1248.085 7.575 1248.255 31.365 ;
      RECT 1258.445 7.575 1258.615 31.365 ;
      RECT 1268.805 7.575 1268.975 31.365 ;
      RECT 1279.165 7.575 1279.335 31.365 ;
      RECT 1289.525 7.575 1289.695 31.365 ;
      RECT 1299.885 7.575 1300.055 31.365 ;
      RECT 1195.150 6.950 1299.790 7.120 ;
      RECT 1194.215 6.015 1301.085 6.185 ;
      RECT 1194.215 32.155 1301.085 32.325 ;
      RECT 1194.295 6.015 1194.465 32.325 ;
      RECT 1300.835 6.015 1301.005 32.325 ;
      RECT 1306.325 7.605 1306.495 11.335 ;
      RECT 1307.185 7.605 1307.355 11.335 ;
      RECT 1305.190 6.950 1307.090 7.120 ;
      RECT 1304.255 6.015 1308.385 6.185 ;
      RECT 1304.255 12.155 1308.385 12.325 ;
      RECT 1304.335 6.015 1304.505 12.325 ;
      RECT 1308.135 6.015 1308.305 12.325 ;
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
      RECT 38.625 7.590 38.885 17.465 ;
      RECT 39.645 7.590 39.905 17.465 ;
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
      RECT 360.055 6.830 360.485 7.240 ;
      RECT 380.395 6.830 380.825 7.240 ;
      RECT 404.015 6.830 404.445 7.240 ;
      RECT 427.635 6.830 428.065 7.240 ;
      RECT 447.595 6.830 448.025 7.240 ;
      RECT 451.355 6.830 451.785 7.240 ;
      RECT 455.115 6.830 455.545 7.240 ;
      RECT 458.875 6.830 459.305 7.240 ;
      RECT 465.970 6.830 466.400 7.240 ;
      RECT 470.230 6.830 470.660 7.240 ;
      RECT 474.490 6.830 474.920 7.240 ;
      RECT 576.270 6.830 576.700 7.240 ;
      RECT 580.030 6.830 580.460 7.240 ;
      RECT 583.790 6.830 584.220 7.240 ;
      RECT 604.130 6.830 604.560 7.240 ;
      RECT 619.390 6.830 619.820 7.240 ;
      RECT 634.650 6.830 635.080 7.240 ;
      RECT 649.910 6.830 650.340 7.240 ;
      RECT 665.170 6.830 665.600 7.240 ;
      RECT 702.950 6.830 703.380 7.240 ;
      RECT 1006.030 6.830 1006.460 7.240 ;
      RECT 1043.810 6.830 1044.240 7.240 ;
      RECT 1005.095 6.210 1005.385 28.130 ;
      RECT 1085.130 6.830 1085.560 7.240 ;
      RECT 1084.195 6.210 1084.485 32.130 ;
      RECT 1195.170 6.830 1195.600 7.240 ;
      RECT 1194.235 6.210 1194.525 32.130 ;
      RECT 1305.210 6.830 1305.640 7.240 ;
      RECT 1304.275 6.210 1304.565 12.130 ;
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
      RECT 353.865 7.495 354.125 43.240 ;
      RECT 358.225 7.495 358.485 42.240 ;
      RECT 339.800 6.830 340.060 38.240 ;
      RECT 361.125 7.495 361.385 42.240 ;
      RECT 365.485 7.495 365.745 44.240 ;
      RECT 369.845 7.495 370.105 42.240 ;
      RECT 374.205 7.495 374.465 44.240 ;
      RECT 378.565 7.495 378.825 42.240 ;
      RECT 360.140 6.830 360.400 36.240 ;
      RECT 391.825 7.565 392.085 42.240 ;
      RECT 380.480 6.830 380.740 42.240 ;
      RECT 415.445 7.565 415.705 45.240 ;
      RECT 404.100 6.830 404.360 42.240 ;
      RECT 431.065 7.615 431.325 38.240 ;
      RECT 435.785 7.615 436.045 38.240 ;
      RECT 427.720 6.830 427.980 45.240 ;
      RECT 441.045 7.605 441.305 46.240 ;
      RECT 443.405 7.605 443.665 45.240 ;
      RECT 445.765 7.605 446.025 46.240 ;
      RECT 449.525 7.625 449.785 34.240 ;
      RECT 447.680 6.830 447.940 35.240 ;
      RECT 453.285 7.635 453.545 45.240 ;
      RECT 451.440 6.830 451.700 35.240 ;
      RECT 457.045 7.635 457.305 38.240 ;
      RECT 455.200 6.830 455.460 35.240 ;
      RECT 460.805 7.635 461.065 41.240 ;
      RECT 458.960 6.830 459.220 35.240 ;
      RECT 468.400 7.635 468.660 35.240 ;
      RECT 466.055 6.830 466.315 39.240 ;
      RECT 472.660 7.635 472.920 39.240 ;
      RECT 470.315 6.830 470.575 35.240 ;
      RECT 487.920 7.575 488.180 40.240 ;
      RECT 512.640 7.575 512.900 40.240 ;
      RECT 537.360 7.575 537.620 40.240 ;
      RECT 562.080 7.575 562.340 40.240 ;
      RECT 474.575 6.830 474.835 40.240 ;
      RECT 577.340 7.635 577.600 40.240 ;
      RECT 578.200 7.635 578.460 37.240 ;
      RECT 576.355 6.830 576.615 35.240 ;
      RECT 581.960 7.635 582.220 37.240 ;
      RECT 580.115 6.830 580.375 39.240 ;
      RECT 589.220 7.485 589.480 39.240 ;
      RECT 597.940 7.485 598.200 39.240 ;
      RECT 583.875 6.830 584.135 37.240 ;
      RECT 617.560 7.565 617.820 43.240 ;
      RECT 604.215 6.830 604.475 43.240 ;
      RECT 632.820 7.565 633.080 44.240 ;
      RECT 619.475 6.830 619.735 44.240 ;
      RECT 648.080 7.565 648.340 45.240 ;
      RECT 634.735 6.830 634.995 43.240 ;
      RECT 663.340 7.565 663.600 42.240 ;
      RECT 649.995 6.830 650.255 44.240 ;
      RECT 670.600 7.575 670.860 38.240 ;
      RECT 679.320 7.575 679.580 38.240 ;
      RECT 688.040 7.575 688.300 38.240 ;
      RECT 696.760 7.575 697.020 38.240 ;
      RECT 665.255 6.830 665.515 37.240 ;
      RECT 716.380 7.575 716.640 41.240 ;
      RECT 741.100 7.575 741.360 41.240 ;
      RECT 765.820 7.575 766.080 41.240 ;
      RECT 790.540 7.575 790.800 41.240 ;
      RECT 815.260 7.575 815.520 41.240 ;
      RECT 839.980 7.575 840.240 41.240 ;
      RECT 864.700 7.575 864.960 41.240 ;
      RECT 889.420 7.575 889.680 41.240 ;
      RECT 914.140 7.575 914.400 41.240 ;
      RECT 938.860 7.575 939.120 41.240 ;
      RECT 963.580 7.575 963.840 41.240 ;
      RECT 988.300 7.575 988.560 41.240 ;
      RECT 703.035 6.830 703.295 37.240 ;
      RECT 1007.100 7.615 1007.360 39.240 ;
      RECT 1011.460 7.615 1011.720 42.240 ;
      RECT 1015.820 7.615 1016.080 39.240 ;
      RECT 1020.180 7.615 1020.440 42.240 ;
      RECT 1024.540 7.615 1024.800 39.240 ;
      RECT 1028.900 7.615 1029.160 42.240 ;
      RECT 1033.260 7.615 1033.520 39.240 ;
      RECT 1037.620 7.615 1037.880 42.240 ;
      RECT 1041.980 7.615 1042.240 39.240 ;
      RECT 1006.115 6.830 1006.375 38.240 ;
      RECT 1044.880 7.615 1045.140 39.240 ;
      RECT 1049.240 7.615 1049.500 45.240 ;
      RECT 1053.600 7.615 1053.860 39.240 ;
      RECT 1057.960 7.615 1058.220 45.240 ;
      RECT 1062.320 7.615 1062.580 39.240 ;
      RECT 1066.680 7.615 1066.940 45.240 ;
      RECT 1071.040 7.615 1071.300 39.240 ;
      RECT 1075.400 7.615 1075.660 45.240 ;
      RECT 1079.760 7.615 1080.020 39.240 ;
      RECT 1043.895 6.830 1044.155 36.240 ;
      RECT 1086.200 7.575 1086.460 38.240 ;
      RECT 1096.560 7.575 1096.820 38.240 ;
      RECT 1106.920 7.575 1107.180 38.240 ;
      RECT 1117.280 7.575 1117.540 38.240 ;
      RECT 1127.640 7.575 1127.900 38.240 ;
      RECT 1138.000 7.575 1138.260 38.240 ;
      RECT 1148.360 7.575 1148.620 38.240 ;
      RECT 1158.720 7.575 1158.980 38.240 ;
      RECT 1169.080 7.575 1169.340 38.240 ;
      RECT 1179.440 7.575 1179.700 38.240 ;
      RECT 1189.800 7.575 1190.060 38.240 ;
      RECT 1085.215 6.830 1085.475 46.240 ;
      RECT 1196.240 7.575 1196.500 46.240 ;
      RECT 1206.600 7.575 1206.860 46.240 ;
      RECT 1216.960 7.575 1217.220 46.240 ;
      RECT 1227.320 7.575 1227.580 46.240 ;
      RECT 1237.680 7.575 1237.940 46.240 ;
      RECT 1248.040 7.575 1248.300 46.240 ;
      RECT 1258.400 7.575 1258.660 46.240 ;
      RECT 1268.760 7.575 1269.020 46.240 ;
      RECT 1279.120 7.575 1279.380 46.240 ;
      RECT 1289.480 7.575 1289.740 46.240 ;
      RECT 1299.840 7.575 1300.100 46.240 ;
      RECT 1195.255 6.830 1195.515 38.240 ;
      RECT 1306.280 7.605 1306.540 41.240 ;
      RECT 1307.140 7.605 1307.400 34.240 ;
      RECT 1305.295 6.830 1305.555 35.240 ;
      RECT 1005.110 27.830 1005.370 39.240 ;
      RECT 1084.210 31.830 1084.470 38.240 ;
      RECT 1194.250 31.830 1194.510 46.240 ;
      RECT 1304.290 11.830 1304.550 41.240 ;
    LAYER met2 ;
      RECT 8.015 15.465 40.465 17.465 ;
      RECT 6.810 33.740 1307.670 34.240 ;
      RECT 40.870 34.740 62.080 35.240 ;
      RECT 39.375 35.740 1044.425 36.240 ;
      RECT 47.865 38.740 136.250 39.240 ;
      RECT 71.810 34.740 122.140 35.240 ;
      RECT 70.825 40.740 1306.810 41.240 ;
      RECT 100.430 37.740 1195.785 38.240 ;
      RECT 132.675 34.740 1305.825 35.240 ;
      RECT 137.295 38.740 580.645 39.240 ;
      RECT 164.315 41.740 255.990 42.240 ;
      RECT 192.195 39.740 577.870 40.240 ;
      RECT 276.535 41.740 379.095 42.240 ;
      RECT 344.875 42.740 635.265 43.240 ;
      RECT 365.215 43.740 650.525 44.240 ;
      RECT 380.210 41.740 1038.150 42.240 ;
      RECT 415.175 44.740 1075.930 45.240 ;
      RECT 440.775 45.740 1300.370 46.240 ;
      RECT 577.930 36.740 703.565 37.240 ;
      RECT 588.950 38.740 1080.290 39.240 ;
  END
END switch_cell

END LIBRARY
