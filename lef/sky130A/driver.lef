VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO driver
  CLASS BLOCK ;
  FOREIGN driver ;
  ORIGIN 0 0 ;
  SIZE 736.645 BY 48.800 ;
  PIN en
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.135 5.545 5.685 5.715 ;
        RECT 7.545 5.545 9.095 5.715 ;
        RECT 14.140 5.545 15.690 5.715 ;
        RECT 17.550 5.545 19.610 5.715 ;
        RECT 62.875 5.545 65.635 5.715 ;
      LAYER met1 ;
        RECT 4.155 5.425 4.585 5.835 ;
        RECT 7.565 5.425 7.995 5.835 ;
        RECT 14.160 5.425 14.590 5.835 ;
        RECT 17.570 5.425 18.000 5.835 ;
        RECT 62.895 5.425 63.325 5.835 ;
        RECT 4.240 5.425 4.500 34.835 ;
        RECT 7.650 5.425 7.910 34.835 ;
        RECT 14.245 5.425 14.505 34.835 ;
        RECT 17.655 5.425 17.915 34.835 ;
        RECT 62.980 5.425 63.240 34.835 ;
      LAYER met2 ;
        RECT 3.970 34.335 63.510 34.835 ;
    END
  END en
  PIN mid
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 277.195 5.545 280.955 5.715 ;
        RECT 639.230 5.545 649.710 5.715 ;
      LAYER met1 ;
        RECT 277.215 5.425 277.645 5.835 ;
        RECT 639.250 5.425 639.680 5.835 ;
        RECT 277.300 5.425 277.560 41.835 ;
        RECT 639.335 5.425 639.595 41.835 ;
      LAYER met2 ;
        RECT 277.030 41.335 639.865 41.835 ;
    END
  END mid
  PIN drv1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 325.650 6.220 325.820 7.910 ;
        RECT 732.145 6.200 732.315 9.930 ;
      LAYER met1 ;
        RECT 325.605 6.220 325.865 45.835 ;
        RECT 732.100 6.200 732.360 45.835 ;
      LAYER met2 ;
        RECT 325.335 45.335 732.630 45.835 ;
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
        RECT 26.640 3.595 56.260 3.765 ;
        RECT 26.640 12.765 56.260 12.935 ;
        RECT 26.720 3.595 26.890 12.935 ;
        RECT 56.010 3.595 56.180 12.935 ;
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
        RECT 318.395 5.545 321.795 5.715 ;
        RECT 343.165 6.230 343.335 6.900 ;
        RECT 347.425 6.230 347.595 6.900 ;
        RECT 351.685 6.170 351.855 29.960 ;
        RECT 376.405 6.170 376.575 29.960 ;
        RECT 401.125 6.170 401.295 29.960 ;
        RECT 425.845 6.170 426.015 29.960 ;
        RECT 450.565 6.170 450.735 29.960 ;
        RECT 457.225 6.230 457.395 6.900 ;
        RECT 460.985 6.080 461.155 22.050 ;
        RECT 469.705 6.080 469.875 22.050 ;
        RECT 478.425 6.080 478.595 22.050 ;
        RECT 481.325 6.200 481.495 9.930 ;
        RECT 486.585 6.200 486.755 9.930 ;
        RECT 491.845 6.200 492.015 9.930 ;
        RECT 497.105 6.200 497.275 9.930 ;
        RECT 502.365 6.080 502.535 22.050 ;
        RECT 511.085 6.080 511.255 22.050 ;
        RECT 519.805 6.080 519.975 22.050 ;
        RECT 522.705 6.170 522.875 29.960 ;
        RECT 547.425 6.170 547.595 29.960 ;
        RECT 572.145 6.170 572.315 29.960 ;
        RECT 596.865 6.170 597.035 29.960 ;
        RECT 621.585 6.170 621.755 29.960 ;
        RECT 341.095 4.610 622.785 4.780 ;
        RECT 341.095 30.750 622.785 30.920 ;
        RECT 341.175 4.610 341.345 30.920 ;
        RECT 622.535 4.610 622.705 30.920 ;
      LAYER met1 ;
        RECT 318.415 5.425 318.845 5.835 ;
        RECT 341.115 4.805 341.405 30.725 ;
        RECT 318.500 5.425 318.760 44.835 ;
        RECT 343.120 6.230 343.380 44.835 ;
        RECT 347.380 6.230 347.640 44.835 ;
        RECT 351.640 6.170 351.900 44.835 ;
        RECT 376.360 6.170 376.620 44.835 ;
        RECT 401.080 6.170 401.340 44.835 ;
        RECT 425.800 6.170 426.060 44.835 ;
        RECT 450.520 6.170 450.780 44.835 ;
        RECT 457.180 6.230 457.440 44.835 ;
        RECT 460.940 6.080 461.200 44.835 ;
        RECT 469.660 6.080 469.920 44.835 ;
        RECT 478.380 6.080 478.640 44.835 ;
        RECT 481.280 6.200 481.540 44.835 ;
        RECT 486.540 6.200 486.800 44.835 ;
        RECT 491.800 6.200 492.060 44.835 ;
        RECT 497.060 6.200 497.320 44.835 ;
        RECT 502.320 6.080 502.580 44.835 ;
        RECT 511.040 6.080 511.300 44.835 ;
        RECT 519.760 6.080 520.020 44.835 ;
        RECT 522.660 6.170 522.920 44.835 ;
        RECT 547.380 6.170 547.640 44.835 ;
        RECT 572.100 6.170 572.360 44.835 ;
        RECT 596.820 6.170 597.080 44.835 ;
        RECT 621.540 6.170 621.800 44.835 ;
        RECT 341.130 30.425 341.390 44.835 ;
      LAYER met2 ;
        RECT 318.230 44.335 622.070 44.835 ;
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
        RECT 64.010 6.220 64.180 7.910 ;
        RECT 65.730 6.220 65.900 7.910 ;
        RECT 68.630 6.220 68.800 7.910 ;
        RECT 70.350 6.220 70.520 7.910 ;
        RECT 73.250 6.200 73.420 9.930 ;
        RECT 100.270 6.230 100.440 6.900 ;
        RECT 104.030 6.200 104.200 9.930 ;
        RECT 144.750 6.200 144.920 9.930 ;
        RECT 185.470 6.200 185.640 9.930 ;
        RECT 188.370 6.200 188.540 9.930 ;
        RECT 229.090 6.200 229.260 9.930 ;
        RECT 269.810 6.200 269.980 9.930 ;
        RECT 283.950 6.200 284.120 9.930 ;
        RECT 292.670 6.200 292.840 9.930 ;
        RECT 295.570 6.200 295.740 9.930 ;
        RECT 304.290 6.200 304.460 9.930 ;
        RECT 307.190 6.140 307.360 15.990 ;
        RECT 311.910 6.140 312.080 15.990 ;
        RECT 316.630 6.140 316.800 15.990 ;
        RECT 324.790 6.220 324.960 7.910 ;
        RECT 328.550 6.230 328.720 6.900 ;
        RECT 332.310 6.230 332.480 6.900 ;
        RECT 336.070 6.230 336.240 6.900 ;
        RECT 61.940 4.610 338.130 4.780 ;
        RECT 61.940 16.750 338.130 16.920 ;
        RECT 62.020 4.610 62.190 16.920 ;
        RECT 337.880 4.610 338.050 16.920 ;
        RECT 0.235 0.210 736.515 0.380 ;
        RECT 0.235 48.420 736.515 48.590 ;
        RECT 0.315 0.210 0.485 48.590 ;
        RECT 736.265 0.210 736.435 48.590 ;
      LAYER met1 ;
        RECT 3.220 4.805 3.510 8.725 ;
        RECT 61.960 4.805 62.250 16.725 ;
        RECT 5.225 6.150 5.485 32.835 ;
        RECT 8.635 6.220 8.895 32.835 ;
        RECT 63.965 6.220 64.225 32.835 ;
        RECT 65.685 6.220 65.945 32.835 ;
        RECT 68.585 6.220 68.845 32.835 ;
        RECT 70.305 6.220 70.565 32.835 ;
        RECT 73.205 6.200 73.465 32.835 ;
        RECT 100.225 6.230 100.485 32.835 ;
        RECT 103.985 6.200 104.245 32.835 ;
        RECT 144.705 6.200 144.965 32.835 ;
        RECT 185.425 6.200 185.685 32.835 ;
        RECT 188.325 6.200 188.585 32.835 ;
        RECT 229.045 6.200 229.305 32.835 ;
        RECT 269.765 6.200 270.025 32.835 ;
        RECT 283.905 6.200 284.165 32.835 ;
        RECT 292.625 6.200 292.885 32.835 ;
        RECT 295.525 6.200 295.785 32.835 ;
        RECT 304.245 6.200 304.505 32.835 ;
        RECT 307.145 6.140 307.405 32.835 ;
        RECT 311.865 6.140 312.125 32.835 ;
        RECT 316.585 6.140 316.845 32.835 ;
        RECT 324.745 6.220 325.005 32.835 ;
        RECT 328.505 6.230 328.765 32.835 ;
        RECT 332.265 6.230 332.525 32.835 ;
        RECT 336.025 6.230 336.285 32.835 ;
        RECT 3.235 8.425 3.495 32.835 ;
        RECT 61.975 16.425 62.235 32.835 ;
        RECT 0.270 31.335 0.530 32.835 ;
        RECT 0.255 0.405 0.545 48.395 ;
      LAYER met2 ;
        RECT 0.000 32.335 336.555 32.835 ;
    END
  END vss
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 93.610 6.200 93.780 9.930 ;
        RECT 72.115 5.545 93.515 5.715 ;
        RECT 97.370 6.230 97.540 6.900 ;
      LAYER met1 ;
        RECT 72.135 5.425 72.565 5.835 ;
        RECT 93.565 6.200 93.825 35.835 ;
        RECT 72.220 5.425 72.480 35.835 ;
        RECT 97.325 6.230 97.585 35.835 ;
      LAYER met2 ;
        RECT 71.950 35.335 97.855 35.835 ;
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
      RECT 28.590 5.545 40.340 5.715 ;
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
      RECT 49.455 6.190 49.625 10.940 ;
      RECT 49.965 6.190 50.135 10.940 ;
      RECT 50.475 6.190 50.645 10.940 ;
      RECT 50.985 6.190 51.155 10.940 ;
      RECT 51.495 6.190 51.665 10.940 ;
      RECT 52.005 6.190 52.175 10.940 ;
      RECT 52.515 6.190 52.685 10.940 ;
      RECT 53.025 6.190 53.195 10.940 ;
      RECT 53.535 6.190 53.705 10.940 ;
      RECT 54.045 6.190 54.215 10.940 ;
      RECT 42.200 5.545 53.950 5.715 ;
      RECT 27.655 4.610 55.245 4.780 ;
      RECT 27.655 11.750 55.245 11.920 ;
      RECT 27.735 4.610 27.905 11.920 ;
      RECT 54.995 4.610 55.165 11.920 ;
      RECT 43.335 10.770 43.505 11.920 ;
      RECT 44.355 10.770 44.525 11.920 ;
      RECT 45.375 10.770 45.545 11.920 ;
      RECT 46.395 10.770 46.565 11.920 ;
      RECT 47.415 10.770 47.585 11.920 ;
      RECT 48.435 10.770 48.605 11.920 ;
      RECT 49.455 10.770 49.625 11.920 ;
      RECT 50.475 10.770 50.645 11.920 ;
      RECT 51.495 10.770 51.665 11.920 ;
      RECT 52.515 10.770 52.685 11.920 ;
      RECT 53.535 10.770 53.705 11.920 ;
      RECT 64.870 6.220 65.040 7.910 ;
      RECT 69.490 6.220 69.660 7.910 ;
      RECT 67.495 5.545 70.255 5.715 ;
      RECT 96.510 6.230 96.680 6.900 ;
      RECT 95.375 5.545 97.275 5.715 ;
      RECT 101.130 6.230 101.300 6.900 ;
      RECT 99.135 5.545 101.035 5.715 ;
      RECT 124.390 6.200 124.560 9.930 ;
      RECT 165.110 6.200 165.280 9.930 ;
      RECT 102.895 5.545 185.375 5.715 ;
      RECT 208.730 6.200 208.900 9.930 ;
      RECT 249.450 6.200 249.620 9.930 ;
      RECT 187.235 5.545 269.715 5.715 ;
      RECT 272.710 6.190 272.880 10.940 ;
      RECT 274.070 6.190 274.240 10.940 ;
      RECT 275.430 6.190 275.600 10.940 ;
      RECT 271.575 5.545 275.335 5.715 ;
      RECT 278.330 6.190 278.500 10.940 ;
      RECT 279.690 6.190 279.860 10.940 ;
      RECT 281.050 6.190 281.220 10.940 ;
      RECT 288.310 6.200 288.480 9.930 ;
      RECT 282.815 5.545 292.575 5.715 ;
      RECT 299.930 6.200 300.100 9.930 ;
      RECT 294.435 5.545 304.195 5.715 ;
      RECT 309.550 6.140 309.720 15.990 ;
      RECT 314.270 6.140 314.440 15.990 ;
      RECT 306.055 5.545 316.535 5.715 ;
      RECT 319.530 6.230 319.700 6.900 ;
      RECT 321.890 6.230 322.060 6.900 ;
      RECT 323.655 5.545 325.555 5.715 ;
      RECT 329.410 6.230 329.580 6.900 ;
      RECT 327.415 5.545 329.315 5.715 ;
      RECT 333.170 6.230 333.340 6.900 ;
      RECT 331.175 5.545 333.075 5.715 ;
      RECT 336.930 6.230 337.100 6.900 ;
      RECT 334.935 5.545 336.835 5.715 ;
      RECT 344.525 6.230 344.695 6.900 ;
      RECT 342.030 5.545 344.430 5.715 ;
      RECT 348.785 6.230 348.955 6.900 ;
      RECT 346.290 5.545 348.690 5.715 ;
      RECT 364.045 6.170 364.215 29.960 ;
      RECT 388.765 6.170 388.935 29.960 ;
      RECT 413.485 6.170 413.655 29.960 ;
      RECT 438.205 6.170 438.375 29.960 ;
      RECT 350.550 5.545 450.470 5.715 ;
      RECT 453.465 6.230 453.635 6.900 ;
      RECT 454.325 6.230 454.495 6.900 ;
      RECT 452.330 5.545 454.230 5.715 ;
      RECT 458.085 6.230 458.255 6.900 ;
      RECT 456.090 5.545 457.990 5.715 ;
      RECT 465.345 6.080 465.515 22.050 ;
      RECT 474.065 6.080 474.235 22.050 ;
      RECT 459.850 5.545 478.330 5.715 ;
      RECT 483.685 6.200 483.855 9.930 ;
      RECT 480.190 5.545 483.590 5.715 ;
      RECT 488.945 6.200 489.115 9.930 ;
      RECT 485.450 5.545 488.850 5.715 ;
      RECT 494.205 6.200 494.375 9.930 ;
      RECT 490.710 5.545 494.110 5.715 ;
      RECT 499.465 6.200 499.635 9.930 ;
      RECT 495.970 5.545 499.370 5.715 ;
      RECT 506.725 6.080 506.895 22.050 ;
      RECT 515.445 6.080 515.615 22.050 ;
      RECT 501.230 5.545 519.710 5.715 ;
      RECT 535.065 6.170 535.235 29.960 ;
      RECT 559.785 6.170 559.955 29.960 ;
      RECT 584.505 6.170 584.675 29.960 ;
      RECT 609.225 6.170 609.395 29.960 ;
      RECT 521.570 5.545 621.490 5.715 ;
      RECT 628.025 6.190 628.195 10.940 ;
      RECT 630.385 6.190 630.555 10.940 ;
      RECT 632.745 6.190 632.915 10.940 ;
      RECT 635.105 6.190 635.275 10.940 ;
      RECT 637.465 6.190 637.635 10.940 ;
      RECT 626.890 5.545 637.370 5.715 ;
      RECT 640.365 6.190 640.535 10.940 ;
      RECT 642.725 6.190 642.895 10.940 ;
      RECT 645.085 6.190 645.255 10.940 ;
      RECT 647.445 6.190 647.615 10.940 ;
      RECT 649.805 6.190 649.975 10.940 ;
      RECT 625.955 4.610 651.005 4.780 ;
      RECT 625.955 11.750 651.005 11.920 ;
      RECT 626.035 4.610 626.205 11.920 ;
      RECT 650.755 4.610 650.925 11.920 ;
      RECT 656.245 6.140 656.415 15.990 ;
      RECT 666.605 6.140 666.775 15.990 ;
      RECT 676.965 6.140 677.135 15.990 ;
      RECT 687.325 6.140 687.495 15.990 ;
      RECT 655.110 5.545 687.230 5.715 ;
      RECT 654.175 4.610 688.525 4.780 ;
      RECT 654.175 16.750 688.525 16.920 ;
      RECT 654.255 4.610 654.425 16.920 ;
      RECT 688.275 4.610 688.445 16.920 ;
      RECT 693.765 6.140 693.935 15.990 ;
      RECT 704.125 6.140 704.295 15.990 ;
      RECT 714.485 6.140 714.655 15.990 ;
      RECT 724.845 6.140 725.015 15.990 ;
      RECT 692.630 5.545 724.750 5.715 ;
      RECT 691.695 4.610 726.045 4.780 ;
      RECT 691.695 16.750 726.045 16.920 ;
      RECT 691.775 4.610 691.945 16.920 ;
      RECT 725.795 4.610 725.965 16.920 ;
      RECT 731.285 6.200 731.455 9.930 ;
      RECT 730.150 5.545 732.050 5.715 ;
      RECT 729.215 4.610 733.345 4.780 ;
      RECT 729.215 10.750 733.345 10.920 ;
      RECT 729.295 4.610 729.465 10.920 ;
      RECT 733.095 4.610 733.265 10.920 ;
    LAYER met1 ;
      RECT 28.610 5.425 29.040 5.835 ;
      RECT 42.220 5.425 42.650 5.835 ;
      RECT 67.515 5.425 67.945 5.835 ;
      RECT 95.395 5.425 95.825 5.835 ;
      RECT 99.155 5.425 99.585 5.835 ;
      RECT 102.915 5.425 103.345 5.835 ;
      RECT 187.255 5.425 187.685 5.835 ;
      RECT 271.595 5.425 272.025 5.835 ;
      RECT 282.835 5.425 283.265 5.835 ;
      RECT 294.455 5.425 294.885 5.835 ;
      RECT 306.075 5.425 306.505 5.835 ;
      RECT 323.675 5.425 324.105 5.835 ;
      RECT 327.435 5.425 327.865 5.835 ;
      RECT 331.195 5.425 331.625 5.835 ;
      RECT 334.955 5.425 335.385 5.835 ;
      RECT 342.050 5.425 342.480 5.835 ;
      RECT 346.310 5.425 346.740 5.835 ;
      RECT 350.570 5.425 351.000 5.835 ;
      RECT 452.350 5.425 452.780 5.835 ;
      RECT 456.110 5.425 456.540 5.835 ;
      RECT 459.870 5.425 460.300 5.835 ;
      RECT 480.210 5.425 480.640 5.835 ;
      RECT 485.470 5.425 485.900 5.835 ;
      RECT 490.730 5.425 491.160 5.835 ;
      RECT 495.990 5.425 496.420 5.835 ;
      RECT 501.250 5.425 501.680 5.835 ;
      RECT 521.590 5.425 522.020 5.835 ;
      RECT 626.910 5.425 627.340 5.835 ;
      RECT 625.975 4.805 626.265 11.725 ;
      RECT 655.130 5.425 655.560 5.835 ;
      RECT 654.195 4.805 654.485 16.725 ;
      RECT 692.650 5.425 693.080 5.835 ;
      RECT 691.715 4.805 692.005 16.725 ;
      RECT 730.170 5.425 730.600 5.835 ;
      RECT 729.235 4.805 729.525 10.725 ;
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
      RECT 28.695 5.425 28.955 36.835 ;
      RECT 43.290 6.190 43.550 37.835 ;
      RECT 43.800 6.190 44.060 35.835 ;
      RECT 44.310 6.190 44.570 37.835 ;
      RECT 44.820 6.190 45.080 35.835 ;
      RECT 45.330 6.190 45.590 37.835 ;
      RECT 45.840 6.190 46.100 35.835 ;
      RECT 46.350 6.190 46.610 37.835 ;
      RECT 46.860 6.190 47.120 35.835 ;
      RECT 47.370 6.190 47.630 37.835 ;
      RECT 47.880 6.190 48.140 35.835 ;
      RECT 48.390 6.190 48.650 37.835 ;
      RECT 48.900 6.190 49.160 35.835 ;
      RECT 49.410 6.190 49.670 37.835 ;
      RECT 49.920 6.190 50.180 35.835 ;
      RECT 50.430 6.190 50.690 37.835 ;
      RECT 50.940 6.190 51.200 35.835 ;
      RECT 51.450 6.190 51.710 37.835 ;
      RECT 51.960 6.190 52.220 35.835 ;
      RECT 52.470 6.190 52.730 37.835 ;
      RECT 52.980 6.190 53.240 35.835 ;
      RECT 53.490 6.190 53.750 37.835 ;
      RECT 54.000 6.190 54.260 35.835 ;
      RECT 42.305 5.425 42.565 35.835 ;
      RECT 64.825 6.220 65.085 34.835 ;
      RECT 69.445 6.220 69.705 33.835 ;
      RECT 67.600 5.425 67.860 33.835 ;
      RECT 96.465 6.230 96.725 38.835 ;
      RECT 95.480 5.425 95.740 33.835 ;
      RECT 101.085 6.230 101.345 38.835 ;
      RECT 99.240 5.425 99.500 34.835 ;
      RECT 124.345 6.200 124.605 35.835 ;
      RECT 165.065 6.200 165.325 35.835 ;
      RECT 103.000 5.425 103.260 38.835 ;
      RECT 208.685 6.200 208.945 38.835 ;
      RECT 249.405 6.200 249.665 38.835 ;
      RECT 187.340 5.425 187.600 38.835 ;
      RECT 272.665 6.190 272.925 38.835 ;
      RECT 274.025 6.190 274.285 39.835 ;
      RECT 275.385 6.190 275.645 38.835 ;
      RECT 271.680 5.425 271.940 37.835 ;
      RECT 278.285 6.190 278.545 38.835 ;
      RECT 279.645 6.190 279.905 40.835 ;
      RECT 281.005 6.190 281.265 38.835 ;
      RECT 288.265 6.200 288.525 38.835 ;
      RECT 282.920 5.425 283.180 38.835 ;
      RECT 299.885 6.200 300.145 42.835 ;
      RECT 294.540 5.425 294.800 38.835 ;
      RECT 309.505 6.140 309.765 37.835 ;
      RECT 314.225 6.140 314.485 37.835 ;
      RECT 306.160 5.425 306.420 42.835 ;
      RECT 319.485 6.230 319.745 43.835 ;
      RECT 321.845 6.230 322.105 42.835 ;
      RECT 323.760 5.425 324.020 34.835 ;
      RECT 329.365 6.230 329.625 42.835 ;
      RECT 327.520 5.425 327.780 34.835 ;
      RECT 333.125 6.230 333.385 37.835 ;
      RECT 331.280 5.425 331.540 34.835 ;
      RECT 336.885 6.230 337.145 36.835 ;
      RECT 335.040 5.425 335.300 34.835 ;
      RECT 344.480 6.230 344.740 34.835 ;
      RECT 342.135 5.425 342.395 33.835 ;
      RECT 348.740 6.230 349.000 33.835 ;
      RECT 346.395 5.425 346.655 34.835 ;
      RECT 364.000 6.170 364.260 35.835 ;
      RECT 388.720 6.170 388.980 35.835 ;
      RECT 413.440 6.170 413.700 35.835 ;
      RECT 438.160 6.170 438.420 35.835 ;
      RECT 350.655 5.425 350.915 35.835 ;
      RECT 453.420 6.230 453.680 35.835 ;
      RECT 454.280 6.230 454.540 32.835 ;
      RECT 452.435 5.425 452.695 34.835 ;
      RECT 458.040 6.230 458.300 32.835 ;
      RECT 456.195 5.425 456.455 33.835 ;
      RECT 465.300 6.080 465.560 33.835 ;
      RECT 474.020 6.080 474.280 33.835 ;
      RECT 459.955 5.425 460.215 32.835 ;
      RECT 483.640 6.200 483.900 39.835 ;
      RECT 480.295 5.425 480.555 39.835 ;
      RECT 488.900 6.200 489.160 40.835 ;
      RECT 485.555 5.425 485.815 40.835 ;
      RECT 494.160 6.200 494.420 42.835 ;
      RECT 490.815 5.425 491.075 39.835 ;
      RECT 499.420 6.200 499.680 38.835 ;
      RECT 496.075 5.425 496.335 40.835 ;
      RECT 506.680 6.080 506.940 37.835 ;
      RECT 515.400 6.080 515.660 37.835 ;
      RECT 501.335 5.425 501.595 32.835 ;
      RECT 535.020 6.170 535.280 36.835 ;
      RECT 559.740 6.170 560.000 36.835 ;
      RECT 584.460 6.170 584.720 36.835 ;
      RECT 609.180 6.170 609.440 36.835 ;
      RECT 521.675 5.425 521.935 32.835 ;
      RECT 627.980 6.190 628.240 33.835 ;
      RECT 630.340 6.190 630.600 38.835 ;
      RECT 632.700 6.190 632.960 33.835 ;
      RECT 635.060 6.190 635.320 38.835 ;
      RECT 637.420 6.190 637.680 33.835 ;
      RECT 626.995 5.425 627.255 37.835 ;
      RECT 640.320 6.190 640.580 33.835 ;
      RECT 642.680 6.190 642.940 42.835 ;
      RECT 645.040 6.190 645.300 33.835 ;
      RECT 647.400 6.190 647.660 42.835 ;
      RECT 649.760 6.190 650.020 33.835 ;
      RECT 656.200 6.140 656.460 37.835 ;
      RECT 666.560 6.140 666.820 37.835 ;
      RECT 676.920 6.140 677.180 37.835 ;
      RECT 687.280 6.140 687.540 37.835 ;
      RECT 655.215 5.425 655.475 43.835 ;
      RECT 693.720 6.140 693.980 43.835 ;
      RECT 704.080 6.140 704.340 43.835 ;
      RECT 714.440 6.140 714.700 43.835 ;
      RECT 724.800 6.140 725.060 43.835 ;
      RECT 692.735 5.425 692.995 37.835 ;
      RECT 731.240 6.200 731.500 36.835 ;
      RECT 730.255 5.425 730.515 34.835 ;
      RECT 625.990 11.425 626.250 33.835 ;
      RECT 654.210 16.425 654.470 37.835 ;
      RECT 691.730 16.425 691.990 43.835 ;
      RECT 729.250 10.425 729.510 36.835 ;
    LAYER met2 ;
      RECT 5.465 33.335 68.130 33.835 ;
      RECT 29.410 35.335 54.530 35.835 ;
      RECT 28.425 36.335 731.770 36.835 ;
      RECT 43.020 37.335 693.265 37.835 ;
      RECT 64.555 34.335 730.785 34.835 ;
      RECT 69.175 33.335 456.725 33.835 ;
      RECT 96.195 38.335 187.870 38.835 ;
      RECT 124.075 35.335 453.950 35.835 ;
      RECT 208.415 38.335 281.535 38.835 ;
      RECT 273.755 39.335 491.345 39.835 ;
      RECT 279.375 40.335 496.605 40.835 ;
      RECT 282.650 38.335 635.590 38.835 ;
      RECT 299.615 42.335 647.930 42.835 ;
      RECT 319.215 43.335 725.330 43.835 ;
      RECT 454.010 32.335 522.205 32.835 ;
      RECT 465.030 33.335 650.290 33.835 ;
  END
END driver

END LIBRARY
