VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO driver
  CLASS BLOCK ;
  FOREIGN driver ;
  ORIGIN 0 0 ;
  SIZE 382.145 BY 40.800 ;
  PIN en
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.135 5.545 5.685 5.715 ;
        RECT 7.545 5.545 9.095 5.715 ;
        RECT 14.140 5.545 15.690 5.715 ;
        RECT 17.550 5.545 19.610 5.715 ;
        RECT 57.775 5.545 60.535 5.715 ;
      LAYER met1 ;
        RECT 4.155 5.425 4.585 5.835 ;
        RECT 7.565 5.425 7.995 5.835 ;
        RECT 14.160 5.425 14.590 5.835 ;
        RECT 17.570 5.425 18.000 5.835 ;
        RECT 57.795 5.425 58.225 5.835 ;
        RECT 4.240 5.425 4.500 26.835 ;
        RECT 7.650 5.425 7.910 26.835 ;
        RECT 14.245 5.425 14.505 26.835 ;
        RECT 17.655 5.425 17.915 26.835 ;
        RECT 57.880 5.425 58.140 26.835 ;
      LAYER met2 ;
        RECT 3.970 26.335 58.410 26.835 ;
    END
  END en
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 103.015 5.545 106.775 5.715 ;
        RECT 284.730 5.545 295.210 5.715 ;
      LAYER met1 ;
        RECT 103.035 5.425 103.465 5.835 ;
        RECT 284.750 5.425 285.180 5.835 ;
        RECT 103.120 5.425 103.380 33.835 ;
        RECT 284.835 5.425 285.095 33.835 ;
      LAYER met2 ;
        RECT 102.850 33.335 285.365 33.835 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 151.470 6.220 151.640 7.910 ;
        RECT 377.645 6.200 377.815 9.930 ;
      LAYER met1 ;
        RECT 151.425 6.220 151.685 37.835 ;
        RECT 377.600 6.200 377.860 37.835 ;
      LAYER met2 ;
        RECT 151.155 37.335 378.130 37.835 ;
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
        RECT 9.145 6.220 9.405 27.835 ;
        RECT 19.150 6.220 19.410 27.835 ;
      LAYER met2 ;
        RECT 8.875 27.335 19.680 27.835 ;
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
        RECT 26.640 3.595 51.160 3.765 ;
        RECT 26.640 12.765 51.160 12.935 ;
        RECT 26.720 3.595 26.890 12.935 ;
        RECT 50.910 3.595 51.080 12.935 ;
      LAYER met1 ;
        RECT 13.225 4.805 13.515 8.725 ;
        RECT 26.660 3.790 26.950 12.740 ;
        RECT 15.230 6.230 15.490 28.835 ;
        RECT 18.640 6.220 18.900 28.835 ;
        RECT 19.660 6.220 19.920 28.835 ;
        RECT 13.240 8.425 13.500 28.835 ;
        RECT 26.675 12.440 26.935 28.835 ;
      LAYER met2 ;
        RECT 12.970 28.335 27.205 28.835 ;
    END
  END vdd
  PIN vhv
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 144.215 5.545 147.615 5.715 ;
        RECT 168.985 6.230 169.155 6.900 ;
        RECT 173.245 6.230 173.415 6.900 ;
        RECT 177.505 6.080 177.675 22.050 ;
        RECT 188.525 6.230 188.695 6.900 ;
        RECT 192.285 6.080 192.455 22.050 ;
        RECT 201.005 6.080 201.175 22.050 ;
        RECT 209.725 6.080 209.895 22.050 ;
        RECT 212.625 6.200 212.795 9.930 ;
        RECT 217.885 6.200 218.055 9.930 ;
        RECT 223.145 6.200 223.315 9.930 ;
        RECT 228.405 6.200 228.575 9.930 ;
        RECT 233.665 6.080 233.835 22.050 ;
        RECT 242.385 6.080 242.555 22.050 ;
        RECT 251.105 6.080 251.275 22.050 ;
        RECT 254.005 6.080 254.175 22.050 ;
        RECT 262.725 6.080 262.895 22.050 ;
        RECT 166.915 4.610 268.285 4.780 ;
        RECT 166.915 22.750 268.285 22.920 ;
        RECT 166.995 4.610 167.165 22.920 ;
        RECT 268.035 4.610 268.205 22.920 ;
      LAYER met1 ;
        RECT 144.235 5.425 144.665 5.835 ;
        RECT 166.935 4.805 167.225 22.725 ;
        RECT 144.320 5.425 144.580 36.835 ;
        RECT 168.940 6.230 169.200 36.835 ;
        RECT 173.200 6.230 173.460 36.835 ;
        RECT 177.460 6.080 177.720 36.835 ;
        RECT 188.480 6.230 188.740 36.835 ;
        RECT 192.240 6.080 192.500 36.835 ;
        RECT 200.960 6.080 201.220 36.835 ;
        RECT 209.680 6.080 209.940 36.835 ;
        RECT 212.580 6.200 212.840 36.835 ;
        RECT 217.840 6.200 218.100 36.835 ;
        RECT 223.100 6.200 223.360 36.835 ;
        RECT 228.360 6.200 228.620 36.835 ;
        RECT 233.620 6.080 233.880 36.835 ;
        RECT 242.340 6.080 242.600 36.835 ;
        RECT 251.060 6.080 251.320 36.835 ;
        RECT 253.960 6.080 254.220 36.835 ;
        RECT 262.680 6.080 262.940 36.835 ;
        RECT 166.950 22.425 167.210 36.835 ;
      LAYER met2 ;
        RECT 144.050 36.335 263.210 36.835 ;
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
        RECT 58.910 6.220 59.080 7.910 ;
        RECT 60.630 6.220 60.800 7.910 ;
        RECT 63.530 6.220 63.700 7.910 ;
        RECT 65.250 6.220 65.420 7.910 ;
        RECT 68.150 6.220 68.320 7.910 ;
        RECT 77.170 6.230 77.340 6.900 ;
        RECT 80.930 6.220 81.100 7.910 ;
        RECT 86.190 6.220 86.360 7.910 ;
        RECT 90.910 6.220 91.080 7.910 ;
        RECT 95.630 6.220 95.800 7.910 ;
        RECT 109.770 6.200 109.940 9.930 ;
        RECT 118.490 6.200 118.660 9.930 ;
        RECT 121.390 6.200 121.560 9.930 ;
        RECT 130.110 6.200 130.280 9.930 ;
        RECT 133.010 6.140 133.180 15.990 ;
        RECT 137.730 6.140 137.900 15.990 ;
        RECT 142.450 6.140 142.620 15.990 ;
        RECT 150.610 6.220 150.780 7.910 ;
        RECT 154.370 6.230 154.540 6.900 ;
        RECT 158.130 6.230 158.300 6.900 ;
        RECT 161.890 6.230 162.060 6.900 ;
        RECT 56.840 4.610 163.950 4.780 ;
        RECT 56.840 16.750 163.950 16.920 ;
        RECT 56.920 4.610 57.090 16.920 ;
        RECT 163.700 4.610 163.870 16.920 ;
        RECT 0.235 0.210 382.015 0.380 ;
        RECT 0.235 40.420 382.015 40.590 ;
        RECT 0.315 0.210 0.485 40.590 ;
        RECT 381.765 0.210 381.935 40.590 ;
      LAYER met1 ;
        RECT 3.220 4.805 3.510 8.725 ;
        RECT 56.860 4.805 57.150 16.725 ;
        RECT 5.225 6.150 5.485 24.835 ;
        RECT 8.635 6.220 8.895 24.835 ;
        RECT 58.865 6.220 59.125 24.835 ;
        RECT 60.585 6.220 60.845 24.835 ;
        RECT 63.485 6.220 63.745 24.835 ;
        RECT 65.205 6.220 65.465 24.835 ;
        RECT 68.105 6.220 68.365 24.835 ;
        RECT 77.125 6.230 77.385 24.835 ;
        RECT 80.885 6.220 81.145 24.835 ;
        RECT 86.145 6.220 86.405 24.835 ;
        RECT 90.865 6.220 91.125 24.835 ;
        RECT 95.585 6.220 95.845 24.835 ;
        RECT 109.725 6.200 109.985 24.835 ;
        RECT 118.445 6.200 118.705 24.835 ;
        RECT 121.345 6.200 121.605 24.835 ;
        RECT 130.065 6.200 130.325 24.835 ;
        RECT 132.965 6.140 133.225 24.835 ;
        RECT 137.685 6.140 137.945 24.835 ;
        RECT 142.405 6.140 142.665 24.835 ;
        RECT 150.565 6.220 150.825 24.835 ;
        RECT 154.325 6.230 154.585 24.835 ;
        RECT 158.085 6.230 158.345 24.835 ;
        RECT 161.845 6.230 162.105 24.835 ;
        RECT 3.235 8.425 3.495 24.835 ;
        RECT 56.875 16.425 57.135 24.835 ;
        RECT 0.270 23.335 0.530 24.835 ;
        RECT 0.255 0.405 0.545 40.395 ;
      LAYER met2 ;
        RECT 0.000 24.335 162.375 24.835 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 70.510 6.220 70.680 7.910 ;
        RECT 67.015 5.545 70.415 5.715 ;
        RECT 74.270 6.230 74.440 6.900 ;
      LAYER met1 ;
        RECT 67.035 5.425 67.465 5.835 ;
        RECT 70.465 6.220 70.725 27.835 ;
        RECT 67.120 5.425 67.380 27.835 ;
        RECT 74.225 6.230 74.485 27.835 ;
      LAYER met2 ;
        RECT 66.850 27.335 74.755 27.835 ;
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
      RECT 28.590 5.545 37.790 5.715 ;
      RECT 40.785 6.190 40.955 10.940 ;
      RECT 41.295 6.190 41.465 10.940 ;
      RECT 41.805 6.190 41.975 10.940 ;
      RECT 42.315 6.190 42.485 10.940 ;
      RECT 42.825 6.190 42.995 10.940 ;
      RECT 43.335 6.190 43.505 10.940 ;
      RECT 43.845 6.190 44.015 10.940 ;
      RECT 44.355 6.190 44.525 10.940 ;
      RECT 44.865 6.190 45.035 10.940 ;
      RECT 45.375 6.190 45.545 10.940 ;
      RECT 45.885 6.190 46.055 10.940 ;
      RECT 46.395 6.190 46.565 10.940 ;
      RECT 46.905 6.190 47.075 10.940 ;
      RECT 47.415 6.190 47.585 10.940 ;
      RECT 47.925 6.190 48.095 10.940 ;
      RECT 48.435 6.190 48.605 10.940 ;
      RECT 48.945 6.190 49.115 10.940 ;
      RECT 39.650 5.545 48.850 5.715 ;
      RECT 27.655 4.610 50.145 4.780 ;
      RECT 27.655 11.750 50.145 11.920 ;
      RECT 27.735 4.610 27.905 11.920 ;
      RECT 49.895 4.610 50.065 11.920 ;
      RECT 40.785 10.770 40.955 11.920 ;
      RECT 41.805 10.770 41.975 11.920 ;
      RECT 42.825 10.770 42.995 11.920 ;
      RECT 43.845 10.770 44.015 11.920 ;
      RECT 44.865 10.770 45.035 11.920 ;
      RECT 45.885 10.770 46.055 11.920 ;
      RECT 46.905 10.770 47.075 11.920 ;
      RECT 47.925 10.770 48.095 11.920 ;
      RECT 48.945 10.770 49.115 11.920 ;
      RECT 59.770 6.220 59.940 7.910 ;
      RECT 64.390 6.220 64.560 7.910 ;
      RECT 62.395 5.545 65.155 5.715 ;
      RECT 73.410 6.230 73.580 6.900 ;
      RECT 72.275 5.545 74.175 5.715 ;
      RECT 78.030 6.230 78.200 6.900 ;
      RECT 76.035 5.545 77.935 5.715 ;
      RECT 83.290 6.220 83.460 7.910 ;
      RECT 79.795 5.545 83.195 5.715 ;
      RECT 88.550 6.220 88.720 7.910 ;
      RECT 93.270 6.220 93.440 7.910 ;
      RECT 85.055 5.545 95.535 5.715 ;
      RECT 98.530 6.190 98.700 10.940 ;
      RECT 99.890 6.190 100.060 10.940 ;
      RECT 101.250 6.190 101.420 10.940 ;
      RECT 97.395 5.545 101.155 5.715 ;
      RECT 104.150 6.190 104.320 10.940 ;
      RECT 105.510 6.190 105.680 10.940 ;
      RECT 106.870 6.190 107.040 10.940 ;
      RECT 114.130 6.200 114.300 9.930 ;
      RECT 108.635 5.545 118.395 5.715 ;
      RECT 125.750 6.200 125.920 9.930 ;
      RECT 120.255 5.545 130.015 5.715 ;
      RECT 135.370 6.140 135.540 15.990 ;
      RECT 140.090 6.140 140.260 15.990 ;
      RECT 131.875 5.545 142.355 5.715 ;
      RECT 145.350 6.230 145.520 6.900 ;
      RECT 147.710 6.230 147.880 6.900 ;
      RECT 149.475 5.545 151.375 5.715 ;
      RECT 155.230 6.230 155.400 6.900 ;
      RECT 153.235 5.545 155.135 5.715 ;
      RECT 158.990 6.230 159.160 6.900 ;
      RECT 156.995 5.545 158.895 5.715 ;
      RECT 162.750 6.230 162.920 6.900 ;
      RECT 160.755 5.545 162.655 5.715 ;
      RECT 170.345 6.230 170.515 6.900 ;
      RECT 167.850 5.545 170.250 5.715 ;
      RECT 174.605 6.230 174.775 6.900 ;
      RECT 172.110 5.545 174.510 5.715 ;
      RECT 181.865 6.080 182.035 22.050 ;
      RECT 176.370 5.545 181.770 5.715 ;
      RECT 184.765 6.230 184.935 6.900 ;
      RECT 185.625 6.230 185.795 6.900 ;
      RECT 183.630 5.545 185.530 5.715 ;
      RECT 189.385 6.230 189.555 6.900 ;
      RECT 187.390 5.545 189.290 5.715 ;
      RECT 196.645 6.080 196.815 22.050 ;
      RECT 205.365 6.080 205.535 22.050 ;
      RECT 191.150 5.545 209.630 5.715 ;
      RECT 214.985 6.200 215.155 9.930 ;
      RECT 211.490 5.545 214.890 5.715 ;
      RECT 220.245 6.200 220.415 9.930 ;
      RECT 216.750 5.545 220.150 5.715 ;
      RECT 225.505 6.200 225.675 9.930 ;
      RECT 222.010 5.545 225.410 5.715 ;
      RECT 230.765 6.200 230.935 9.930 ;
      RECT 227.270 5.545 230.670 5.715 ;
      RECT 238.025 6.080 238.195 22.050 ;
      RECT 246.745 6.080 246.915 22.050 ;
      RECT 232.530 5.545 251.010 5.715 ;
      RECT 258.365 6.080 258.535 22.050 ;
      RECT 267.085 6.080 267.255 22.050 ;
      RECT 252.870 5.545 266.990 5.715 ;
      RECT 273.525 6.190 273.695 10.940 ;
      RECT 275.885 6.190 276.055 10.940 ;
      RECT 278.245 6.190 278.415 10.940 ;
      RECT 280.605 6.190 280.775 10.940 ;
      RECT 282.965 6.190 283.135 10.940 ;
      RECT 272.390 5.545 282.870 5.715 ;
      RECT 285.865 6.190 286.035 10.940 ;
      RECT 288.225 6.190 288.395 10.940 ;
      RECT 290.585 6.190 290.755 10.940 ;
      RECT 292.945 6.190 293.115 10.940 ;
      RECT 295.305 6.190 295.475 10.940 ;
      RECT 271.455 4.610 296.505 4.780 ;
      RECT 271.455 11.750 296.505 11.920 ;
      RECT 271.535 4.610 271.705 11.920 ;
      RECT 296.255 4.610 296.425 11.920 ;
      RECT 301.745 6.140 301.915 15.990 ;
      RECT 312.105 6.140 312.275 15.990 ;
      RECT 322.465 6.140 322.635 15.990 ;
      RECT 332.825 6.140 332.995 15.990 ;
      RECT 300.610 5.545 332.730 5.715 ;
      RECT 299.675 4.610 334.025 4.780 ;
      RECT 299.675 16.750 334.025 16.920 ;
      RECT 299.755 4.610 299.925 16.920 ;
      RECT 333.775 4.610 333.945 16.920 ;
      RECT 339.265 6.140 339.435 15.990 ;
      RECT 349.625 6.140 349.795 15.990 ;
      RECT 359.985 6.140 360.155 15.990 ;
      RECT 370.345 6.140 370.515 15.990 ;
      RECT 338.130 5.545 370.250 5.715 ;
      RECT 337.195 4.610 371.545 4.780 ;
      RECT 337.195 16.750 371.545 16.920 ;
      RECT 337.275 4.610 337.445 16.920 ;
      RECT 371.295 4.610 371.465 16.920 ;
      RECT 376.785 6.200 376.955 9.930 ;
      RECT 375.650 5.545 377.550 5.715 ;
      RECT 374.715 4.610 378.845 4.780 ;
      RECT 374.715 10.750 378.845 10.920 ;
      RECT 374.795 4.610 374.965 10.920 ;
      RECT 378.595 4.610 378.765 10.920 ;
    LAYER met1 ;
      RECT 28.610 5.425 29.040 5.835 ;
      RECT 39.670 5.425 40.100 5.835 ;
      RECT 62.415 5.425 62.845 5.835 ;
      RECT 72.295 5.425 72.725 5.835 ;
      RECT 76.055 5.425 76.485 5.835 ;
      RECT 79.815 5.425 80.245 5.835 ;
      RECT 85.075 5.425 85.505 5.835 ;
      RECT 97.415 5.425 97.845 5.835 ;
      RECT 108.655 5.425 109.085 5.835 ;
      RECT 120.275 5.425 120.705 5.835 ;
      RECT 131.895 5.425 132.325 5.835 ;
      RECT 149.495 5.425 149.925 5.835 ;
      RECT 153.255 5.425 153.685 5.835 ;
      RECT 157.015 5.425 157.445 5.835 ;
      RECT 160.775 5.425 161.205 5.835 ;
      RECT 167.870 5.425 168.300 5.835 ;
      RECT 172.130 5.425 172.560 5.835 ;
      RECT 176.390 5.425 176.820 5.835 ;
      RECT 183.650 5.425 184.080 5.835 ;
      RECT 187.410 5.425 187.840 5.835 ;
      RECT 191.170 5.425 191.600 5.835 ;
      RECT 211.510 5.425 211.940 5.835 ;
      RECT 216.770 5.425 217.200 5.835 ;
      RECT 222.030 5.425 222.460 5.835 ;
      RECT 227.290 5.425 227.720 5.835 ;
      RECT 232.550 5.425 232.980 5.835 ;
      RECT 252.890 5.425 253.320 5.835 ;
      RECT 272.410 5.425 272.840 5.835 ;
      RECT 271.475 4.805 271.765 11.725 ;
      RECT 300.630 5.425 301.060 5.835 ;
      RECT 299.695 4.805 299.985 16.725 ;
      RECT 338.150 5.425 338.580 5.835 ;
      RECT 337.215 4.805 337.505 16.725 ;
      RECT 375.670 5.425 376.100 5.835 ;
      RECT 374.735 4.805 375.025 10.725 ;
      RECT 5.735 6.150 5.995 25.835 ;
      RECT 15.740 6.230 16.000 25.835 ;
      RECT 29.680 6.190 29.940 27.835 ;
      RECT 30.190 6.190 30.450 28.835 ;
      RECT 30.700 6.190 30.960 27.835 ;
      RECT 31.210 6.190 31.470 28.835 ;
      RECT 31.720 6.190 31.980 27.835 ;
      RECT 32.230 6.190 32.490 28.835 ;
      RECT 32.740 6.190 33.000 27.835 ;
      RECT 33.250 6.190 33.510 28.835 ;
      RECT 33.760 6.190 34.020 27.835 ;
      RECT 34.270 6.190 34.530 28.835 ;
      RECT 34.780 6.190 35.040 27.835 ;
      RECT 35.290 6.190 35.550 28.835 ;
      RECT 35.800 6.190 36.060 27.835 ;
      RECT 36.310 6.190 36.570 28.835 ;
      RECT 36.820 6.190 37.080 27.835 ;
      RECT 37.330 6.190 37.590 28.835 ;
      RECT 37.840 6.190 38.100 27.835 ;
      RECT 28.695 5.425 28.955 28.835 ;
      RECT 40.740 6.190 41.000 29.835 ;
      RECT 41.250 6.190 41.510 27.835 ;
      RECT 41.760 6.190 42.020 29.835 ;
      RECT 42.270 6.190 42.530 27.835 ;
      RECT 42.780 6.190 43.040 29.835 ;
      RECT 43.290 6.190 43.550 27.835 ;
      RECT 43.800 6.190 44.060 29.835 ;
      RECT 44.310 6.190 44.570 27.835 ;
      RECT 44.820 6.190 45.080 29.835 ;
      RECT 45.330 6.190 45.590 27.835 ;
      RECT 45.840 6.190 46.100 29.835 ;
      RECT 46.350 6.190 46.610 27.835 ;
      RECT 46.860 6.190 47.120 29.835 ;
      RECT 47.370 6.190 47.630 27.835 ;
      RECT 47.880 6.190 48.140 29.835 ;
      RECT 48.390 6.190 48.650 27.835 ;
      RECT 48.900 6.190 49.160 29.835 ;
      RECT 39.755 5.425 40.015 27.835 ;
      RECT 59.725 6.220 59.985 26.835 ;
      RECT 64.345 6.220 64.605 25.835 ;
      RECT 62.500 5.425 62.760 25.835 ;
      RECT 73.365 6.230 73.625 30.835 ;
      RECT 72.380 5.425 72.640 25.835 ;
      RECT 77.985 6.230 78.245 30.835 ;
      RECT 76.140 5.425 76.400 26.835 ;
      RECT 83.245 6.220 83.505 27.835 ;
      RECT 79.900 5.425 80.160 30.835 ;
      RECT 88.505 6.220 88.765 30.835 ;
      RECT 93.225 6.220 93.485 30.835 ;
      RECT 85.160 5.425 85.420 30.835 ;
      RECT 98.485 6.190 98.745 30.835 ;
      RECT 99.845 6.190 100.105 31.835 ;
      RECT 101.205 6.190 101.465 30.835 ;
      RECT 97.500 5.425 97.760 29.835 ;
      RECT 104.105 6.190 104.365 30.835 ;
      RECT 105.465 6.190 105.725 32.835 ;
      RECT 106.825 6.190 107.085 30.835 ;
      RECT 114.085 6.200 114.345 30.835 ;
      RECT 108.740 5.425 109.000 30.835 ;
      RECT 125.705 6.200 125.965 34.835 ;
      RECT 120.360 5.425 120.620 30.835 ;
      RECT 135.325 6.140 135.585 29.835 ;
      RECT 140.045 6.140 140.305 29.835 ;
      RECT 131.980 5.425 132.240 34.835 ;
      RECT 145.305 6.230 145.565 35.835 ;
      RECT 147.665 6.230 147.925 34.835 ;
      RECT 149.580 5.425 149.840 26.835 ;
      RECT 155.185 6.230 155.445 34.835 ;
      RECT 153.340 5.425 153.600 26.835 ;
      RECT 158.945 6.230 159.205 29.835 ;
      RECT 157.100 5.425 157.360 26.835 ;
      RECT 162.705 6.230 162.965 28.835 ;
      RECT 160.860 5.425 161.120 26.835 ;
      RECT 170.300 6.230 170.560 26.835 ;
      RECT 167.955 5.425 168.215 25.835 ;
      RECT 174.560 6.230 174.820 25.835 ;
      RECT 172.215 5.425 172.475 26.835 ;
      RECT 181.820 6.080 182.080 27.835 ;
      RECT 176.475 5.425 176.735 27.835 ;
      RECT 184.720 6.230 184.980 27.835 ;
      RECT 185.580 6.230 185.840 24.835 ;
      RECT 183.735 5.425 183.995 26.835 ;
      RECT 189.340 6.230 189.600 24.835 ;
      RECT 187.495 5.425 187.755 25.835 ;
      RECT 196.600 6.080 196.860 25.835 ;
      RECT 205.320 6.080 205.580 25.835 ;
      RECT 191.255 5.425 191.515 24.835 ;
      RECT 214.940 6.200 215.200 31.835 ;
      RECT 211.595 5.425 211.855 31.835 ;
      RECT 220.200 6.200 220.460 32.835 ;
      RECT 216.855 5.425 217.115 32.835 ;
      RECT 225.460 6.200 225.720 34.835 ;
      RECT 222.115 5.425 222.375 31.835 ;
      RECT 230.720 6.200 230.980 30.835 ;
      RECT 227.375 5.425 227.635 32.835 ;
      RECT 237.980 6.080 238.240 29.835 ;
      RECT 246.700 6.080 246.960 29.835 ;
      RECT 232.635 5.425 232.895 24.835 ;
      RECT 258.320 6.080 258.580 28.835 ;
      RECT 267.040 6.080 267.300 28.835 ;
      RECT 252.975 5.425 253.235 24.835 ;
      RECT 273.480 6.190 273.740 25.835 ;
      RECT 275.840 6.190 276.100 30.835 ;
      RECT 278.200 6.190 278.460 25.835 ;
      RECT 280.560 6.190 280.820 30.835 ;
      RECT 282.920 6.190 283.180 25.835 ;
      RECT 272.495 5.425 272.755 29.835 ;
      RECT 285.820 6.190 286.080 25.835 ;
      RECT 288.180 6.190 288.440 34.835 ;
      RECT 290.540 6.190 290.800 25.835 ;
      RECT 292.900 6.190 293.160 34.835 ;
      RECT 295.260 6.190 295.520 25.835 ;
      RECT 301.700 6.140 301.960 29.835 ;
      RECT 312.060 6.140 312.320 29.835 ;
      RECT 322.420 6.140 322.680 29.835 ;
      RECT 332.780 6.140 333.040 29.835 ;
      RECT 300.715 5.425 300.975 35.835 ;
      RECT 339.220 6.140 339.480 35.835 ;
      RECT 349.580 6.140 349.840 35.835 ;
      RECT 359.940 6.140 360.200 35.835 ;
      RECT 370.300 6.140 370.560 35.835 ;
      RECT 338.235 5.425 338.495 29.835 ;
      RECT 376.740 6.200 377.000 28.835 ;
      RECT 375.755 5.425 376.015 26.835 ;
      RECT 271.490 11.425 271.750 25.835 ;
      RECT 299.710 16.425 299.970 29.835 ;
      RECT 337.230 16.425 337.490 35.835 ;
      RECT 374.750 10.425 375.010 28.835 ;
    LAYER met2 ;
      RECT 5.465 25.335 63.030 25.835 ;
      RECT 29.410 27.335 48.920 27.835 ;
      RECT 28.425 28.335 377.270 28.835 ;
      RECT 40.470 29.335 338.765 29.835 ;
      RECT 59.455 26.335 376.285 26.835 ;
      RECT 64.075 25.335 188.025 25.835 ;
      RECT 73.095 30.335 85.690 30.835 ;
      RECT 82.975 27.335 185.250 27.835 ;
      RECT 88.235 30.335 107.355 30.835 ;
      RECT 99.575 31.335 222.645 31.835 ;
      RECT 105.195 32.335 227.905 32.835 ;
      RECT 108.470 30.335 281.090 30.835 ;
      RECT 125.435 34.335 293.430 34.835 ;
      RECT 145.035 35.335 370.830 35.835 ;
      RECT 185.310 24.335 253.505 24.835 ;
      RECT 196.330 25.335 295.790 25.835 ;
  END
END driver

END LIBRARY
