VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO shunt_limiter
  CLASS BLOCK ;
  FOREIGN shunt_limiter ;
  ORIGIN 2.200 8.590 ;
  SIZE 84.560 BY 107.010 ;
  SYMMETRY X Y ;
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 13.890 1.000 14.290 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 14.890 1.000 15.290 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 15.890 1.000 16.290 ;
    END
  END TRIM2
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 19.890 1.000 20.290 ;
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
  OBS
    LAYER li1 ;
      POLYGON 36.610 104.550 36.960 104.550 36.960 106.410 37.800 106.410 37.800 104.550 38.150 104.550 38.150 106.710 36.610 106.710 ;
      POLYGON 43.750 106.710 43.750 104.550 44.100 104.550 44.100 106.410 44.940 106.410 44.940 104.550 45.290 104.550 45.290 106.710 ;
      POLYGON 46.130 106.710 46.130 104.550 46.480 104.550 46.480 106.410 47.320 106.410 47.320 104.550 47.670 104.550 47.670 106.710 ;
      POLYGON 41.370 104.550 41.720 104.550 41.720 106.410 42.560 106.410 42.560 104.550 42.910 104.550 42.910 106.710 41.370 106.710 ;
      POLYGON 58.030 104.550 58.380 104.550 58.380 106.410 59.220 106.410 59.220 104.550 59.570 104.550 59.570 106.710 58.030 106.710 ;
      POLYGON 38.990 104.550 39.340 104.550 39.340 106.410 40.180 106.410 40.180 104.550 40.530 104.550 40.530 106.710 38.990 106.710 ;
      POLYGON 55.650 104.550 56.000 104.550 56.000 106.410 56.840 106.410 56.840 104.550 57.190 104.550 57.190 106.710 55.650 106.710 ;
      POLYGON 34.230 104.550 34.580 104.550 34.580 106.410 35.420 106.410 35.420 104.550 35.770 104.550 35.770 106.710 34.230 106.710 ;
      POLYGON 60.410 104.550 60.760 104.550 60.760 106.410 61.600 106.410 61.600 104.550 61.950 104.550 61.950 106.710 60.410 106.710 ;
      POLYGON 31.850 104.550 32.200 104.550 32.200 106.410 33.040 106.410 33.040 104.550 33.390 104.550 33.390 106.710 31.850 106.710 ;
      POLYGON 29.470 106.710 29.470 104.550 29.820 104.550 29.820 106.410 30.660 106.410 30.660 104.550 31.010 104.550 31.010 106.710 ;
      POLYGON 53.270 104.550 53.620 104.550 53.620 106.410 54.460 106.410 54.460 104.550 54.810 104.550 54.810 106.710 53.270 106.710 ;
      POLYGON 62.790 106.710 62.790 104.550 63.140 104.550 63.140 106.410 63.980 106.410 63.980 104.550 64.330 104.550 64.330 106.710 ;
      POLYGON 65.170 106.710 65.170 104.550 65.520 104.550 65.520 106.410 66.360 106.410 66.360 104.550 66.710 104.550 66.710 106.710 ;
      POLYGON 50.890 104.550 51.240 104.550 51.240 106.410 52.080 106.410 52.080 104.550 52.430 104.550 52.430 106.710 50.890 106.710 ;
      POLYGON 67.550 106.710 67.550 104.550 67.900 104.550 67.900 106.410 68.740 106.410 68.740 104.550 69.090 104.550 69.090 106.710 ;
      POLYGON 69.930 106.710 69.930 104.550 70.280 104.550 70.280 106.410 71.120 106.410 71.120 104.550 71.470 104.550 71.470 106.710 ;
      POLYGON 72.310 106.710 72.310 104.550 72.660 104.550 72.660 106.410 73.500 106.410 73.500 104.550 73.850 104.550 73.850 106.710 ;
      POLYGON 74.690 106.710 74.690 104.550 75.040 104.550 75.040 106.410 75.880 106.410 75.880 104.550 76.230 104.550 76.230 106.710 ;
      POLYGON 48.510 104.550 48.860 104.550 48.860 106.410 49.700 106.410 49.700 104.550 50.050 104.550 50.050 106.710 48.510 106.710 ;
      POLYGON 77.070 106.710 77.070 104.550 77.420 104.550 77.420 106.410 78.260 106.410 78.260 104.550 78.610 104.550 78.610 106.710 ;
      POLYGON 8.050 106.710 8.050 104.550 8.400 104.550 8.400 106.410 9.240 106.410 9.240 104.550 9.590 104.550 9.590 106.710 ;
      POLYGON 12.810 104.550 13.160 104.550 13.160 106.410 14.000 106.410 14.000 104.550 14.350 104.550 14.350 106.710 12.810 106.710 ;
      POLYGON 5.670 106.710 5.670 104.550 6.020 104.550 6.020 106.410 6.860 106.410 6.860 104.550 7.210 104.550 7.210 106.710 ;
      POLYGON 10.430 104.550 10.780 104.550 10.780 106.410 11.620 106.410 11.620 104.550 11.970 104.550 11.970 106.710 10.430 106.710 ;
      POLYGON 15.190 106.710 15.190 104.550 15.540 104.550 15.540 106.410 16.380 106.410 16.380 104.550 16.730 104.550 16.730 106.710 ;
      POLYGON 82.550 106.710 82.550 104.550 82.900 104.550 82.900 106.410 83.740 106.410 83.740 104.550 84.090 104.550 84.090 106.710 ;
      POLYGON 22.330 106.710 22.330 104.550 22.680 104.550 22.680 106.410 23.520 106.410 23.520 104.550 23.870 104.550 23.870 106.710 ;
      POLYGON 27.090 106.710 27.090 104.550 27.440 104.550 27.440 106.410 28.280 106.410 28.280 104.550 28.630 104.550 28.630 106.710 ;
      POLYGON 24.710 106.710 24.710 104.550 25.060 104.550 25.060 106.410 25.900 106.410 25.900 104.550 26.250 104.550 26.250 106.710 ;
      POLYGON 19.950 106.710 19.950 104.550 20.300 104.550 20.300 106.410 21.140 106.410 21.140 104.550 21.490 104.550 21.490 106.710 ;
      POLYGON 17.570 106.710 17.570 104.550 17.920 104.550 17.920 106.410 18.760 106.410 18.760 104.550 19.110 104.550 19.110 106.710 ;
      RECT 4.310 22.630 4.480 106.470 ;
      POLYGON 12.810 24.550 12.810 22.690 11.970 22.690 11.970 24.550 11.620 24.550 11.620 22.390 13.160 22.390 13.160 24.550 ;
      POLYGON 24.710 24.550 24.710 22.690 23.870 22.690 23.870 24.550 23.520 24.550 23.520 22.390 25.060 22.390 25.060 24.550 ;
      POLYGON 22.330 24.550 22.330 22.690 21.490 22.690 21.490 24.550 21.140 24.550 21.140 22.390 22.680 22.390 22.680 24.550 ;
      POLYGON 65.170 24.550 65.170 22.690 64.330 22.690 64.330 24.550 63.980 24.550 63.980 22.390 65.520 22.390 65.520 24.550 ;
      POLYGON 19.950 24.550 19.950 22.690 19.110 22.690 19.110 24.550 18.760 24.550 18.760 22.390 20.300 22.390 20.300 24.550 ;
      POLYGON 67.550 24.550 67.550 22.690 66.710 22.690 66.710 24.550 66.360 24.550 66.360 22.390 67.900 22.390 67.900 24.550 ;
      POLYGON 17.570 24.550 17.570 22.690 16.730 22.690 16.730 24.550 16.380 24.550 16.380 22.390 17.920 22.390 17.920 24.550 ;
      POLYGON 15.190 24.550 15.190 22.690 14.350 22.690 14.350 24.550 14.000 24.550 14.000 22.390 15.540 22.390 15.540 24.550 ;
      RECT 78.260 22.390 78.610 24.550 ;
      POLYGON 53.270 24.550 53.270 22.690 52.430 22.690 52.430 24.550 52.080 24.550 52.080 22.390 53.620 22.390 53.620 24.550 ;
      POLYGON 77.070 24.550 77.070 22.690 76.230 22.690 76.230 24.550 75.880 24.550 75.880 22.390 77.420 22.390 77.420 24.550 ;
      POLYGON 10.430 24.550 10.430 22.690 9.590 22.690 9.590 24.550 9.240 24.550 9.240 22.390 10.780 22.390 10.780 24.550 ;
      POLYGON 74.690 24.550 74.690 22.690 73.850 22.690 73.850 24.550 73.500 24.550 73.500 22.390 75.040 22.390 75.040 24.550 ;
      POLYGON 8.050 24.550 8.050 22.690 7.210 22.690 7.210 24.550 6.860 24.550 6.860 22.390 8.400 22.390 8.400 24.550 ;
      POLYGON 72.310 24.550 72.310 22.690 71.470 22.690 71.470 24.550 71.120 24.550 71.120 22.390 72.660 22.390 72.660 24.550 ;
      RECT 5.670 22.390 6.020 24.550 ;
      RECT 83.740 22.390 84.090 24.550 ;
      POLYGON 69.930 24.550 69.930 22.690 69.090 22.690 69.090 24.550 68.740 24.550 68.740 22.390 70.280 22.390 70.280 24.550 ;
      RECT 82.550 22.390 82.900 24.550 ;
      POLYGON 27.090 24.550 27.090 22.690 26.250 22.690 26.250 24.550 25.900 24.550 25.900 22.390 27.440 22.390 27.440 24.550 ;
      POLYGON 55.650 24.550 55.650 22.690 54.810 22.690 54.810 24.550 54.460 24.550 54.460 22.390 56.000 22.390 56.000 24.550 ;
      POLYGON 50.890 24.550 50.890 22.690 50.050 22.690 50.050 24.550 49.700 24.550 49.700 22.390 51.240 22.390 51.240 24.550 ;
      POLYGON 48.510 24.550 48.510 22.690 47.670 22.690 47.670 24.550 47.320 24.550 47.320 22.390 48.860 22.390 48.860 24.550 ;
      POLYGON 58.030 24.550 58.030 22.690 57.190 22.690 57.190 24.550 56.840 24.550 56.840 22.390 58.380 22.390 58.380 24.550 ;
      POLYGON 46.130 24.550 46.130 22.690 45.290 22.690 45.290 24.550 44.940 24.550 44.940 22.390 46.480 22.390 46.480 24.550 ;
      POLYGON 43.750 24.550 43.750 22.690 42.910 22.690 42.910 24.550 42.560 24.550 42.560 22.390 44.100 22.390 44.100 24.550 ;
      POLYGON 41.370 24.550 41.370 22.690 40.530 22.690 40.530 24.550 40.180 24.550 40.180 22.390 41.720 22.390 41.720 24.550 ;
      POLYGON 38.990 24.550 38.990 22.690 38.150 22.690 38.150 24.550 37.800 24.550 37.800 22.390 39.340 22.390 39.340 24.550 ;
      POLYGON 29.470 24.550 29.470 22.690 28.630 22.690 28.630 24.550 28.280 24.550 28.280 22.390 29.820 22.390 29.820 24.550 ;
      POLYGON 62.790 24.550 62.790 22.690 61.950 22.690 61.950 24.550 61.600 24.550 61.600 22.390 63.140 22.390 63.140 24.550 ;
      POLYGON 31.850 24.550 31.850 22.690 31.010 22.690 31.010 24.550 30.660 24.550 30.660 22.390 32.200 22.390 32.200 24.550 ;
      POLYGON 34.230 24.550 34.230 22.690 33.390 22.690 33.390 24.550 33.040 24.550 33.040 22.390 34.580 22.390 34.580 24.550 ;
      POLYGON 36.610 24.550 36.610 22.690 35.770 22.690 35.770 24.550 35.420 24.550 35.420 22.390 36.960 22.390 36.960 24.550 ;
      POLYGON 60.410 24.550 60.410 22.690 59.570 22.690 59.570 24.550 59.220 24.550 59.220 22.390 60.760 22.390 60.760 24.550 ;
      POLYGON 20.235 4.295 20.235 8.345 13.845 8.345 13.845 8.015 19.905 8.015 19.905 4.625 14.175 4.625 14.175 8.015 13.845 8.015 13.845 4.295 ;
      POLYGON 33.670 4.370 33.670 8.220 31.130 8.220 31.130 7.890 33.340 7.890 33.340 4.700 31.460 4.700 31.460 7.890 31.130 7.890 31.130 4.370 ;
      POLYGON 40.450 4.370 40.450 8.220 37.910 8.220 37.910 7.890 40.120 7.890 40.120 4.700 38.240 4.700 38.240 7.890 37.910 7.890 37.910 4.370 ;
      RECT 14.435 6.985 14.785 7.155 ;
      RECT 38.500 6.860 38.850 7.030 ;
      RECT 31.720 6.860 32.070 7.030 ;
      RECT 19.235 5.650 19.405 6.660 ;
      RECT 14.955 5.650 15.125 6.660 ;
      RECT 39.020 5.625 39.190 6.635 ;
      RECT 39.450 5.625 39.620 6.635 ;
      RECT 32.240 5.625 32.410 6.635 ;
      RECT 32.670 5.625 32.840 6.635 ;
      POLYGON 24.350 8.220 24.350 4.700 24.680 4.700 24.680 7.890 26.560 7.890 26.560 4.700 24.680 4.700 24.350 4.700 24.350 4.370 26.890 4.370 26.890 8.220 ;
      RECT 24.940 6.860 25.290 7.030 ;
      RECT 25.890 5.625 26.060 6.635 ;
      RECT 25.460 5.625 25.630 6.635 ;
      POLYGON 2.445 8.345 2.445 1.265 2.775 1.265 2.775 8.015 9.525 8.015 9.525 1.265 2.775 1.265 2.445 1.265 2.445 0.935 9.855 0.935 9.855 8.345 ;
      POLYGON 8.835 1.955 8.835 7.325 3.465 7.325 3.465 6.995 8.505 6.995 8.505 2.285 3.795 2.285 3.795 6.995 3.465 6.995 3.465 1.955 ;
      RECT 4.500 2.990 7.800 6.290 ;
      POLYGON 44.690 8.220 44.690 0.700 45.020 0.700 45.020 7.890 76.710 7.890 76.710 0.700 45.020 0.700 44.690 0.700 44.690 0.370 77.040 0.370 77.040 8.220 ;
      RECT 45.280 6.860 45.630 7.030 ;
      RECT 52.730 1.755 52.900 6.505 ;
      RECT 58.400 1.755 58.570 6.505 ;
      RECT 57.770 1.755 57.940 6.505 ;
      RECT 57.140 1.755 57.310 6.505 ;
      RECT 56.510 1.755 56.680 6.505 ;
      RECT 55.880 1.755 56.050 6.505 ;
      RECT 55.250 1.755 55.420 6.505 ;
      RECT 54.620 1.755 54.790 6.505 ;
      RECT 53.990 1.755 54.160 6.505 ;
      RECT 53.360 1.755 53.530 6.505 ;
      RECT 60.290 1.755 60.460 6.505 ;
      RECT 52.100 1.755 52.270 6.505 ;
      RECT 51.470 1.755 51.640 6.505 ;
      RECT 50.840 1.755 51.010 6.505 ;
      RECT 50.210 1.755 50.380 6.505 ;
      RECT 49.580 1.755 49.750 6.505 ;
      RECT 48.950 1.755 49.120 6.505 ;
      RECT 48.320 1.755 48.490 6.505 ;
      RECT 47.690 1.755 47.860 6.505 ;
      RECT 47.060 1.755 47.230 6.505 ;
      RECT 46.430 1.755 46.600 6.505 ;
      RECT 45.800 1.755 45.970 6.505 ;
      RECT 69.740 1.755 69.910 6.505 ;
      RECT 61.550 1.755 61.720 6.505 ;
      RECT 62.180 1.755 62.350 6.505 ;
      RECT 62.810 1.755 62.980 6.505 ;
      RECT 63.440 1.755 63.610 6.505 ;
      RECT 64.070 1.755 64.240 6.505 ;
      RECT 64.700 1.755 64.870 6.505 ;
      RECT 65.330 1.755 65.500 6.505 ;
      RECT 65.960 1.755 66.130 6.505 ;
      RECT 60.920 1.755 61.090 6.505 ;
      RECT 66.590 1.755 66.760 6.505 ;
      RECT 67.220 1.755 67.390 6.505 ;
      RECT 67.850 1.755 68.020 6.505 ;
      RECT 68.480 1.755 68.650 6.505 ;
      RECT 69.110 1.755 69.280 6.505 ;
      RECT 59.660 1.755 59.830 6.505 ;
      RECT 70.370 1.755 70.540 6.505 ;
      RECT 71.000 1.755 71.170 6.505 ;
      RECT 71.630 1.755 71.800 6.505 ;
      RECT 72.260 1.755 72.430 6.505 ;
      RECT 72.890 1.755 73.060 6.505 ;
      RECT 73.520 1.755 73.690 6.505 ;
      RECT 74.150 1.755 74.320 6.505 ;
      RECT 74.780 1.755 74.950 6.505 ;
      RECT 75.410 1.755 75.580 6.505 ;
      RECT 76.040 1.755 76.210 6.505 ;
      RECT 59.030 1.755 59.200 6.505 ;
    LAYER met1 ;
      RECT 29.480 106.245 29.810 106.575 ;
      RECT 4.190 22.590 4.600 106.510 ;
      RECT 82.560 22.525 82.890 22.855 ;
      RECT 83.750 22.525 84.080 22.855 ;
      RECT 5.680 22.525 6.010 22.855 ;
      RECT 30.670 22.525 31.000 22.855 ;
      RECT 78.270 22.525 78.600 22.855 ;
      RECT 18.770 22.525 19.100 22.855 ;
      RECT 25.910 22.525 26.240 22.855 ;
      POLYGON 9.975 0.815 9.975 8.465 2.325 8.465 2.325 8.055 9.565 8.055 9.565 1.225 2.735 1.225 2.735 8.055 2.325 8.055 2.325 0.815 ;
      POLYGON 20.355 4.175 20.355 8.465 13.725 8.465 13.725 8.055 19.945 8.055 19.945 4.585 14.135 4.585 14.135 8.055 13.725 8.055 13.725 4.175 ;
      POLYGON 77.160 0.250 77.160 8.340 44.570 8.340 44.570 7.930 76.750 7.930 76.750 0.660 44.980 0.660 44.980 7.930 44.570 7.930 44.570 0.250 ;
      POLYGON 27.010 4.250 27.010 8.340 24.230 8.340 24.230 7.930 26.600 7.930 26.600 4.660 24.640 4.660 24.640 7.930 24.230 7.930 24.230 4.250 ;
      POLYGON 33.790 4.250 33.790 8.340 31.010 8.340 31.010 7.930 33.380 7.930 33.380 4.660 31.420 4.660 31.420 7.930 31.010 7.930 31.010 4.250 ;
      POLYGON 40.570 4.250 40.570 8.340 37.790 8.340 37.790 7.930 40.160 7.930 40.160 4.660 38.200 4.660 38.200 7.930 37.790 7.930 37.790 4.250 ;
      POLYGON 19.160 7.435 19.205 7.435 19.205 5.650 19.435 5.650 19.435 7.435 19.480 7.435 19.480 7.755 19.160 7.755 ;
      POLYGON 46.400 1.825 46.630 1.825 46.630 7.310 47.660 7.310 47.660 1.825 47.890 1.825 47.890 7.310 48.920 7.310 48.920 1.825 49.150 1.825 49.150 7.310 50.180 7.310 50.180 1.825 50.410 1.825 50.410 7.310 51.440 7.310 51.440 1.825 51.670 1.825 51.670 7.310 52.700 7.310 52.700 1.825 52.930 1.825 52.930 7.310 53.960 7.310 53.960 1.825 54.190 1.825 54.190 7.310 55.220 7.310 55.220 1.825 55.450 1.825 55.450 7.310 56.480 7.310 56.480 1.825 56.710 1.825 56.710 7.310 57.740 7.310 57.740 1.825 57.970 1.825 57.970 7.310 59.000 7.310 59.000 1.825 59.230 1.825 59.230 7.310 60.260 7.310 60.260 1.825 60.490 1.825 60.490 7.310 61.520 7.310 61.520 1.825 61.750 1.825 61.750 7.310 62.780 7.310 62.780 1.825 63.010 1.825 63.010 7.310 64.040 7.310 64.040 1.825 64.270 1.825 64.270 7.310 65.300 7.310 65.300 1.825 65.530 1.825 65.530 7.310 66.560 7.310 66.560 1.825 66.790 1.825 66.790 7.310 67.820 7.310 67.820 1.825 68.050 1.825 68.050 7.310 69.080 7.310 69.080 1.825 69.310 1.825 69.310 7.310 70.340 7.310 70.340 1.825 70.570 1.825 70.570 7.310 71.600 7.310 71.600 1.825 71.830 1.825 71.830 7.310 72.860 7.310 72.860 1.825 73.090 1.825 73.090 7.310 74.120 7.310 74.120 1.825 74.350 1.825 74.350 7.310 75.380 7.310 75.380 1.825 75.610 1.825 75.610 7.630 46.400 7.630 ;
      POLYGON 39.375 7.310 39.420 7.310 39.420 5.625 39.650 5.625 39.650 7.310 39.695 7.310 39.695 7.630 39.375 7.630 ;
      POLYGON 32.595 7.310 32.640 7.310 32.640 5.625 32.870 5.625 32.870 7.310 32.915 7.310 32.915 7.630 32.595 7.630 ;
      POLYGON 25.815 7.310 25.860 7.310 25.860 5.625 26.090 5.625 26.090 7.310 26.135 7.310 26.135 7.630 25.815 7.630 ;
      RECT 14.460 6.910 14.780 7.230 ;
      RECT 24.965 6.785 25.285 7.105 ;
      RECT 45.305 6.785 45.625 7.105 ;
      RECT 38.525 6.785 38.845 7.105 ;
      RECT 31.745 6.785 32.065 7.105 ;
      POLYGON 15.200 5.205 15.155 5.205 15.155 6.660 14.925 6.660 14.925 5.205 14.880 5.205 14.880 4.885 15.200 4.885 ;
      POLYGON 25.705 5.280 25.660 5.280 25.660 6.635 25.430 6.635 25.430 5.280 25.385 5.280 25.385 4.960 25.705 4.960 ;
      POLYGON 39.265 5.280 39.220 5.280 39.220 6.635 38.990 6.635 38.990 5.280 38.945 5.280 38.945 4.960 39.265 4.960 ;
      POLYGON 32.485 5.280 32.440 5.280 32.440 6.635 32.210 6.635 32.210 5.280 32.165 5.280 32.165 4.960 32.485 4.960 ;
      POLYGON 76.010 6.435 76.010 1.280 74.980 1.280 74.980 6.435 74.750 6.435 74.750 1.280 73.720 1.280 73.720 6.435 73.490 6.435 73.490 1.280 72.460 1.280 72.460 6.435 72.230 6.435 72.230 1.280 71.200 1.280 71.200 6.435 70.970 6.435 70.970 1.280 69.940 1.280 69.940 6.435 69.710 6.435 69.710 1.280 68.680 1.280 68.680 6.435 68.450 6.435 68.450 1.280 67.420 1.280 67.420 6.435 67.190 6.435 67.190 1.280 66.160 1.280 66.160 6.435 65.930 6.435 65.930 1.280 64.900 1.280 64.900 6.435 64.670 6.435 64.670 1.280 63.640 1.280 63.640 6.435 63.410 6.435 63.410 1.280 62.380 1.280 62.380 6.435 62.150 6.435 62.150 1.280 61.120 1.280 61.120 6.435 60.890 6.435 60.890 1.280 59.860 1.280 59.860 6.435 59.630 6.435 59.630 1.280 58.600 1.280 58.600 6.435 58.370 6.435 58.370 1.280 57.340 1.280 57.340 6.435 57.110 6.435 57.110 1.280 56.080 1.280 56.080 6.435 55.850 6.435 55.850 1.280 54.820 1.280 54.820 6.435 54.590 6.435 54.590 1.280 53.560 1.280 53.560 6.435 53.330 6.435 53.330 1.280 52.300 1.280 52.300 6.435 52.070 6.435 52.070 1.280 51.040 1.280 51.040 6.435 50.810 6.435 50.810 1.280 49.780 1.280 49.780 6.435 49.550 6.435 49.550 1.280 48.520 1.280 48.520 6.435 48.290 6.435 48.290 1.280 47.260 1.280 47.260 6.435 47.030 6.435 47.030 1.280 46.000 1.280 46.000 6.435 45.770 6.435 45.770 0.960 76.240 0.960 76.240 6.435 ;
      POLYGON 3.345 7.445 3.345 2.245 3.755 2.245 3.755 7.035 8.545 7.035 8.545 2.245 3.755 2.245 3.345 2.245 3.345 1.835 8.955 1.835 8.955 7.445 ;
      RECT 4.650 3.140 7.650 6.140 ;
    LAYER met2 ;
      RECT 29.460 106.225 29.830 106.595 ;
      RECT 4.210 22.905 4.580 23.275 ;
      RECT 5.660 22.505 6.030 22.875 ;
      RECT 18.750 22.505 19.120 22.875 ;
      RECT 83.730 22.505 84.100 22.875 ;
      RECT 82.540 22.505 82.910 22.875 ;
      RECT 78.250 22.505 78.620 22.875 ;
      RECT 30.650 22.505 31.020 22.875 ;
      RECT 25.890 22.505 26.260 22.875 ;
      RECT 1.000 19.890 82.925 20.290 ;
      RECT 18.735 18.890 33.860 19.290 ;
      RECT 25.875 17.890 40.640 18.290 ;
      RECT 29.445 16.890 39.740 17.290 ;
      RECT 1.000 15.890 24.430 16.290 ;
      RECT 1.000 14.890 32.060 15.290 ;
      RECT 1.000 13.890 38.840 14.290 ;
      RECT 14.400 12.890 31.035 13.290 ;
      RECT 19.650 11.890 84.115 12.290 ;
      RECT 6.550 10.890 78.635 11.290 ;
      RECT 1.000 9.890 46.800 10.290 ;
      POLYGON 19.160 7.435 19.665 7.435 19.665 7.410 20.035 7.410 20.035 7.780 19.665 7.780 19.665 7.755 19.160 7.755 ;
      RECT 39.355 7.285 39.725 7.655 ;
      RECT 46.415 7.285 46.785 7.655 ;
      RECT 32.575 7.285 32.945 7.655 ;
      POLYGON 25.315 7.630 25.315 7.655 24.945 7.655 24.945 7.285 25.315 7.285 25.315 7.310 26.135 7.310 26.135 7.630 ;
      RECT 14.415 6.885 14.785 7.255 ;
      POLYGON 32.045 6.785 32.065 6.785 32.065 7.105 32.045 7.105 32.045 7.130 31.675 7.130 31.675 6.760 32.045 6.760 ;
      POLYGON 38.825 6.785 38.845 6.785 38.845 7.105 38.825 7.105 38.825 7.130 38.455 7.130 38.455 6.760 38.825 6.760 ;
      RECT 45.285 6.760 45.655 7.130 ;
      POLYGON 24.415 7.130 24.045 7.130 24.045 6.760 24.415 6.760 24.415 6.785 25.285 6.785 25.285 7.105 24.415 7.105 ;
      POLYGON 38.945 4.960 40.255 4.960 40.255 4.935 40.625 4.935 40.625 5.305 40.255 5.305 40.255 5.280 38.945 5.280 ;
      POLYGON 26.795 4.935 27.165 4.935 27.165 5.305 26.795 5.305 26.795 5.280 25.385 5.280 25.385 4.960 26.795 4.960 ;
      POLYGON 33.475 4.935 33.845 4.935 33.845 5.305 33.475 5.305 33.475 5.280 32.165 5.280 32.165 4.960 33.475 4.960 ;
      POLYGON 14.880 4.885 15.315 4.885 15.315 4.860 15.685 4.860 15.685 5.230 15.315 5.230 15.315 5.205 14.880 5.205 ;
      RECT 6.565 4.455 6.935 4.825 ;
      POLYGON 37.925 4.615 37.925 4.640 37.555 4.640 37.555 4.270 37.925 4.270 37.925 4.295 39.340 4.295 39.340 4.615 ;
      POLYGON 25.460 4.295 27.695 4.295 27.695 4.270 28.065 4.270 28.065 4.640 27.695 4.640 27.695 4.615 25.460 4.615 ;
      POLYGON 32.240 4.295 34.375 4.295 34.375 4.270 34.745 4.270 34.745 4.640 34.375 4.640 34.375 4.615 32.240 4.615 ;
      RECT 16.250 4.195 16.620 4.565 ;
      RECT 7.470 1.855 7.840 2.225 ;
      RECT 47.335 0.935 47.705 1.305 ;
      RECT 2.750 0.835 3.120 1.205 ;
      RECT 48.245 0.270 48.615 0.640 ;
    LAYER met3 ;
      RECT 29.395 16.840 29.895 106.660 ;
      RECT 4.145 9.840 4.645 23.340 ;
      RECT 5.595 19.840 6.095 22.940 ;
      RECT 83.665 11.840 84.165 22.940 ;
      RECT 82.475 19.840 82.975 22.940 ;
      RECT 78.185 10.840 78.685 22.940 ;
      RECT 30.585 12.840 31.085 22.940 ;
      RECT 25.825 17.840 26.325 22.940 ;
      RECT 18.685 18.840 19.185 22.940 ;
      RECT 48.180 0.205 48.680 20.340 ;
      RECT 26.730 4.870 27.230 20.340 ;
      RECT 27.630 4.205 28.130 20.340 ;
      RECT 34.310 4.205 34.810 20.340 ;
      RECT 37.490 4.205 37.990 20.340 ;
      RECT 47.270 0.870 47.770 20.340 ;
      RECT 24.880 7.220 25.380 19.340 ;
      RECT 33.410 4.870 33.910 19.340 ;
      RECT 32.510 7.220 33.010 18.340 ;
      RECT 40.190 4.870 40.690 18.340 ;
      RECT 39.290 7.220 39.790 17.340 ;
      RECT 23.980 6.695 24.480 16.340 ;
      RECT 31.610 6.695 32.110 15.340 ;
      RECT 38.390 6.695 38.890 14.340 ;
      RECT 14.350 6.820 14.850 13.340 ;
      RECT 45.220 6.695 45.720 12.340 ;
      RECT 19.600 7.345 20.100 12.340 ;
      RECT 6.500 4.390 7.000 11.340 ;
      RECT 15.250 4.795 15.750 11.340 ;
      RECT 46.350 7.220 46.850 10.340 ;
      RECT 2.685 0.770 3.185 10.340 ;
      RECT 7.405 1.790 7.905 10.340 ;
      RECT 16.185 4.130 16.685 10.340 ;
  END
END shunt_limiter
END LIBRARY
