VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO shunt_limiter
  CLASS BLOCK ;
  FOREIGN shunt_limiter ;
  ORIGIN 2.200 8.590 ;
  SIZE 118.950 BY 108.010 ;
  SYMMETRY X Y ;
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 20.890 1.000 21.290 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.000 9.890 1.000 10.290 ;
    END
  END VSS
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 14.890 1.000 15.290 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 15.890 1.000 16.290 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 16.890 1.000 17.290 ;
    END
  END TRIM2
  OBS
    LAYER li1 ;
      POLYGON 60.410 105.550 60.760 105.550 60.760 107.410 61.600 107.410 61.600 105.550 61.950 105.550 61.950 107.710 60.410 107.710 ;
      POLYGON 15.190 107.710 15.190 105.550 15.540 105.550 15.540 107.410 16.380 107.410 16.380 105.550 16.730 105.550 16.730 107.710 ;
      POLYGON 12.810 107.710 12.810 105.550 13.160 105.550 13.160 107.410 14.000 107.410 14.000 105.550 14.350 105.550 14.350 107.710 ;
      POLYGON 10.430 107.710 10.430 105.550 10.780 105.550 10.780 107.410 11.620 107.410 11.620 105.550 11.970 105.550 11.970 107.710 ;
      POLYGON 8.050 107.710 8.050 105.550 8.400 105.550 8.400 107.410 9.240 107.410 9.240 105.550 9.590 105.550 9.590 107.710 ;
      POLYGON 5.670 107.710 5.670 105.550 6.020 105.550 6.020 107.410 6.860 107.410 6.860 105.550 7.210 105.550 7.210 107.710 ;
      POLYGON 65.170 105.550 65.520 105.550 65.520 107.410 66.360 107.410 66.360 105.550 66.710 105.550 66.710 107.710 65.170 107.710 ;
      POLYGON 62.790 105.550 63.140 105.550 63.140 107.410 63.980 107.410 63.980 105.550 64.330 105.550 64.330 107.710 62.790 107.710 ;
      POLYGON 17.570 107.710 17.570 105.550 17.920 105.550 17.920 107.410 18.760 107.410 18.760 105.550 19.110 105.550 19.110 107.710 ;
      POLYGON 58.030 105.550 58.380 105.550 58.380 107.410 59.220 107.410 59.220 105.550 59.570 105.550 59.570 107.710 58.030 107.710 ;
      POLYGON 55.650 105.550 56.000 105.550 56.000 107.410 56.840 107.410 56.840 105.550 57.190 105.550 57.190 107.710 55.650 107.710 ;
      POLYGON 53.270 105.550 53.620 105.550 53.620 107.410 54.460 107.410 54.460 105.550 54.810 105.550 54.810 107.710 53.270 107.710 ;
      POLYGON 50.890 105.550 51.240 105.550 51.240 107.410 52.080 107.410 52.080 105.550 52.430 105.550 52.430 107.710 50.890 107.710 ;
      POLYGON 48.510 105.550 48.860 105.550 48.860 107.410 49.700 107.410 49.700 105.550 50.050 105.550 50.050 107.710 48.510 107.710 ;
      POLYGON 41.370 107.710 41.370 105.550 41.720 105.550 41.720 107.410 42.560 107.410 42.560 105.550 42.910 105.550 42.910 107.710 ;
      POLYGON 46.130 107.710 46.130 105.550 46.480 105.550 46.480 107.410 47.320 107.410 47.320 105.550 47.670 105.550 47.670 107.710 ;
      POLYGON 43.750 107.710 43.750 105.550 44.100 105.550 44.100 107.410 44.940 107.410 44.940 105.550 45.290 105.550 45.290 107.710 ;
      POLYGON 38.990 107.710 38.990 105.550 39.340 105.550 39.340 107.410 40.180 107.410 40.180 105.550 40.530 105.550 40.530 107.710 ;
      POLYGON 36.610 107.710 36.610 105.550 36.960 105.550 36.960 107.410 37.800 107.410 37.800 105.550 38.150 105.550 38.150 107.710 ;
      POLYGON 34.230 107.710 34.230 105.550 34.580 105.550 34.580 107.410 35.420 107.410 35.420 105.550 35.770 105.550 35.770 107.710 ;
      POLYGON 31.850 107.710 31.850 105.550 32.200 105.550 32.200 107.410 33.040 107.410 33.040 105.550 33.390 105.550 33.390 107.710 ;
      POLYGON 29.470 107.710 29.470 105.550 29.820 105.550 29.820 107.410 30.660 107.410 30.660 105.550 31.010 105.550 31.010 107.710 ;
      POLYGON 27.090 107.710 27.090 105.550 27.440 105.550 27.440 107.410 28.280 107.410 28.280 105.550 28.630 105.550 28.630 107.710 ;
      POLYGON 24.710 107.710 24.710 105.550 25.060 105.550 25.060 107.410 25.900 107.410 25.900 105.550 26.250 105.550 26.250 107.710 ;
      POLYGON 22.330 107.710 22.330 105.550 22.680 105.550 22.680 107.410 23.520 107.410 23.520 105.550 23.870 105.550 23.870 107.710 ;
      POLYGON 19.950 107.710 19.950 105.550 20.300 105.550 20.300 107.410 21.140 107.410 21.140 105.550 21.490 105.550 21.490 107.710 ;
      POLYGON 73.030 107.710 73.030 105.550 73.380 105.550 73.380 107.410 74.220 107.410 74.220 105.550 74.570 105.550 74.570 107.710 ;
      POLYGON 70.650 107.710 70.650 105.550 71.000 105.550 71.000 107.410 71.840 107.410 71.840 105.550 72.190 105.550 72.190 107.710 ;
      RECT 4.310 23.630 4.480 107.470 ;
      POLYGON 24.710 25.550 24.710 23.690 23.870 23.690 23.870 25.550 23.520 25.550 23.520 23.390 25.060 23.390 25.060 25.550 ;
      POLYGON 15.190 25.550 15.190 23.690 14.350 23.690 14.350 25.550 14.000 25.550 14.000 23.390 15.540 23.390 15.540 25.550 ;
      POLYGON 43.750 25.550 43.750 23.690 42.910 23.690 42.910 25.550 42.560 25.550 42.560 23.390 44.100 23.390 44.100 25.550 ;
      POLYGON 17.570 25.550 17.570 23.690 16.730 23.690 16.730 25.550 16.380 25.550 16.380 23.390 17.920 23.390 17.920 25.550 ;
      POLYGON 46.130 25.550 46.130 23.690 45.290 23.690 45.290 25.550 44.940 25.550 44.940 23.390 46.480 23.390 46.480 25.550 ;
      POLYGON 19.950 25.550 19.950 23.690 19.110 23.690 19.110 25.550 18.760 25.550 18.760 23.390 20.300 23.390 20.300 25.550 ;
      POLYGON 48.510 25.550 48.510 23.690 47.670 23.690 47.670 25.550 47.320 25.550 47.320 23.390 48.860 23.390 48.860 25.550 ;
      POLYGON 22.330 25.550 22.330 23.690 21.490 23.690 21.490 25.550 21.140 25.550 21.140 23.390 22.680 23.390 22.680 25.550 ;
      POLYGON 50.890 25.550 50.890 23.690 50.050 23.690 50.050 25.550 49.700 25.550 49.700 23.390 51.240 23.390 51.240 25.550 ;
      POLYGON 53.270 25.550 53.270 23.690 52.430 23.690 52.430 25.550 52.080 25.550 52.080 23.390 53.620 23.390 53.620 25.550 ;
      POLYGON 29.470 25.550 29.470 23.690 28.630 23.690 28.630 25.550 28.280 25.550 28.280 23.390 29.820 23.390 29.820 25.550 ;
      POLYGON 55.650 25.550 55.650 23.690 54.810 23.690 54.810 25.550 54.460 25.550 54.460 23.390 56.000 23.390 56.000 25.550 ;
      POLYGON 58.030 25.550 58.030 23.690 57.190 23.690 57.190 25.550 56.840 25.550 56.840 23.390 58.380 23.390 58.380 25.550 ;
      POLYGON 27.090 25.550 27.090 23.690 26.250 23.690 26.250 25.550 25.900 25.550 25.900 23.390 27.440 23.390 27.440 25.550 ;
      POLYGON 60.410 25.550 60.410 23.690 59.570 23.690 59.570 25.550 59.220 25.550 59.220 23.390 60.760 23.390 60.760 25.550 ;
      POLYGON 62.790 25.550 62.790 23.690 61.950 23.690 61.950 25.550 61.600 25.550 61.600 23.390 63.140 23.390 63.140 25.550 ;
      POLYGON 65.170 25.550 65.170 23.690 64.330 23.690 64.330 25.550 63.980 25.550 63.980 23.390 65.520 23.390 65.520 25.550 ;
      RECT 66.360 23.390 66.710 25.550 ;
      POLYGON 31.850 25.550 31.850 23.690 31.010 23.690 31.010 25.550 30.660 25.550 30.660 23.390 32.200 23.390 32.200 25.550 ;
      POLYGON 73.030 25.550 73.030 23.690 72.190 23.690 72.190 25.550 71.840 25.550 71.840 23.390 73.380 23.390 73.380 25.550 ;
      POLYGON 34.230 25.550 34.230 23.690 33.390 23.690 33.390 25.550 33.040 25.550 33.040 23.390 34.580 23.390 34.580 25.550 ;
      RECT 70.650 23.390 71.000 25.550 ;
      RECT 74.220 23.390 74.570 25.550 ;
      RECT 5.670 23.390 6.020 25.550 ;
      POLYGON 8.050 25.550 8.050 23.690 7.210 23.690 7.210 25.550 6.860 25.550 6.860 23.390 8.400 23.390 8.400 25.550 ;
      POLYGON 41.370 25.550 41.370 23.690 40.530 23.690 40.530 25.550 40.180 25.550 40.180 23.390 41.720 23.390 41.720 25.550 ;
      POLYGON 12.810 25.550 12.810 23.690 11.970 23.690 11.970 25.550 11.620 25.550 11.620 23.390 13.160 23.390 13.160 25.550 ;
      POLYGON 38.990 25.550 38.990 23.690 38.150 23.690 38.150 25.550 37.800 25.550 37.800 23.390 39.340 23.390 39.340 25.550 ;
      POLYGON 10.430 25.550 10.430 23.690 9.590 23.690 9.590 25.550 9.240 25.550 9.240 23.390 10.780 23.390 10.780 25.550 ;
      POLYGON 36.610 25.550 36.610 23.690 35.770 23.690 35.770 25.550 35.420 25.550 35.420 23.390 36.960 23.390 36.960 25.550 ;
      POLYGON 118.580 0.370 118.580 8.220 86.230 8.220 86.230 7.890 118.250 7.890 118.250 0.700 86.560 0.700 86.560 7.890 86.230 7.890 86.230 0.370 ;
      POLYGON 81.990 4.370 81.990 8.220 79.450 8.220 79.450 7.890 81.660 7.890 81.660 4.700 79.780 4.700 79.780 7.890 79.450 7.890 79.450 4.370 ;
      POLYGON 68.430 4.370 68.430 8.220 65.890 8.220 65.890 7.890 68.100 7.890 68.100 4.700 66.220 4.700 66.220 7.890 65.890 7.890 65.890 4.370 ;
      RECT 86.820 6.860 87.170 7.030 ;
      RECT 66.480 6.860 66.830 7.030 ;
      RECT 80.040 6.860 80.390 7.030 ;
      RECT 80.990 5.625 81.160 6.635 ;
      RECT 80.560 5.625 80.730 6.635 ;
      RECT 67.430 5.625 67.600 6.635 ;
      RECT 67.000 5.625 67.170 6.635 ;
      RECT 108.130 1.755 108.300 6.505 ;
      RECT 99.310 1.755 99.480 6.505 ;
      RECT 99.940 1.755 100.110 6.505 ;
      RECT 101.200 1.755 101.370 6.505 ;
      RECT 101.830 1.755 102.000 6.505 ;
      RECT 102.460 1.755 102.630 6.505 ;
      RECT 103.090 1.755 103.260 6.505 ;
      RECT 103.720 1.755 103.890 6.505 ;
      RECT 104.350 1.755 104.520 6.505 ;
      RECT 104.980 1.755 105.150 6.505 ;
      RECT 105.610 1.755 105.780 6.505 ;
      RECT 106.240 1.755 106.410 6.505 ;
      RECT 106.870 1.755 107.040 6.505 ;
      RECT 107.500 1.755 107.670 6.505 ;
      RECT 100.570 1.755 100.740 6.505 ;
      RECT 108.760 1.755 108.930 6.505 ;
      RECT 109.390 1.755 109.560 6.505 ;
      RECT 110.020 1.755 110.190 6.505 ;
      RECT 110.650 1.755 110.820 6.505 ;
      RECT 111.280 1.755 111.450 6.505 ;
      RECT 111.910 1.755 112.080 6.505 ;
      RECT 112.540 1.755 112.710 6.505 ;
      RECT 113.170 1.755 113.340 6.505 ;
      RECT 113.800 1.755 113.970 6.505 ;
      RECT 114.430 1.755 114.600 6.505 ;
      RECT 115.060 1.755 115.230 6.505 ;
      RECT 115.690 1.755 115.860 6.505 ;
      RECT 98.050 1.755 98.220 6.505 ;
      RECT 117.580 1.755 117.750 6.505 ;
      RECT 116.950 1.755 117.120 6.505 ;
      RECT 116.320 1.755 116.490 6.505 ;
      RECT 87.340 1.755 87.510 6.505 ;
      RECT 87.970 1.755 88.140 6.505 ;
      RECT 88.600 1.755 88.770 6.505 ;
      RECT 89.230 1.755 89.400 6.505 ;
      RECT 89.860 1.755 90.030 6.505 ;
      RECT 90.490 1.755 90.660 6.505 ;
      RECT 91.120 1.755 91.290 6.505 ;
      RECT 91.750 1.755 91.920 6.505 ;
      RECT 93.010 1.755 93.180 6.505 ;
      RECT 92.380 1.755 92.550 6.505 ;
      RECT 93.640 1.755 93.810 6.505 ;
      RECT 94.270 1.755 94.440 6.505 ;
      RECT 94.900 1.755 95.070 6.505 ;
      RECT 95.530 1.755 95.700 6.505 ;
      RECT 96.160 1.755 96.330 6.505 ;
      RECT 96.790 1.755 96.960 6.505 ;
      RECT 97.420 1.755 97.590 6.505 ;
      RECT 98.680 1.755 98.850 6.505 ;
      POLYGON 72.670 8.220 72.670 4.700 73.000 4.700 73.000 7.890 74.880 7.890 74.880 4.700 73.000 4.700 72.670 4.700 72.670 4.370 75.210 4.370 75.210 8.220 ;
      RECT 73.260 6.860 73.610 7.030 ;
      RECT 73.780 5.625 73.950 6.635 ;
      RECT 74.210 5.625 74.380 6.635 ;
      POLYGON 13.845 8.345 13.845 1.825 14.175 1.825 14.175 8.015 17.905 8.015 17.905 1.825 14.175 1.825 13.845 1.825 13.845 1.495 18.235 1.495 18.235 8.345 ;
      RECT 14.435 6.985 14.785 7.155 ;
      RECT 14.955 2.890 15.125 6.620 ;
      RECT 17.235 2.890 17.405 6.620 ;
      POLYGON 2.445 8.345 2.445 1.265 2.775 1.265 2.775 8.015 9.525 8.015 9.525 1.265 2.775 1.265 2.445 1.265 2.445 0.935 9.855 0.935 9.855 8.345 ;
      POLYGON 3.465 7.325 3.465 2.285 3.795 2.285 3.795 6.995 8.505 6.995 8.505 2.285 3.795 2.285 3.465 2.285 3.465 1.955 8.835 1.955 8.835 7.325 ;
      RECT 4.500 2.990 7.800 6.290 ;
      POLYGON 22.225 8.345 22.225 0.825 22.555 0.825 22.555 8.015 61.445 8.015 61.445 0.825 22.555 0.825 22.225 0.825 22.225 0.495 61.775 0.495 61.775 8.345 ;
      RECT 22.815 6.985 23.165 7.155 ;
      RECT 36.595 1.880 36.765 6.630 ;
      RECT 55.315 1.880 55.485 6.630 ;
      RECT 54.535 1.880 54.705 6.630 ;
      RECT 37.375 1.880 37.545 6.630 ;
      RECT 46.735 1.880 46.905 6.630 ;
      RECT 56.095 1.880 56.265 6.630 ;
      RECT 38.155 1.880 38.325 6.630 ;
      RECT 56.875 1.880 57.045 6.630 ;
      RECT 38.935 1.880 39.105 6.630 ;
      RECT 57.655 1.880 57.825 6.630 ;
      RECT 39.715 1.880 39.885 6.630 ;
      RECT 58.435 1.880 58.605 6.630 ;
      RECT 40.495 1.880 40.665 6.630 ;
      RECT 59.215 1.880 59.385 6.630 ;
      RECT 41.275 1.880 41.445 6.630 ;
      RECT 59.995 1.880 60.165 6.630 ;
      RECT 42.055 1.880 42.225 6.630 ;
      RECT 60.775 1.880 60.945 6.630 ;
      RECT 42.835 1.880 43.005 6.630 ;
      RECT 43.615 1.880 43.785 6.630 ;
      RECT 44.395 1.880 44.565 6.630 ;
      RECT 45.175 1.880 45.345 6.630 ;
      RECT 45.955 1.880 46.125 6.630 ;
      RECT 49.075 1.880 49.245 6.630 ;
      RECT 23.335 1.880 23.505 6.630 ;
      RECT 47.515 1.880 47.685 6.630 ;
      RECT 24.115 1.880 24.285 6.630 ;
      RECT 24.895 1.880 25.065 6.630 ;
      RECT 25.675 1.880 25.845 6.630 ;
      RECT 26.455 1.880 26.625 6.630 ;
      RECT 27.235 1.880 27.405 6.630 ;
      RECT 28.015 1.880 28.185 6.630 ;
      RECT 28.795 1.880 28.965 6.630 ;
      RECT 48.295 1.880 48.465 6.630 ;
      RECT 29.575 1.880 29.745 6.630 ;
      RECT 35.815 1.880 35.985 6.630 ;
      RECT 30.355 1.880 30.525 6.630 ;
      RECT 49.855 1.880 50.025 6.630 ;
      RECT 31.135 1.880 31.305 6.630 ;
      RECT 31.915 1.880 32.085 6.630 ;
      RECT 50.635 1.880 50.805 6.630 ;
      RECT 32.695 1.880 32.865 6.630 ;
      RECT 51.415 1.880 51.585 6.630 ;
      RECT 33.475 1.880 33.645 6.630 ;
      RECT 52.195 1.880 52.365 6.630 ;
      RECT 34.255 1.880 34.425 6.630 ;
      RECT 52.975 1.880 53.145 6.630 ;
      RECT 35.035 1.880 35.205 6.630 ;
      RECT 53.755 1.880 53.925 6.630 ;
    LAYER met1 ;
      RECT 4.190 23.590 4.600 107.510 ;
      RECT 14.010 23.525 14.340 23.855 ;
      RECT 21.150 23.525 21.480 23.855 ;
      RECT 47.330 23.525 47.660 23.855 ;
      RECT 18.770 23.525 19.100 23.855 ;
      RECT 66.370 23.525 66.700 23.855 ;
      RECT 5.680 23.525 6.010 23.855 ;
      RECT 74.230 23.525 74.560 23.855 ;
      RECT 70.660 23.525 70.990 23.855 ;
      POLYGON 9.975 0.815 9.975 8.465 2.325 8.465 2.325 8.055 9.565 8.055 9.565 1.225 2.735 1.225 2.735 8.055 2.325 8.055 2.325 0.815 ;
      POLYGON 118.700 0.250 118.700 8.340 86.110 8.340 86.110 7.930 118.290 7.930 118.290 0.660 86.520 0.660 86.520 7.930 86.110 7.930 86.110 0.250 ;
      POLYGON 68.550 4.250 68.550 8.340 65.770 8.340 65.770 7.930 68.140 7.930 68.140 4.660 66.180 4.660 66.180 7.930 65.770 7.930 65.770 4.250 ;
      POLYGON 75.330 4.250 75.330 8.340 72.550 8.340 72.550 7.930 74.920 7.930 74.920 4.660 72.960 4.660 72.960 7.930 72.550 7.930 72.550 4.250 ;
      POLYGON 82.110 4.250 82.110 8.340 79.330 8.340 79.330 7.930 81.700 7.930 81.700 4.660 79.740 4.660 79.740 7.930 79.330 7.930 79.330 4.250 ;
      POLYGON 87.940 1.825 88.170 1.825 88.170 7.310 89.200 7.310 89.200 1.825 89.430 1.825 89.430 7.310 90.460 7.310 90.460 1.825 90.690 1.825 90.690 7.310 91.720 7.310 91.720 1.825 91.950 1.825 91.950 7.310 92.980 7.310 92.980 1.825 93.210 1.825 93.210 7.310 94.240 7.310 94.240 1.825 94.470 1.825 94.470 7.310 95.500 7.310 95.500 1.825 95.730 1.825 95.730 7.310 96.760 7.310 96.760 1.825 96.990 1.825 96.990 7.310 98.020 7.310 98.020 1.825 98.250 1.825 98.250 7.310 99.280 7.310 99.280 1.825 99.510 1.825 99.510 7.310 100.540 7.310 100.540 1.825 100.770 1.825 100.770 7.310 101.800 7.310 101.800 1.825 102.030 1.825 102.030 7.310 103.060 7.310 103.060 1.825 103.290 1.825 103.290 7.310 104.320 7.310 104.320 1.825 104.550 1.825 104.550 7.310 105.580 7.310 105.580 1.825 105.810 1.825 105.810 7.310 106.840 7.310 106.840 1.825 107.070 1.825 107.070 7.310 108.100 7.310 108.100 1.825 108.330 1.825 108.330 7.310 109.360 7.310 109.360 1.825 109.590 1.825 109.590 7.310 110.620 7.310 110.620 1.825 110.850 1.825 110.850 7.310 111.880 7.310 111.880 1.825 112.110 1.825 112.110 7.310 113.140 7.310 113.140 1.825 113.370 1.825 113.370 7.310 114.400 7.310 114.400 1.825 114.630 1.825 114.630 7.310 115.660 7.310 115.660 1.825 115.890 1.825 115.890 7.310 116.920 7.310 116.920 1.825 117.150 1.825 117.150 7.630 87.940 7.630 ;
      POLYGON 67.355 7.310 67.400 7.310 67.400 5.625 67.630 5.625 67.630 7.310 67.675 7.310 67.675 7.630 67.355 7.630 ;
      POLYGON 80.915 7.310 80.960 7.310 80.960 5.625 81.190 5.625 81.190 7.310 81.235 7.310 81.235 7.630 80.915 7.630 ;
      POLYGON 74.135 7.310 74.180 7.310 74.180 5.625 74.410 5.625 74.410 7.310 74.455 7.310 74.455 7.630 74.135 7.630 ;
      POLYGON 87.180 6.785 87.190 6.785 87.190 7.105 87.180 7.105 87.180 7.120 86.830 7.120 86.830 6.770 87.180 6.770 ;
      RECT 73.270 6.770 73.620 7.120 ;
      RECT 66.490 6.770 66.840 7.120 ;
      RECT 80.050 6.770 80.400 7.120 ;
      POLYGON 8.955 1.835 8.955 7.445 3.345 7.445 3.345 7.035 8.545 7.035 8.545 2.245 3.755 2.245 3.755 7.035 3.345 7.035 3.345 1.835 ;
      POLYGON 80.805 5.280 80.760 5.280 80.760 6.635 80.530 6.635 80.530 5.280 80.485 5.280 80.485 4.960 80.805 4.960 ;
      POLYGON 67.245 5.280 67.200 5.280 67.200 6.635 66.970 6.635 66.970 5.280 66.925 5.280 66.925 4.960 67.245 4.960 ;
      POLYGON 74.025 5.280 73.980 5.280 73.980 6.635 73.750 6.635 73.750 5.280 73.705 5.280 73.705 4.960 74.025 4.960 ;
      POLYGON 117.550 6.435 117.550 1.280 116.520 1.280 116.520 6.435 116.290 6.435 116.290 1.280 115.260 1.280 115.260 6.435 115.030 6.435 115.030 1.280 114.000 1.280 114.000 6.435 113.770 6.435 113.770 1.280 112.740 1.280 112.740 6.435 112.510 6.435 112.510 1.280 111.480 1.280 111.480 6.435 111.250 6.435 111.250 1.280 110.220 1.280 110.220 6.435 109.990 6.435 109.990 1.280 108.960 1.280 108.960 6.435 108.730 6.435 108.730 1.280 107.700 1.280 107.700 6.435 107.470 6.435 107.470 1.280 106.440 1.280 106.440 6.435 106.210 6.435 106.210 1.280 105.180 1.280 105.180 6.435 104.950 6.435 104.950 1.280 103.920 1.280 103.920 6.435 103.690 6.435 103.690 1.280 102.660 1.280 102.660 6.435 102.430 6.435 102.430 1.280 101.400 1.280 101.400 6.435 101.170 6.435 101.170 1.280 100.140 1.280 100.140 6.435 99.910 6.435 99.910 1.280 98.880 1.280 98.880 6.435 98.650 6.435 98.650 1.280 97.620 1.280 97.620 6.435 97.390 6.435 97.390 1.280 96.360 1.280 96.360 6.435 96.130 6.435 96.130 1.280 95.100 1.280 95.100 6.435 94.870 6.435 94.870 1.280 93.840 1.280 93.840 6.435 93.610 6.435 93.610 1.280 92.580 1.280 92.580 6.435 92.350 6.435 92.350 1.280 91.320 1.280 91.320 6.435 91.090 6.435 91.090 1.280 90.060 1.280 90.060 6.435 89.830 6.435 89.830 1.280 88.800 1.280 88.800 6.435 88.570 6.435 88.570 1.280 87.540 1.280 87.540 6.435 87.310 6.435 87.310 0.960 117.780 0.960 117.780 6.435 ;
      RECT 4.650 3.140 7.650 6.140 ;
      POLYGON 13.725 8.465 13.725 1.785 14.135 1.785 14.135 8.055 17.945 8.055 17.945 1.785 14.135 1.785 13.725 1.785 13.725 1.375 18.355 1.375 18.355 8.465 ;
      POLYGON 17.160 7.435 17.205 7.435 17.205 2.990 17.435 2.990 17.435 7.435 17.480 7.435 17.480 7.755 17.160 7.755 ;
      RECT 14.445 6.895 14.795 7.245 ;
      POLYGON 15.200 2.405 15.155 2.405 15.155 6.520 14.925 6.520 14.925 2.405 14.880 2.405 14.880 2.085 15.200 2.085 ;
      POLYGON 22.105 8.465 22.105 0.785 22.515 0.785 22.515 8.055 61.485 8.055 61.485 0.785 22.515 0.785 22.105 0.785 22.105 0.375 61.895 0.375 61.895 8.465 ;
      POLYGON 24.085 1.950 24.315 1.950 24.315 7.435 25.645 7.435 25.645 1.950 25.875 1.950 25.875 7.435 27.205 7.435 27.205 1.950 27.435 1.950 27.435 7.435 28.765 7.435 28.765 1.950 28.995 1.950 28.995 7.435 30.325 7.435 30.325 1.950 30.555 1.950 30.555 7.435 31.885 7.435 31.885 1.950 32.115 1.950 32.115 7.435 33.445 7.435 33.445 1.950 33.675 1.950 33.675 7.435 35.005 7.435 35.005 1.950 35.235 1.950 35.235 7.435 36.565 7.435 36.565 1.950 36.795 1.950 36.795 7.435 38.125 7.435 38.125 1.950 38.355 1.950 38.355 7.435 39.685 7.435 39.685 1.950 39.915 1.950 39.915 7.435 41.245 7.435 41.245 1.950 41.475 1.950 41.475 7.435 42.805 7.435 42.805 1.950 43.035 1.950 43.035 7.435 44.365 7.435 44.365 1.950 44.595 1.950 44.595 7.435 45.925 7.435 45.925 1.950 46.155 1.950 46.155 7.435 47.485 7.435 47.485 1.950 47.715 1.950 47.715 7.435 49.045 7.435 49.045 1.950 49.275 1.950 49.275 7.435 50.605 7.435 50.605 1.950 50.835 1.950 50.835 7.435 52.165 7.435 52.165 1.950 52.395 1.950 52.395 7.435 53.725 7.435 53.725 1.950 53.955 1.950 53.955 7.435 55.285 7.435 55.285 1.950 55.515 1.950 55.515 7.435 56.845 7.435 56.845 1.950 57.075 1.950 57.075 7.435 58.405 7.435 58.405 1.950 58.635 1.950 58.635 7.435 59.965 7.435 59.965 1.950 60.195 1.950 60.195 7.755 24.085 7.755 ;
      POLYGON 23.175 6.910 23.185 6.910 23.185 7.230 23.175 7.230 23.175 7.245 22.825 7.245 22.825 6.895 23.175 6.895 ;
      POLYGON 60.745 6.560 60.745 1.405 59.415 1.405 59.415 6.560 59.185 6.560 59.185 1.405 57.855 1.405 57.855 6.560 57.625 6.560 57.625 1.405 56.295 1.405 56.295 6.560 56.065 6.560 56.065 1.405 54.735 1.405 54.735 6.560 54.505 6.560 54.505 1.405 53.175 1.405 53.175 6.560 52.945 6.560 52.945 1.405 51.615 1.405 51.615 6.560 51.385 6.560 51.385 1.405 50.055 1.405 50.055 6.560 49.825 6.560 49.825 1.405 48.495 1.405 48.495 6.560 48.265 6.560 48.265 1.405 46.935 1.405 46.935 6.560 46.705 6.560 46.705 1.405 45.375 1.405 45.375 6.560 45.145 6.560 45.145 1.405 43.815 1.405 43.815 6.560 43.585 6.560 43.585 1.405 42.255 1.405 42.255 6.560 42.025 6.560 42.025 1.405 40.695 1.405 40.695 6.560 40.465 6.560 40.465 1.405 39.135 1.405 39.135 6.560 38.905 6.560 38.905 1.405 37.575 1.405 37.575 6.560 37.345 6.560 37.345 1.405 36.015 1.405 36.015 6.560 35.785 6.560 35.785 1.405 34.455 1.405 34.455 6.560 34.225 6.560 34.225 1.405 32.895 1.405 32.895 6.560 32.665 6.560 32.665 1.405 31.335 1.405 31.335 6.560 31.105 6.560 31.105 1.405 29.775 1.405 29.775 6.560 29.545 6.560 29.545 1.405 28.215 1.405 28.215 6.560 27.985 6.560 27.985 1.405 26.655 1.405 26.655 6.560 26.425 6.560 26.425 1.405 25.095 1.405 25.095 6.560 24.865 6.560 24.865 1.405 23.535 1.405 23.535 6.560 23.305 6.560 23.305 1.085 60.975 1.085 60.975 6.560 ;
    LAYER met2 ;
      RECT 4.210 23.905 4.580 24.275 ;
      RECT 74.210 23.505 74.580 23.875 ;
      RECT 5.660 23.505 6.030 23.875 ;
      RECT 13.990 23.505 14.360 23.875 ;
      RECT 18.750 23.505 19.120 23.875 ;
      RECT 70.640 23.505 71.010 23.875 ;
      RECT 66.350 23.505 66.720 23.875 ;
      RECT 47.310 23.505 47.680 23.875 ;
      RECT 21.130 23.505 21.500 23.875 ;
      RECT 1.000 20.890 90.170 21.290 ;
      RECT 13.975 19.890 75.500 20.290 ;
      RECT 18.735 18.890 82.180 19.290 ;
      RECT 21.115 17.890 81.280 18.290 ;
      RECT 1.000 16.890 65.820 17.290 ;
      RECT 1.000 15.890 72.750 16.290 ;
      RECT 1.000 14.890 80.380 15.290 ;
      RECT 14.900 13.890 47.695 14.290 ;
      RECT 17.100 12.890 87.230 13.290 ;
      RECT 22.825 11.890 66.735 12.290 ;
      RECT 6.550 10.890 25.405 11.290 ;
      RECT 1.000 9.890 88.340 10.290 ;
      RECT 17.115 7.410 17.485 7.780 ;
      RECT 24.100 7.410 24.470 7.780 ;
      RECT 87.955 7.285 88.325 7.655 ;
      RECT 80.895 7.285 81.265 7.655 ;
      RECT 67.335 7.285 67.705 7.655 ;
      POLYGON 73.635 7.655 73.265 7.655 73.265 7.285 73.635 7.285 73.635 7.310 74.455 7.310 74.455 7.630 73.635 7.630 ;
      RECT 22.840 6.885 23.210 7.255 ;
      POLYGON 14.915 6.885 15.285 6.885 15.285 7.255 14.915 7.255 14.915 7.230 14.460 7.230 14.460 6.910 14.915 6.910 ;
      POLYGON 80.365 6.785 80.385 6.785 80.385 7.105 80.365 7.105 80.365 7.130 79.995 7.130 79.995 6.760 80.365 6.760 ;
      RECT 86.845 6.760 87.215 7.130 ;
      POLYGON 72.735 7.105 72.735 7.130 72.365 7.130 72.365 6.760 72.735 6.760 72.735 6.785 73.605 6.785 73.605 7.105 ;
      POLYGON 65.805 7.105 65.805 7.130 65.435 7.130 65.435 6.760 65.805 6.760 65.805 6.785 66.825 6.785 66.825 7.105 ;
      POLYGON 75.115 4.935 75.485 4.935 75.485 5.305 75.115 5.305 75.115 5.280 73.705 5.280 73.705 4.960 75.115 4.960 ;
      POLYGON 81.795 4.935 82.165 4.935 82.165 5.305 81.795 5.305 81.795 5.280 80.485 5.280 80.485 4.960 81.795 4.960 ;
      POLYGON 66.925 4.960 68.235 4.960 68.235 4.935 68.605 4.935 68.605 5.305 68.235 5.305 68.235 5.280 66.925 5.280 ;
      RECT 6.565 4.455 6.935 4.825 ;
      POLYGON 73.780 4.295 76.015 4.295 76.015 4.270 76.385 4.270 76.385 4.640 76.015 4.640 76.015 4.615 73.780 4.615 ;
      POLYGON 69.135 4.270 69.505 4.270 69.505 4.640 69.135 4.640 69.135 4.615 67.000 4.615 67.000 4.295 69.135 4.295 ;
      POLYGON 79.465 4.640 79.095 4.640 79.095 4.270 79.465 4.270 79.465 4.295 80.880 4.295 80.880 4.615 79.465 4.615 ;
      POLYGON 15.815 2.060 16.185 2.060 16.185 2.430 15.815 2.430 15.815 2.405 14.880 2.405 14.880 2.085 15.815 2.085 ;
      RECT 7.470 1.855 7.840 2.225 ;
      POLYGON 13.435 1.740 13.435 1.765 13.065 1.765 13.065 1.395 13.435 1.395 13.435 1.420 16.200 1.420 16.200 1.740 ;
      RECT 25.020 1.060 25.390 1.430 ;
      RECT 88.875 0.935 89.245 1.305 ;
      RECT 2.750 0.835 3.120 1.205 ;
      RECT 25.930 0.395 26.300 0.765 ;
      RECT 89.785 0.270 90.155 0.640 ;
    LAYER met3 ;
      RECT 4.145 9.840 4.645 24.340 ;
      RECT 5.595 20.840 6.095 23.940 ;
      RECT 74.145 12.840 74.645 23.940 ;
      RECT 70.575 20.840 71.075 23.940 ;
      RECT 66.285 11.840 66.785 23.940 ;
      RECT 47.245 13.840 47.745 23.940 ;
      RECT 21.065 17.840 21.565 23.940 ;
      RECT 18.685 18.840 19.185 23.940 ;
      RECT 13.925 19.840 14.425 23.940 ;
      RECT 89.720 0.205 90.220 21.340 ;
      RECT 68.170 4.870 68.670 21.340 ;
      RECT 69.070 4.205 69.570 21.340 ;
      RECT 75.950 4.205 76.450 21.340 ;
      RECT 79.030 4.205 79.530 21.340 ;
      RECT 88.810 0.870 89.310 21.340 ;
      RECT 75.050 4.870 75.550 20.340 ;
      RECT 67.270 7.220 67.770 20.340 ;
      RECT 81.730 4.870 82.230 19.340 ;
      RECT 73.200 7.220 73.700 19.340 ;
      RECT 80.830 7.220 81.330 18.340 ;
      RECT 65.370 6.695 65.870 17.340 ;
      RECT 72.300 6.695 72.800 16.340 ;
      RECT 79.930 6.695 80.430 15.340 ;
      RECT 14.850 6.820 15.350 14.340 ;
      RECT 86.780 6.695 87.280 13.340 ;
      RECT 17.050 7.345 17.550 13.340 ;
      RECT 22.775 6.820 23.275 12.340 ;
      RECT 24.035 7.345 24.535 12.340 ;
      RECT 24.955 0.995 25.455 11.340 ;
      RECT 6.500 4.390 7.000 11.340 ;
      RECT 15.750 1.995 16.250 11.340 ;
      RECT 7.405 1.790 7.905 10.340 ;
      RECT 25.865 0.330 26.365 10.340 ;
      RECT 87.890 7.220 88.390 10.340 ;
      RECT 13.000 1.330 13.500 10.340 ;
      RECT 2.685 0.770 3.185 10.340 ;
  END
END shunt_limiter
END LIBRARY
