VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cc_rect_n2
  CLASS BLOCK ;
  FOREIGN cc_rect_n2 ;
  ORIGIN 42.070 0.125 ;
  SIZE 84.140 BY 185.065 ;
  SYMMETRY X Y ;
  PIN RFP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.455 1.000 6.455 ;
    END
  END RFP
  PIN RFN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 83.140 4.455 84.140 6.455 ;
    END
  END RFN
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 39.070 180.765 45.070 182.765 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 39.070 183.165 45.070 184.965 ;
    END
  END VSS
  PIN ISO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 23.900 0.375 24.400 1.375 ;
    END
  END ISO
  OBS
    LAYER li1 ;
      RECT 68.270 0.165 71.270 0.495 ;
      RECT 12.870 0.165 15.870 0.495 ;
      POLYGON 24.920 47.275 24.920 41.915 25.250 41.915 25.250 46.945 58.890 46.945 58.890 41.915 25.250 41.915 24.920 41.915 24.920 41.585 59.220 41.585 59.220 47.275 ;
      RECT 35.760 43.580 35.930 45.950 ;
      RECT 36.840 43.580 37.010 45.950 ;
      RECT 42.810 43.580 42.980 45.950 ;
      RECT 43.890 43.580 44.060 45.950 ;
      RECT 44.970 43.580 45.140 45.950 ;
      RECT 46.050 43.580 46.220 45.950 ;
      RECT 47.130 43.580 47.300 45.950 ;
      RECT 48.210 43.580 48.380 45.950 ;
      RECT 49.290 43.580 49.460 45.950 ;
      RECT 50.370 43.580 50.540 45.950 ;
      RECT 41.160 43.580 41.330 45.950 ;
      RECT 40.080 43.580 40.250 45.950 ;
      RECT 39.000 43.580 39.170 45.950 ;
      RECT 37.920 43.580 38.090 45.950 ;
      RECT 33.600 43.580 33.770 45.950 ;
      RECT 34.680 43.580 34.850 45.950 ;
      RECT 32.740 42.775 33.430 43.285 ;
      RECT 50.710 42.775 51.400 43.285 ;
      POLYGON 36.940 36.250 36.940 28.530 37.270 28.530 37.270 35.920 46.870 35.920 46.870 28.530 37.270 28.530 36.940 28.530 36.940 28.200 47.200 28.200 47.200 36.250 ;
      POLYGON 45.820 29.580 45.820 34.870 38.320 34.870 38.320 34.540 45.490 34.540 45.490 29.910 38.650 29.910 38.650 34.540 38.320 34.540 38.320 29.580 ;
      RECT 44.010 33.170 44.700 33.680 ;
      RECT 39.440 33.170 40.130 33.680 ;
      RECT 41.160 30.875 41.330 32.905 ;
      RECT 43.670 30.875 43.840 32.905 ;
      RECT 43.240 30.875 43.410 32.905 ;
      RECT 42.810 30.875 42.980 32.905 ;
      RECT 40.730 30.875 40.900 32.905 ;
      RECT 40.300 30.875 40.470 32.905 ;
      POLYGON 24.920 22.865 24.920 17.505 25.250 17.505 25.250 22.535 58.890 22.535 58.890 17.505 25.250 17.505 24.920 17.505 24.920 17.175 59.220 17.175 59.220 22.865 ;
      RECT 44.970 19.170 45.140 21.540 ;
      RECT 42.810 19.170 42.980 21.540 ;
      RECT 47.130 19.170 47.300 21.540 ;
      RECT 33.600 19.170 33.770 21.540 ;
      RECT 34.680 19.170 34.850 21.540 ;
      RECT 35.760 19.170 35.930 21.540 ;
      RECT 36.840 19.170 37.010 21.540 ;
      RECT 37.920 19.170 38.090 21.540 ;
      RECT 39.000 19.170 39.170 21.540 ;
      RECT 40.080 19.170 40.250 21.540 ;
      RECT 41.160 19.170 41.330 21.540 ;
      RECT 48.210 19.170 48.380 21.540 ;
      RECT 50.370 19.170 50.540 21.540 ;
      RECT 49.290 19.170 49.460 21.540 ;
      RECT 46.050 19.170 46.220 21.540 ;
      RECT 43.890 19.170 44.060 21.540 ;
      RECT 50.710 18.365 51.400 18.875 ;
      RECT 32.740 18.365 33.430 18.875 ;
      POLYGON 36.940 11.840 36.940 4.120 37.270 4.120 37.270 11.510 46.870 11.510 46.870 4.120 37.270 4.120 36.940 4.120 36.940 3.790 47.200 3.790 47.200 11.840 ;
      POLYGON 45.820 5.170 45.820 10.460 38.320 10.460 38.320 10.130 45.490 10.130 45.490 5.500 38.650 5.500 38.650 10.130 38.320 10.130 38.320 5.170 ;
      RECT 39.440 8.760 40.130 9.270 ;
      RECT 44.010 8.760 44.700 9.270 ;
      RECT 43.240 6.465 43.410 8.495 ;
      RECT 40.300 6.465 40.470 8.495 ;
      RECT 40.730 6.465 40.900 8.495 ;
      RECT 41.160 6.465 41.330 8.495 ;
      RECT 43.670 6.465 43.840 8.495 ;
      RECT 42.810 6.465 42.980 8.495 ;
    LAYER met1 ;
      RECT 12.870 0.125 15.870 56.865 ;
      RECT 68.270 0.125 71.270 56.865 ;
      POLYGON 59.340 41.465 59.340 47.395 24.800 47.395 24.800 46.985 33.570 46.985 33.570 43.540 33.800 43.540 33.800 46.365 35.730 46.365 35.730 43.540 35.960 43.540 35.960 46.365 37.890 46.365 37.890 43.540 38.120 43.540 38.120 46.365 40.050 46.365 40.050 43.540 40.280 43.540 40.280 46.985 58.930 46.985 58.930 41.875 25.210 41.875 25.210 46.985 24.800 46.985 24.800 41.465 ;
      POLYGON 43.860 46.985 43.860 43.540 44.090 43.540 44.090 46.365 46.020 46.365 46.020 43.540 46.250 43.540 46.250 46.365 48.180 46.365 48.180 43.540 48.410 43.540 48.410 46.365 50.340 46.365 50.340 43.540 50.570 43.540 50.570 46.985 ;
      POLYGON 49.260 45.990 49.260 42.495 47.330 42.495 47.330 45.990 47.100 45.990 47.100 42.495 45.170 42.495 45.170 45.990 44.940 45.990 44.940 42.495 43.010 42.495 43.010 45.990 42.780 45.990 42.780 42.175 49.490 42.175 49.490 45.990 ;
      POLYGON 41.130 45.990 41.130 42.495 39.200 42.495 39.200 45.990 38.970 45.990 38.970 42.495 37.040 42.495 37.040 45.990 36.810 45.990 36.810 42.495 34.880 42.495 34.880 45.990 34.650 45.990 34.650 42.175 41.360 42.175 41.360 45.990 ;
      RECT 32.810 42.745 33.380 43.315 ;
      RECT 50.760 42.745 51.330 43.315 ;
      POLYGON 59.340 17.055 59.340 22.985 24.800 22.985 24.800 22.575 58.930 22.575 58.930 17.465 25.210 17.465 25.210 22.575 24.800 22.575 24.800 17.055 ;
      POLYGON 43.860 22.575 43.860 19.130 44.090 19.130 44.090 21.955 46.020 21.955 46.020 19.130 46.250 19.130 46.250 21.955 48.180 21.955 48.180 19.130 48.410 19.130 48.410 21.955 50.340 21.955 50.340 19.130 50.570 19.130 50.570 22.575 ;
      POLYGON 33.570 22.575 33.570 19.130 33.800 19.130 33.800 21.955 35.730 21.955 35.730 19.130 35.960 19.130 35.960 21.955 37.890 21.955 37.890 19.130 38.120 19.130 38.120 21.955 40.050 21.955 40.050 19.130 40.280 19.130 40.280 22.575 ;
      POLYGON 41.130 21.580 41.130 18.085 39.200 18.085 39.200 21.580 38.970 21.580 38.970 18.085 37.040 18.085 37.040 21.580 36.810 21.580 36.810 18.085 34.880 18.085 34.880 21.580 34.650 21.580 34.650 17.765 41.360 17.765 41.360 21.580 ;
      POLYGON 49.260 21.580 49.260 18.085 47.330 18.085 47.330 21.580 47.100 21.580 47.100 18.085 45.170 18.085 45.170 21.580 44.940 21.580 44.940 18.085 43.010 18.085 43.010 21.580 42.780 21.580 42.780 17.765 49.490 17.765 49.490 21.580 ;
      RECT 50.760 18.335 51.330 18.905 ;
      RECT 32.810 18.335 33.380 18.905 ;
      POLYGON 36.820 36.370 36.820 28.490 37.230 28.490 37.230 35.960 46.910 35.960 46.910 28.490 37.230 28.490 36.820 28.490 36.820 28.080 47.320 28.080 47.320 36.370 ;
      POLYGON 38.200 34.990 38.200 29.870 38.610 29.870 38.610 34.580 45.530 34.580 45.530 29.870 43.870 29.870 43.870 32.935 43.640 32.935 43.640 30.490 43.010 30.490 43.010 32.935 42.780 32.935 42.780 29.870 41.360 29.870 41.360 32.935 41.130 32.935 41.130 30.490 40.500 30.490 40.500 32.935 40.270 32.935 40.270 29.870 38.610 29.870 38.200 29.870 38.200 29.460 45.940 29.460 45.940 34.990 ;
      POLYGON 40.655 33.960 40.700 33.960 40.700 30.845 40.930 30.845 40.930 33.960 40.975 33.960 40.975 34.280 40.655 34.280 ;
      POLYGON 43.165 33.960 43.210 33.960 43.210 30.845 43.440 30.845 43.440 33.960 43.485 33.960 43.485 34.280 43.165 34.280 ;
      RECT 39.510 33.140 40.080 33.710 ;
      RECT 44.060 33.140 44.630 33.710 ;
      POLYGON 36.820 11.960 36.820 4.080 37.230 4.080 37.230 11.550 46.910 11.550 46.910 4.080 37.230 4.080 36.820 4.080 36.820 3.670 47.320 3.670 47.320 11.960 ;
      POLYGON 45.940 5.050 45.940 10.580 38.200 10.580 38.200 10.170 45.530 10.170 45.530 5.460 43.870 5.460 43.870 8.525 43.640 8.525 43.640 6.080 43.010 6.080 43.010 8.525 42.780 8.525 42.780 5.460 41.360 5.460 41.360 8.525 41.130 8.525 41.130 6.080 40.500 6.080 40.500 8.525 40.270 8.525 40.270 5.460 38.610 5.460 38.610 10.170 38.200 10.170 38.200 5.050 ;
      POLYGON 43.165 9.550 43.210 9.550 43.210 6.435 43.440 6.435 43.440 9.550 43.485 9.550 43.485 9.870 43.165 9.870 ;
      POLYGON 40.655 9.550 40.700 9.550 40.700 6.435 40.930 6.435 40.930 9.550 40.975 9.550 40.975 9.870 40.655 9.870 ;
      RECT 44.060 8.730 44.630 9.300 ;
      RECT 39.510 8.730 40.080 9.300 ;
    LAYER met2 ;
      POLYGON 44.985 6.505 68.270 6.505 68.270 0.125 71.270 0.125 71.270 56.865 68.270 56.865 68.270 8.005 44.985 8.005 ;
      POLYGON 15.870 56.865 12.870 56.865 12.870 0.125 15.870 0.125 15.870 6.505 39.155 6.505 39.155 8.005 15.870 8.005 ;
      POLYGON 66.940 50.965 66.940 52.965 64.940 52.965 64.940 50.965 65.190 50.965 65.190 32.415 44.985 32.415 44.985 30.915 66.690 30.915 66.690 50.965 ;
      POLYGON 18.950 50.965 19.200 50.965 19.200 52.965 17.200 52.965 17.200 50.965 17.450 50.965 17.450 30.915 39.155 30.915 39.155 32.415 18.950 32.415 ;
      POLYGON 42.820 50.965 42.820 46.440 44.320 46.440 44.320 52.965 39.820 52.965 39.820 46.440 41.320 46.440 41.320 50.965 ;
      RECT 32.910 42.845 33.280 43.215 ;
      RECT 50.860 42.845 51.230 43.215 ;
      RECT 40.630 42.150 41.000 42.520 ;
      RECT 43.140 42.150 43.510 42.520 ;
      RECT 22.950 39.765 51.245 40.165 ;
      RECT 32.895 37.965 61.190 38.365 ;
      RECT 40.630 33.935 41.000 34.305 ;
      RECT 43.140 33.935 43.510 34.305 ;
      RECT 39.610 33.240 39.980 33.610 ;
      RECT 44.160 33.240 44.530 33.610 ;
      RECT 39.820 22.030 41.320 30.415 ;
      RECT 42.820 22.030 44.320 30.415 ;
      RECT 36.840 29.780 37.210 30.150 ;
      RECT 46.930 29.780 47.300 30.150 ;
      RECT 32.910 18.435 33.280 18.805 ;
      RECT 50.860 18.435 51.230 18.805 ;
      RECT 40.630 17.740 41.000 18.110 ;
      RECT 43.140 17.740 43.510 18.110 ;
      RECT 22.950 15.355 51.245 15.755 ;
      RECT 32.895 13.555 61.190 13.955 ;
      RECT 40.630 9.525 41.000 9.895 ;
      RECT 43.140 9.525 43.510 9.895 ;
      RECT 44.160 8.830 44.530 9.200 ;
      RECT 39.610 8.830 39.980 9.200 ;
      RECT 36.840 5.370 37.210 5.740 ;
      RECT 46.930 5.370 47.300 5.740 ;
    LAYER met3 ;
      POLYGON 12.870 185.065 12.870 183.165 39.070 183.165 39.070 184.965 45.070 184.965 45.070 183.165 39.070 183.165 12.870 183.165 12.870 54.665 71.270 54.665 71.270 185.065 ;
      RECT 64.940 50.965 66.940 52.965 ;
      RECT 17.200 50.965 19.200 52.965 ;
      RECT 39.820 50.965 44.320 52.965 ;
      POLYGON 1.000 6.455 1.000 4.455 21.400 4.455 21.400 24.855 1.000 24.855 1.000 28.865 21.400 28.865 21.400 49.265 0.000 49.265 0.000 6.455 ;
      POLYGON 62.740 49.265 62.740 28.865 83.140 28.865 83.140 24.855 62.740 24.855 62.740 4.455 83.140 4.455 83.140 6.455 84.140 6.455 84.140 49.265 ;
      RECT 32.845 37.915 33.345 43.280 ;
      RECT 50.795 39.715 51.295 43.280 ;
      RECT 40.565 33.870 41.065 42.585 ;
      RECT 43.075 33.870 43.575 42.585 ;
      RECT 44.095 33.175 44.595 40.215 ;
      RECT 22.900 39.715 23.400 40.215 ;
      RECT 60.740 37.915 61.240 38.415 ;
      RECT 39.545 33.175 40.045 38.415 ;
      POLYGON 46.865 30.215 46.865 29.715 59.740 29.715 59.740 5.805 46.865 5.805 46.865 5.305 59.740 5.305 59.740 0.375 60.240 0.375 60.240 30.215 ;
      POLYGON 24.400 29.715 37.275 29.715 37.275 30.215 23.900 30.215 23.900 1.375 24.400 1.375 24.400 5.305 37.275 5.305 37.275 5.805 24.400 5.805 ;
      RECT 32.845 13.505 33.345 18.870 ;
      RECT 50.795 15.305 51.295 18.870 ;
      RECT 40.565 9.460 41.065 18.175 ;
      RECT 43.075 9.460 43.575 18.175 ;
      RECT 22.900 15.305 23.400 15.805 ;
      RECT 44.095 8.765 44.595 15.805 ;
      RECT 39.545 8.765 40.045 14.005 ;
      RECT 60.740 13.505 61.240 14.005 ;
    LAYER met4 ;
      POLYGON 45.070 182.765 45.070 180.765 39.070 180.765 39.070 182.765 16.170 182.765 16.170 76.965 39.570 76.965 39.570 50.965 44.570 50.965 44.570 76.965 67.970 76.965 67.970 182.765 ;
      POLYGON 67.440 54.965 67.970 54.965 67.970 74.765 48.170 74.765 48.170 54.965 64.440 54.965 64.440 50.965 67.440 50.965 ;
      POLYGON 19.700 54.965 35.970 54.965 35.970 74.765 16.170 74.765 16.170 54.965 16.700 54.965 16.700 50.965 19.700 50.965 ;
      POLYGON 82.840 48.965 63.040 48.965 63.040 38.665 60.490 38.665 60.490 37.665 63.040 37.665 63.040 29.165 82.840 29.165 ;
      POLYGON 21.100 39.465 23.650 39.465 23.650 40.465 21.100 40.465 21.100 48.965 1.300 48.965 1.300 29.165 21.100 29.165 ;
      POLYGON 21.100 15.055 23.650 15.055 23.650 16.055 21.100 16.055 21.100 24.555 1.300 24.555 1.300 4.755 21.100 4.755 ;
      POLYGON 82.840 24.555 63.040 24.555 63.040 14.255 60.490 14.255 60.490 13.255 63.040 13.255 63.040 4.755 82.840 4.755 ;
  END
END cc_rect_n2
END LIBRARY
