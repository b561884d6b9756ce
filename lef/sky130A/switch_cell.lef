VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO switch_cell
  CLASS BLOCK ;
  FOREIGN switch_cell ;
  ORIGIN 0 0 ;
  SIZE 439.845 BY 42.205 ;
  PIN row
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.110 7.625 8.280 12.375 ;
        RECT 10.150 7.625 10.320 12.375 ;
        RECT 12.190 7.625 12.360 12.375 ;
        RECT 14.230 7.625 14.400 12.375 ;
        RECT 16.270 7.625 16.440 12.375 ;
        RECT 18.310 7.625 18.480 12.375 ;
        RECT 20.350 7.625 20.520 12.375 ;
        RECT 22.390 7.625 22.560 12.375 ;
        RECT 24.430 7.625 24.600 12.375 ;
        RECT 26.470 7.625 26.640 12.375 ;
        RECT 28.510 7.625 28.680 12.375 ;
        RECT 30.550 7.625 30.720 12.375 ;
        RECT 32.590 7.625 32.760 12.375 ;
        RECT 34.630 7.625 34.800 12.375 ;
        RECT 36.670 7.625 36.840 12.375 ;
        RECT 38.710 7.625 38.880 12.375 ;
        RECT 40.750 7.625 40.920 12.375 ;
        RECT 42.790 7.625 42.960 12.375 ;
        RECT 44.830 7.625 45.000 12.375 ;
        RECT 46.870 7.625 47.040 12.375 ;
        RECT 48.910 7.625 49.080 12.375 ;
      LAYER met1 ;
        RECT 8.065 7.625 8.325 14.930 ;
        RECT 10.105 7.625 10.365 14.930 ;
        RECT 12.145 7.625 12.405 14.930 ;
        RECT 14.185 7.625 14.445 14.930 ;
        RECT 16.225 7.625 16.485 14.930 ;
        RECT 18.265 7.625 18.525 14.930 ;
        RECT 20.305 7.625 20.565 14.930 ;
        RECT 22.345 7.625 22.605 14.930 ;
        RECT 24.385 7.625 24.645 14.930 ;
        RECT 26.425 7.625 26.685 14.930 ;
        RECT 28.465 7.625 28.725 14.930 ;
        RECT 30.505 7.625 30.765 14.930 ;
        RECT 32.545 7.625 32.805 14.930 ;
        RECT 34.585 7.625 34.845 14.930 ;
        RECT 36.625 7.625 36.885 14.930 ;
        RECT 38.665 7.625 38.925 14.930 ;
        RECT 40.705 7.625 40.965 14.930 ;
        RECT 42.745 7.625 43.005 14.930 ;
        RECT 44.785 7.625 45.045 14.930 ;
        RECT 46.825 7.625 47.085 14.930 ;
        RECT 48.865 7.625 49.125 14.930 ;
      LAYER met2 ;
        RECT 8.015 12.930 49.175 14.930 ;
    END
  END row
  PIN col
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.130 7.625 9.300 12.375 ;
        RECT 11.170 7.625 11.340 12.375 ;
        RECT 13.210 7.625 13.380 12.375 ;
        RECT 15.250 7.625 15.420 12.375 ;
        RECT 17.290 7.625 17.460 12.375 ;
        RECT 19.330 7.625 19.500 12.375 ;
        RECT 21.370 7.625 21.540 12.375 ;
        RECT 23.410 7.625 23.580 12.375 ;
        RECT 25.450 7.625 25.620 12.375 ;
        RECT 27.490 7.625 27.660 12.375 ;
        RECT 29.530 7.625 29.700 12.375 ;
        RECT 31.570 7.625 31.740 12.375 ;
        RECT 33.610 7.625 33.780 12.375 ;
        RECT 35.650 7.625 35.820 12.375 ;
        RECT 37.690 7.625 37.860 12.375 ;
        RECT 39.730 7.625 39.900 12.375 ;
        RECT 41.770 7.625 41.940 12.375 ;
        RECT 43.810 7.625 43.980 12.375 ;
        RECT 45.850 7.625 46.020 12.375 ;
        RECT 47.890 7.625 48.060 12.375 ;
      LAYER met1 ;
        RECT 9.085 4.470 9.345 12.375 ;
        RECT 11.125 4.470 11.385 12.375 ;
        RECT 13.165 4.470 13.425 12.375 ;
        RECT 15.205 4.470 15.465 12.375 ;
        RECT 17.245 4.470 17.505 12.375 ;
        RECT 19.285 4.470 19.545 12.375 ;
        RECT 21.325 4.470 21.585 12.375 ;
        RECT 23.365 4.470 23.625 12.375 ;
        RECT 25.405 4.470 25.665 12.375 ;
        RECT 27.445 4.470 27.705 12.375 ;
        RECT 29.485 4.470 29.745 12.375 ;
        RECT 31.525 4.470 31.785 12.375 ;
        RECT 33.565 4.470 33.825 12.375 ;
        RECT 35.605 4.470 35.865 12.375 ;
        RECT 37.645 4.470 37.905 12.375 ;
        RECT 39.685 4.470 39.945 12.375 ;
        RECT 41.725 4.470 41.985 12.375 ;
        RECT 43.765 4.470 44.025 12.375 ;
        RECT 45.805 4.470 46.065 12.375 ;
        RECT 47.845 4.470 48.105 12.375 ;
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
        RECT 115.475 6.950 118.235 7.120 ;
      LAYER met1 ;
        RECT 61.855 6.830 62.285 7.240 ;
        RECT 65.265 6.830 65.695 7.240 ;
        RECT 71.860 6.830 72.290 7.240 ;
        RECT 75.270 6.830 75.700 7.240 ;
        RECT 115.495 6.830 115.925 7.240 ;
        RECT 61.940 6.830 62.200 32.240 ;
        RECT 65.350 6.830 65.610 32.240 ;
        RECT 71.945 6.830 72.205 32.240 ;
        RECT 75.355 6.830 75.615 32.240 ;
        RECT 115.580 6.830 115.840 32.240 ;
      LAYER met2 ;
        RECT 61.670 31.740 116.110 32.240 ;
    END
  END en
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 5.085 5.060 50.795 5.230 ;
        RECT 5.085 13.900 50.795 14.070 ;
        RECT 5.165 5.060 5.335 14.070 ;
        RECT 50.545 5.060 50.715 14.070 ;
        RECT 72.975 7.635 73.145 8.305 ;
        RECT 76.385 7.625 76.555 9.315 ;
        RECT 77.405 7.625 77.575 9.315 ;
        RECT 70.905 6.015 78.605 6.185 ;
        RECT 70.905 10.155 78.605 10.325 ;
        RECT 70.985 6.015 71.155 10.325 ;
        RECT 78.355 6.015 78.525 10.325 ;
        RECT 84.340 5.000 108.860 5.170 ;
        RECT 84.340 14.170 108.860 14.340 ;
        RECT 84.420 5.000 84.590 14.340 ;
        RECT 108.610 5.000 108.780 14.340 ;
      LAYER met1 ;
        RECT 5.105 5.255 5.395 13.875 ;
        RECT 70.925 6.210 71.215 10.130 ;
        RECT 84.360 5.195 84.650 14.145 ;
        RECT 5.120 13.575 5.380 30.240 ;
        RECT 72.930 7.635 73.190 30.240 ;
        RECT 76.340 7.625 76.600 30.240 ;
        RECT 77.360 7.625 77.620 30.240 ;
        RECT 70.940 9.830 71.200 30.240 ;
        RECT 84.375 13.845 84.635 30.240 ;
      LAYER met2 ;
        RECT 4.850 29.740 84.905 30.240 ;
    END
  END vdd
  PIN vhv
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 201.915 6.950 205.315 7.120 ;
        RECT 226.685 7.635 226.855 8.305 ;
        RECT 230.945 7.635 231.115 8.305 ;
        RECT 235.205 7.485 235.375 23.455 ;
        RECT 246.225 7.635 246.395 8.305 ;
        RECT 249.985 7.485 250.155 23.455 ;
        RECT 258.705 7.485 258.875 23.455 ;
        RECT 267.425 7.485 267.595 23.455 ;
        RECT 270.325 7.605 270.495 11.335 ;
        RECT 275.585 7.605 275.755 11.335 ;
        RECT 280.845 7.605 281.015 11.335 ;
        RECT 286.105 7.605 286.275 11.335 ;
        RECT 291.365 7.485 291.535 23.455 ;
        RECT 300.085 7.485 300.255 23.455 ;
        RECT 308.805 7.485 308.975 23.455 ;
        RECT 311.705 7.485 311.875 23.455 ;
        RECT 320.425 7.485 320.595 23.455 ;
        RECT 224.615 6.015 325.985 6.185 ;
        RECT 224.615 24.155 325.985 24.325 ;
        RECT 224.695 6.015 224.865 24.325 ;
        RECT 325.735 6.015 325.905 24.325 ;
      LAYER met1 ;
        RECT 201.935 6.830 202.365 7.240 ;
        RECT 224.635 6.210 224.925 24.130 ;
        RECT 202.020 6.830 202.280 39.240 ;
        RECT 226.640 7.635 226.900 39.240 ;
        RECT 230.900 7.635 231.160 39.240 ;
        RECT 235.160 7.485 235.420 39.240 ;
        RECT 246.180 7.635 246.440 39.240 ;
        RECT 249.940 7.485 250.200 39.240 ;
        RECT 258.660 7.485 258.920 39.240 ;
        RECT 267.380 7.485 267.640 39.240 ;
        RECT 270.280 7.605 270.540 39.240 ;
        RECT 275.540 7.605 275.800 39.240 ;
        RECT 280.800 7.605 281.060 39.240 ;
        RECT 286.060 7.605 286.320 39.240 ;
        RECT 291.320 7.485 291.580 39.240 ;
        RECT 300.040 7.485 300.300 39.240 ;
        RECT 308.760 7.485 309.020 39.240 ;
        RECT 311.660 7.485 311.920 39.240 ;
        RECT 320.380 7.485 320.640 39.240 ;
        RECT 224.650 23.830 224.910 39.240 ;
      LAYER met2 ;
        RECT 201.750 38.740 320.910 39.240 ;
    END
  END vhv
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 52.440 7.590 52.610 10.980 ;
        RECT 53.460 7.590 53.630 10.980 ;
        RECT 54.480 7.590 54.650 10.980 ;
        RECT 55.500 7.590 55.670 10.980 ;
        RECT 3.200 3.175 58.140 3.345 ;
        RECT 3.200 18.415 58.140 18.585 ;
        RECT 3.280 3.175 3.450 18.585 ;
        RECT 57.890 3.175 58.060 18.585 ;
        RECT 62.970 7.555 63.140 7.885 ;
        RECT 66.380 7.625 66.550 9.315 ;
        RECT 60.900 6.015 68.090 6.185 ;
        RECT 60.900 10.155 68.090 10.325 ;
        RECT 60.980 6.015 61.150 10.325 ;
        RECT 67.840 6.015 68.010 10.325 ;
        RECT 116.610 7.625 116.780 9.315 ;
        RECT 118.330 7.625 118.500 9.315 ;
        RECT 121.230 7.625 121.400 9.315 ;
        RECT 122.950 7.625 123.120 9.315 ;
        RECT 125.850 7.625 126.020 9.315 ;
        RECT 134.870 7.635 135.040 8.305 ;
        RECT 138.630 7.625 138.800 9.315 ;
        RECT 143.890 7.625 144.060 9.315 ;
        RECT 148.610 7.625 148.780 9.315 ;
        RECT 153.330 7.625 153.500 9.315 ;
        RECT 167.470 7.605 167.640 11.335 ;
        RECT 176.190 7.605 176.360 11.335 ;
        RECT 179.090 7.605 179.260 11.335 ;
        RECT 187.810 7.605 187.980 11.335 ;
        RECT 190.710 7.545 190.880 17.395 ;
        RECT 195.430 7.545 195.600 17.395 ;
        RECT 200.150 7.545 200.320 17.395 ;
        RECT 208.310 7.625 208.480 9.315 ;
        RECT 212.070 7.635 212.240 8.305 ;
        RECT 215.830 7.635 216.000 8.305 ;
        RECT 219.590 7.635 219.760 8.305 ;
        RECT 114.540 6.015 221.650 6.185 ;
        RECT 114.540 18.155 221.650 18.325 ;
        RECT 114.620 6.015 114.790 18.325 ;
        RECT 221.400 6.015 221.570 18.325 ;
        RECT 0.235 0.210 439.715 0.380 ;
        RECT 0.235 41.825 439.715 41.995 ;
        RECT 0.315 0.210 0.485 41.995 ;
        RECT 439.465 0.210 439.635 41.995 ;
      LAYER met1 ;
        RECT 3.475 3.115 57.865 3.405 ;
        RECT 52.395 3.115 52.655 10.980 ;
        RECT 53.415 3.115 53.675 10.980 ;
        RECT 54.435 3.115 54.695 10.980 ;
        RECT 55.455 3.115 55.715 10.980 ;
        RECT 60.920 6.210 61.210 10.130 ;
        RECT 114.560 6.210 114.850 18.130 ;
        RECT 3.475 3.115 3.735 29.240 ;
        RECT 62.925 7.555 63.185 29.240 ;
        RECT 66.335 7.625 66.595 29.240 ;
        RECT 116.565 7.625 116.825 29.240 ;
        RECT 118.285 7.625 118.545 29.240 ;
        RECT 121.185 7.625 121.445 29.240 ;
        RECT 122.905 7.625 123.165 29.240 ;
        RECT 125.805 7.625 126.065 29.240 ;
        RECT 134.825 7.635 135.085 29.240 ;
        RECT 138.585 7.625 138.845 29.240 ;
        RECT 143.845 7.625 144.105 29.240 ;
        RECT 148.565 7.625 148.825 29.240 ;
        RECT 153.285 7.625 153.545 29.240 ;
        RECT 167.425 7.605 167.685 29.240 ;
        RECT 176.145 7.605 176.405 29.240 ;
        RECT 179.045 7.605 179.305 29.240 ;
        RECT 187.765 7.605 188.025 29.240 ;
        RECT 190.665 7.545 190.925 29.240 ;
        RECT 195.385 7.545 195.645 29.240 ;
        RECT 200.105 7.545 200.365 29.240 ;
        RECT 208.265 7.625 208.525 29.240 ;
        RECT 212.025 7.635 212.285 29.240 ;
        RECT 215.785 7.635 216.045 29.240 ;
        RECT 219.545 7.635 219.805 29.240 ;
        RECT 60.935 9.830 61.195 29.240 ;
        RECT 114.575 17.830 114.835 29.240 ;
        RECT 0.270 24.740 0.530 29.240 ;
        RECT 0.255 0.405 0.545 41.800 ;
      LAYER met2 ;
        RECT 0.000 28.740 220.075 29.240 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 128.210 7.625 128.380 9.315 ;
        RECT 124.715 6.950 128.115 7.120 ;
        RECT 131.970 7.635 132.140 8.305 ;
      LAYER met1 ;
        RECT 124.735 6.830 125.165 7.240 ;
        RECT 128.165 7.625 128.425 32.240 ;
        RECT 124.820 6.830 125.080 32.240 ;
        RECT 131.925 7.635 132.185 32.240 ;
      LAYER met2 ;
        RECT 124.550 31.740 132.455 32.240 ;
    END
  END ibias
  OBS
    LAYER li1 ;
      RECT 8.620 7.625 8.790 12.375 ;
      RECT 9.640 7.625 9.810 12.375 ;
      RECT 10.660 7.625 10.830 12.375 ;
      RECT 11.680 7.625 11.850 12.375 ;
      RECT 12.700 7.625 12.870 12.375 ;
      RECT 13.720 7.625 13.890 12.375 ;
      RECT 14.740 7.625 14.910 12.375 ;
      RECT 15.760 7.625 15.930 12.375 ;
      RECT 16.780 7.625 16.950 12.375 ;
      RECT 17.800 7.625 17.970 12.375 ;
      RECT 18.820 7.625 18.990 12.375 ;
      RECT 19.840 7.625 20.010 12.375 ;
      RECT 20.860 7.625 21.030 12.375 ;
      RECT 21.880 7.625 22.050 12.375 ;
      RECT 22.900 7.625 23.070 12.375 ;
      RECT 23.920 7.625 24.090 12.375 ;
      RECT 24.940 7.625 25.110 12.375 ;
      RECT 25.960 7.625 26.130 12.375 ;
      RECT 26.980 7.625 27.150 12.375 ;
      RECT 28.000 7.625 28.170 12.375 ;
      RECT 29.020 7.625 29.190 12.375 ;
      RECT 30.040 7.625 30.210 12.375 ;
      RECT 31.060 7.625 31.230 12.375 ;
      RECT 32.080 7.625 32.250 12.375 ;
      RECT 33.100 7.625 33.270 12.375 ;
      RECT 34.120 7.625 34.290 12.375 ;
      RECT 35.140 7.625 35.310 12.375 ;
      RECT 36.160 7.625 36.330 12.375 ;
      RECT 37.180 7.625 37.350 12.375 ;
      RECT 38.200 7.625 38.370 12.375 ;
      RECT 39.220 7.625 39.390 12.375 ;
      RECT 40.240 7.625 40.410 12.375 ;
      RECT 41.260 7.625 41.430 12.375 ;
      RECT 42.280 7.625 42.450 12.375 ;
      RECT 43.300 7.625 43.470 12.375 ;
      RECT 44.320 7.625 44.490 12.375 ;
      RECT 45.340 7.625 45.510 12.375 ;
      RECT 46.360 7.625 46.530 12.375 ;
      RECT 47.380 7.625 47.550 12.375 ;
      RECT 48.400 7.625 48.570 12.375 ;
      RECT 6.975 6.950 48.815 7.120 ;
      RECT 6.100 6.075 49.780 6.245 ;
      RECT 6.100 12.885 49.780 13.055 ;
      RECT 6.180 6.075 6.350 13.055 ;
      RECT 49.530 6.075 49.700 13.055 ;
      RECT 8.620 12.205 8.790 13.055 ;
      RECT 9.640 12.205 9.810 13.055 ;
      RECT 10.660 12.205 10.830 13.055 ;
      RECT 11.680 12.205 11.850 13.055 ;
      RECT 12.700 12.205 12.870 13.055 ;
      RECT 13.720 12.205 13.890 13.055 ;
      RECT 14.740 12.205 14.910 13.055 ;
      RECT 15.760 12.205 15.930 13.055 ;
      RECT 16.780 12.205 16.950 13.055 ;
      RECT 17.800 12.205 17.970 13.055 ;
      RECT 18.820 12.205 18.990 13.055 ;
      RECT 19.840 12.205 20.010 13.055 ;
      RECT 20.860 12.205 21.030 13.055 ;
      RECT 21.880 12.205 22.050 13.055 ;
      RECT 22.900 12.205 23.070 13.055 ;
      RECT 23.920 12.205 24.090 13.055 ;
      RECT 24.940 12.205 25.110 13.055 ;
      RECT 25.960 12.205 26.130 13.055 ;
      RECT 26.980 12.205 27.150 13.055 ;
      RECT 28.000 12.205 28.170 13.055 ;
      RECT 29.020 12.205 29.190 13.055 ;
      RECT 30.040 12.205 30.210 13.055 ;
      RECT 31.060 12.205 31.230 13.055 ;
      RECT 32.080 12.205 32.250 13.055 ;
      RECT 33.100 12.205 33.270 13.055 ;
      RECT 34.120 12.205 34.290 13.055 ;
      RECT 35.140 12.205 35.310 13.055 ;
      RECT 36.160 12.205 36.330 13.055 ;
      RECT 37.180 12.205 37.350 13.055 ;
      RECT 38.200 12.205 38.370 13.055 ;
      RECT 39.220 12.205 39.390 13.055 ;
      RECT 40.240 12.205 40.410 13.055 ;
      RECT 41.260 12.205 41.430 13.055 ;
      RECT 42.280 12.205 42.450 13.055 ;
      RECT 43.300 12.205 43.470 13.055 ;
      RECT 44.320 12.205 44.490 13.055 ;
      RECT 45.340 12.205 45.510 13.055 ;
      RECT 46.360 12.205 46.530 13.055 ;
      RECT 47.380 12.205 47.550 13.055 ;
      RECT 48.400 12.205 48.570 13.055 ;
      RECT 52.950 7.590 53.120 10.980 ;
      RECT 53.970 7.590 54.140 10.980 ;
      RECT 54.990 7.590 55.160 10.980 ;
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
      RECT 86.290 6.950 95.490 7.120 ;
      RECT 98.485 7.595 98.655 12.345 ;
      RECT 98.995 7.595 99.165 12.345 ;
      RECT 99.505 7.595 99.675 12.345 ;
      RECT 100.015 7.595 100.185 12.345 ;
      RECT 100.525 7.595 100.695 12.345 ;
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
      RECT 97.350 6.950 106.550 7.120 ;
      RECT 85.355 6.015 107.845 6.185 ;
      RECT 85.355 13.155 107.845 13.325 ;
      RECT 85.435 6.015 85.605 13.325 ;
      RECT 107.595 6.015 107.765 13.325 ;
      RECT 98.485 12.175 98.655 13.325 ;
      RECT 99.505 12.175 99.675 13.325 ;
      RECT 100.525 12.175 100.695 13.325 ;
      RECT 101.545 12.175 101.715 13.325 ;
      RECT 102.565 12.175 102.735 13.325 ;
      RECT 103.585 12.175 103.755 13.325 ;
      RECT 104.605 12.175 104.775 13.325 ;
      RECT 105.625 12.175 105.795 13.325 ;
      RECT 106.645 12.175 106.815 13.325 ;
      RECT 117.470 7.625 117.640 9.315 ;
      RECT 122.090 7.625 122.260 9.315 ;
      RECT 120.095 6.950 122.855 7.120 ;
      RECT 131.110 7.635 131.280 8.305 ;
      RECT 129.975 6.950 131.875 7.120 ;
      RECT 135.730 7.635 135.900 8.305 ;
      RECT 133.735 6.950 135.635 7.120 ;
      RECT 140.990 7.625 141.160 9.315 ;
      RECT 137.495 6.950 140.895 7.120 ;
      RECT 146.250 7.625 146.420 9.315 ;
      RECT 150.970 7.625 151.140 9.315 ;
      RECT 142.755 6.950 153.235 7.120 ;
      RECT 156.230 7.595 156.400 12.345 ;
      RECT 157.590 7.595 157.760 12.345 ;
      RECT 158.950 7.595 159.120 12.345 ;
      RECT 155.095 6.950 158.855 7.120 ;
      RECT 161.850 7.595 162.020 12.345 ;
      RECT 163.210 7.595 163.380 12.345 ;
      RECT 164.570 7.595 164.740 12.345 ;
      RECT 160.715 6.950 164.475 7.120 ;
      RECT 171.830 7.605 172.000 11.335 ;
      RECT 166.335 6.950 176.095 7.120 ;
      RECT 183.450 7.605 183.620 11.335 ;
      RECT 177.955 6.950 187.715 7.120 ;
      RECT 193.070 7.545 193.240 17.395 ;
      RECT 197.790 7.545 197.960 17.395 ;
      RECT 189.575 6.950 200.055 7.120 ;
      RECT 203.050 7.635 203.220 8.305 ;
      RECT 205.410 7.635 205.580 8.305 ;
      RECT 209.170 7.625 209.340 9.315 ;
      RECT 207.175 6.950 209.075 7.120 ;
      RECT 212.930 7.635 213.100 8.305 ;
      RECT 210.935 6.950 212.835 7.120 ;
      RECT 216.690 7.635 216.860 8.305 ;
      RECT 214.695 6.950 216.595 7.120 ;
      RECT 220.450 7.635 220.620 8.305 ;
      RECT 218.455 6.950 220.355 7.120 ;
      RECT 228.045 7.635 228.215 8.305 ;
      RECT 225.550 6.950 227.950 7.120 ;
      RECT 232.305 7.635 232.475 8.305 ;
      RECT 229.810 6.950 232.210 7.120 ;
      RECT 239.565 7.485 239.735 23.455 ;
      RECT 234.070 6.950 239.470 7.120 ;
      RECT 242.465 7.635 242.635 8.305 ;
      RECT 243.325 7.635 243.495 8.305 ;
      RECT 241.330 6.950 243.230 7.120 ;
      RECT 247.085 7.635 247.255 8.305 ;
      RECT 245.090 6.950 246.990 7.120 ;
      RECT 254.345 7.485 254.515 23.455 ;
      RECT 263.065 7.485 263.235 23.455 ;
      RECT 248.850 6.950 267.330 7.120 ;
      RECT 272.685 7.605 272.855 11.335 ;
      RECT 269.190 6.950 272.590 7.120 ;
      RECT 277.945 7.605 278.115 11.335 ;
      RECT 274.450 6.950 277.850 7.120 ;
      RECT 283.205 7.605 283.375 11.335 ;
      RECT 279.710 6.950 283.110 7.120 ;
      RECT 288.465 7.605 288.635 11.335 ;
      RECT 284.970 6.950 288.370 7.120 ;
      RECT 295.725 7.485 295.895 23.455 ;
      RECT 304.445 7.485 304.615 23.455 ;
      RECT 290.230 6.950 308.710 7.120 ;
      RECT 316.065 7.485 316.235 23.455 ;
      RECT 324.785 7.485 324.955 23.455 ;
      RECT 310.570 6.950 324.690 7.120 ;
      RECT 331.225 7.595 331.395 12.345 ;
      RECT 333.585 7.595 333.755 12.345 ;
      RECT 335.945 7.595 336.115 12.345 ;
      RECT 338.305 7.595 338.475 12.345 ;
      RECT 340.665 7.595 340.835 12.345 ;
      RECT 330.090 6.950 340.570 7.120 ;
      RECT 343.565 7.595 343.735 12.345 ;
      RECT 345.925 7.595 346.095 12.345 ;
      RECT 348.285 7.595 348.455 12.345 ;
      RECT 350.645 7.595 350.815 12.345 ;
      RECT 353.005 7.595 353.175 12.345 ;
      RECT 342.430 6.950 352.910 7.120 ;
      RECT 329.155 6.015 354.205 6.185 ;
      RECT 329.155 13.155 354.205 13.325 ;
      RECT 329.235 6.015 329.405 13.325 ;
      RECT 353.955 6.015 354.125 13.325 ;
      RECT 359.445 7.545 359.615 17.395 ;
      RECT 369.805 7.545 369.975 17.395 ;
      RECT 380.165 7.545 380.335 17.395 ;
      RECT 390.525 7.545 390.695 17.395 ;
      RECT 358.310 6.950 390.430 7.120 ;
      RECT 357.375 6.015 391.725 6.185 ;
      RECT 357.375 18.155 391.725 18.325 ;
      RECT 357.455 6.015 357.625 18.325 ;
      RECT 391.475 6.015 391.645 18.325 ;
      RECT 396.965 7.545 397.135 17.395 ;
      RECT 407.325 7.545 407.495 17.395 ;
      RECT 417.685 7.545 417.855 17.395 ;
      RECT 428.045 7.545 428.215 17.395 ;
      RECT 395.830 6.950 427.950 7.120 ;
      RECT 394.895 6.015 429.245 6.185 ;
      RECT 394.895 18.155 429.245 18.325 ;
      RECT 394.975 6.015 395.145 18.325 ;
      RECT 428.995 6.015 429.165 18.325 ;
      RECT 434.485 7.605 434.655 11.335 ;
      RECT 435.345 7.605 435.515 11.335 ;
      RECT 433.350 6.950 435.250 7.120 ;
      RECT 432.415 6.015 436.545 6.185 ;
      RECT 432.415 12.155 436.545 12.325 ;
      RECT 432.495 6.015 432.665 12.325 ;
      RECT 436.295 6.015 436.465 12.325 ;
    LAYER met1 ;
      RECT 8.575 7.625 8.835 17.330 ;
      RECT 9.595 7.625 9.855 17.330 ;
      RECT 10.615 7.625 10.875 17.330 ;
      RECT 11.635 7.625 11.895 17.330 ;
      RECT 12.655 7.625 12.915 17.330 ;
      RECT 13.675 7.625 13.935 17.330 ;
      RECT 14.695 7.625 14.955 17.330 ;
      RECT 15.715 7.625 15.975 17.330 ;
      RECT 16.735 7.625 16.995 17.330 ;
      RECT 17.755 7.625 18.015 17.330 ;
      RECT 18.775 7.625 19.035 17.330 ;
      RECT 19.795 7.625 20.055 17.330 ;
      RECT 20.815 7.625 21.075 17.330 ;
      RECT 21.835 7.625 22.095 17.330 ;
      RECT 22.855 7.625 23.115 17.330 ;
      RECT 23.875 7.625 24.135 17.330 ;
      RECT 24.895 7.625 25.155 17.330 ;
      RECT 25.915 7.625 26.175 17.330 ;
      RECT 26.935 7.625 27.195 17.330 ;
      RECT 27.955 7.625 28.215 17.330 ;
      RECT 28.975 7.625 29.235 17.330 ;
      RECT 29.995 7.625 30.255 17.330 ;
      RECT 31.015 7.625 31.275 17.330 ;
      RECT 32.035 7.625 32.295 17.330 ;
      RECT 33.055 7.625 33.315 17.330 ;
      RECT 34.075 7.625 34.335 17.330 ;
      RECT 35.095 7.625 35.355 17.330 ;
      RECT 36.115 7.625 36.375 17.330 ;
      RECT 37.135 7.625 37.395 17.330 ;
      RECT 38.155 7.625 38.415 17.330 ;
      RECT 39.175 7.625 39.435 17.330 ;
      RECT 40.195 7.625 40.455 17.330 ;
      RECT 41.215 7.625 41.475 17.330 ;
      RECT 42.235 7.625 42.495 17.330 ;
      RECT 43.255 7.625 43.515 17.330 ;
      RECT 44.275 7.625 44.535 17.330 ;
      RECT 45.295 7.625 45.555 17.330 ;
      RECT 46.315 7.625 46.575 17.330 ;
      RECT 47.335 7.625 47.595 17.330 ;
      RECT 48.355 7.625 48.615 17.330 ;
      RECT 52.905 7.590 53.165 17.330 ;
      RECT 53.925 7.590 54.185 17.330 ;
      RECT 54.945 7.590 55.205 17.330 ;
      RECT 6.995 6.830 7.425 7.240 ;
      RECT 56.355 6.830 56.785 7.240 ;
      RECT 86.310 6.830 86.740 7.240 ;
      RECT 97.370 6.830 97.800 7.240 ;
      RECT 120.115 6.830 120.545 7.240 ;
      RECT 129.995 6.830 130.425 7.240 ;
      RECT 133.755 6.830 134.185 7.240 ;
      RECT 137.515 6.830 137.945 7.240 ;
      RECT 142.775 6.830 143.205 7.240 ;
      RECT 155.115 6.830 155.545 7.240 ;
      RECT 160.735 6.830 161.165 7.240 ;
      RECT 166.355 6.830 166.785 7.240 ;
      RECT 177.975 6.830 178.405 7.240 ;
      RECT 189.595 6.830 190.025 7.240 ;
      RECT 207.195 6.830 207.625 7.240 ;
      RECT 210.955 6.830 211.385 7.240 ;
      RECT 214.715 6.830 215.145 7.240 ;
      RECT 218.475 6.830 218.905 7.240 ;
      RECT 225.570 6.830 226.000 7.240 ;
      RECT 229.830 6.830 230.260 7.240 ;
      RECT 234.090 6.830 234.520 7.240 ;
      RECT 241.350 6.830 241.780 7.240 ;
      RECT 245.110 6.830 245.540 7.240 ;
      RECT 248.870 6.830 249.300 7.240 ;
      RECT 269.210 6.830 269.640 7.240 ;
      RECT 274.470 6.830 274.900 7.240 ;
      RECT 279.730 6.830 280.160 7.240 ;
      RECT 284.990 6.830 285.420 7.240 ;
      RECT 290.250 6.830 290.680 7.240 ;
      RECT 310.590 6.830 311.020 7.240 ;
      RECT 330.110 6.830 330.540 7.240 ;
      RECT 342.450 6.830 342.880 7.240 ;
      RECT 329.175 6.210 329.465 13.130 ;
      RECT 358.330 6.830 358.760 7.240 ;
      RECT 357.395 6.210 357.685 18.130 ;
      RECT 395.850 6.830 396.280 7.240 ;
      RECT 394.915 6.210 395.205 18.130 ;
      RECT 433.370 6.830 433.800 7.240 ;
      RECT 432.435 6.210 432.725 12.130 ;
      RECT 7.080 6.830 7.340 26.240 ;
      RECT 56.440 6.830 56.700 27.240 ;
      RECT 54.945 15.330 55.205 28.240 ;
      RECT 63.435 7.555 63.695 31.240 ;
      RECT 66.845 7.625 67.105 27.240 ;
      RECT 73.440 7.635 73.700 31.240 ;
      RECT 76.850 7.625 77.110 27.240 ;
      RECT 87.380 7.595 87.640 27.240 ;
      RECT 87.890 7.595 88.150 30.240 ;
      RECT 88.400 7.595 88.660 27.240 ;
      RECT 88.910 7.595 89.170 30.240 ;
      RECT 89.420 7.595 89.680 27.240 ;
      RECT 89.930 7.595 90.190 30.240 ;
      RECT 90.440 7.595 90.700 27.240 ;
      RECT 90.950 7.595 91.210 30.240 ;
      RECT 91.460 7.595 91.720 27.240 ;
      RECT 91.970 7.595 92.230 30.240 ;
      RECT 92.480 7.595 92.740 27.240 ;
      RECT 92.990 7.595 93.250 30.240 ;
      RECT 93.500 7.595 93.760 27.240 ;
      RECT 94.010 7.595 94.270 30.240 ;
      RECT 94.520 7.595 94.780 27.240 ;
      RECT 95.030 7.595 95.290 30.240 ;
      RECT 95.540 7.595 95.800 27.240 ;
      RECT 86.395 6.830 86.655 30.240 ;
      RECT 98.440 7.595 98.700 33.240 ;
      RECT 98.950 7.595 99.210 27.240 ;
      RECT 99.460 7.595 99.720 33.240 ;
      RECT 99.970 7.595 100.230 27.240 ;
      RECT 100.480 7.595 100.740 33.240 ;
      RECT 100.990 7.595 101.250 27.240 ;
      RECT 101.500 7.595 101.760 33.240 ;
      RECT 102.010 7.595 102.270 27.240 ;
      RECT 102.520 7.595 102.780 33.240 ;
      RECT 103.030 7.595 103.290 27.240 ;
      RECT 103.540 7.595 103.800 33.240 ;
      RECT 104.050 7.595 104.310 27.240 ;
      RECT 104.560 7.595 104.820 33.240 ;
      RECT 105.070 7.595 105.330 27.240 ;
      RECT 105.580 7.595 105.840 33.240 ;
      RECT 106.090 7.595 106.350 27.240 ;
      RECT 106.600 7.595 106.860 33.240 ;
      RECT 97.455 6.830 97.715 27.240 ;
      RECT 117.425 7.625 117.685 27.240 ;
      RECT 122.045 7.625 122.305 31.240 ;
      RECT 120.200 6.830 120.460 31.240 ;
      RECT 131.065 7.635 131.325 34.240 ;
      RECT 130.080 6.830 130.340 31.240 ;
      RECT 135.685 7.635 135.945 34.240 ;
      RECT 133.840 6.830 134.100 27.240 ;
      RECT 140.945 7.625 141.205 32.240 ;
      RECT 137.600 6.830 137.860 34.240 ;
      RECT 146.205 7.625 146.465 34.240 ;
      RECT 150.925 7.625 151.185 34.240 ;
      RECT 142.860 6.830 143.120 34.240 ;
      RECT 156.185 7.595 156.445 34.240 ;
      RECT 157.545 7.595 157.805 35.240 ;
      RECT 158.905 7.595 159.165 34.240 ;
      RECT 155.200 6.830 155.460 33.240 ;
      RECT 161.805 7.595 162.065 34.240 ;
      RECT 163.165 7.595 163.425 36.240 ;
      RECT 164.525 7.595 164.785 34.240 ;
      RECT 160.820 6.830 161.080 28.240 ;
      RECT 171.785 7.605 172.045 34.240 ;
      RECT 166.440 6.830 166.700 34.240 ;
      RECT 183.405 7.605 183.665 37.240 ;
      RECT 178.060 6.830 178.320 34.240 ;
      RECT 193.025 7.545 193.285 33.240 ;
      RECT 197.745 7.545 198.005 33.240 ;
      RECT 189.680 6.830 189.940 37.240 ;
      RECT 203.005 7.635 203.265 38.240 ;
      RECT 205.365 7.635 205.625 37.240 ;
      RECT 209.125 7.625 209.385 26.240 ;
      RECT 207.280 6.830 207.540 27.240 ;
      RECT 212.885 7.635 213.145 37.240 ;
      RECT 211.040 6.830 211.300 27.240 ;
      RECT 216.645 7.635 216.905 33.240 ;
      RECT 214.800 6.830 215.060 27.240 ;
      RECT 220.405 7.635 220.665 30.240 ;
      RECT 218.560 6.830 218.820 27.240 ;
      RECT 228.000 7.635 228.260 27.240 ;
      RECT 225.655 6.830 225.915 31.240 ;
      RECT 232.260 7.635 232.520 31.240 ;
      RECT 229.915 6.830 230.175 27.240 ;
      RECT 239.520 7.485 239.780 32.240 ;
      RECT 234.175 6.830 234.435 32.240 ;
      RECT 242.420 7.635 242.680 32.240 ;
      RECT 243.280 7.635 243.540 29.240 ;
      RECT 241.435 6.830 241.695 27.240 ;
      RECT 247.040 7.635 247.300 29.240 ;
      RECT 245.195 6.830 245.455 31.240 ;
      RECT 254.300 7.485 254.560 31.240 ;
      RECT 263.020 7.485 263.280 31.240 ;
      RECT 248.955 6.830 249.215 29.240 ;
      RECT 272.640 7.605 272.900 35.240 ;
      RECT 269.295 6.830 269.555 35.240 ;
      RECT 277.900 7.605 278.160 36.240 ;
      RECT 274.555 6.830 274.815 36.240 ;
      RECT 283.160 7.605 283.420 37.240 ;
      RECT 279.815 6.830 280.075 35.240 ;
      RECT 288.420 7.605 288.680 34.240 ;
      RECT 285.075 6.830 285.335 36.240 ;
      RECT 295.680 7.485 295.940 33.240 ;
      RECT 304.400 7.485 304.660 33.240 ;
      RECT 290.335 6.830 290.595 29.240 ;
      RECT 316.020 7.485 316.280 30.240 ;
      RECT 324.740 7.485 325.000 30.240 ;
      RECT 310.675 6.830 310.935 29.240 ;
      RECT 331.180 7.595 331.440 31.240 ;
      RECT 333.540 7.595 333.800 34.240 ;
      RECT 335.900 7.595 336.160 31.240 ;
      RECT 338.260 7.595 338.520 34.240 ;
      RECT 340.620 7.595 340.880 31.240 ;
      RECT 330.195 6.830 330.455 33.240 ;
      RECT 343.520 7.595 343.780 31.240 ;
      RECT 345.880 7.595 346.140 37.240 ;
      RECT 348.240 7.595 348.500 31.240 ;
      RECT 350.600 7.595 350.860 37.240 ;
      RECT 352.960 7.595 353.220 31.240 ;
      RECT 342.535 6.830 342.795 28.240 ;
      RECT 359.400 7.545 359.660 33.240 ;
      RECT 369.760 7.545 370.020 33.240 ;
      RECT 380.120 7.545 380.380 33.240 ;
      RECT 390.480 7.545 390.740 33.240 ;
      RECT 358.415 6.830 358.675 38.240 ;
      RECT 396.920 7.545 397.180 38.240 ;
      RECT 407.280 7.545 407.540 38.240 ;
      RECT 417.640 7.545 417.900 38.240 ;
      RECT 428.000 7.545 428.260 38.240 ;
      RECT 395.935 6.830 396.195 33.240 ;
      RECT 434.440 7.605 434.700 30.240 ;
      RECT 435.300 7.605 435.560 26.240 ;
      RECT 433.455 6.830 433.715 27.240 ;
      RECT 329.190 12.830 329.450 31.240 ;
      RECT 357.410 17.830 357.670 33.240 ;
      RECT 394.930 17.830 395.190 38.240 ;
      RECT 432.450 11.830 432.710 30.240 ;
    LAYER met2 ;
      RECT 8.015 15.330 55.765 17.330 ;
      RECT 6.810 25.740 435.830 26.240 ;
      RECT 56.170 26.740 77.380 27.240 ;
      RECT 54.675 27.740 343.065 28.240 ;
      RECT 63.165 30.740 120.730 31.240 ;
      RECT 87.110 26.740 106.620 27.240 ;
      RECT 86.125 29.740 434.970 30.240 ;
      RECT 98.170 32.740 396.465 33.240 ;
      RECT 117.155 26.740 433.985 27.240 ;
      RECT 121.775 30.740 245.725 31.240 ;
      RECT 130.795 33.740 143.390 34.240 ;
      RECT 140.675 31.740 242.950 32.240 ;
      RECT 145.935 33.740 165.055 34.240 ;
      RECT 157.275 34.740 280.345 35.240 ;
      RECT 162.895 35.740 285.605 36.240 ;
      RECT 166.170 33.740 338.790 34.240 ;
      RECT 183.135 36.740 351.130 37.240 ;
      RECT 202.735 37.740 428.530 38.240 ;
      RECT 243.010 28.740 311.205 29.240 ;
      RECT 254.030 30.740 353.490 31.240 ;
  END
END switch_cell

END LIBRARY
