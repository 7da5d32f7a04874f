VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cc_rect_n2
  CLASS BLOCK ;
  FOREIGN cc_rect_n2 ;
  ORIGIN 35.770 0.125 ;
  SIZE 71.540 BY 129.895 ;
  SYMMETRY X Y ;
  PIN ISO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 23.900 0.375 24.400 1.375 ;
    END
  END ISO
  PIN RFN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 70.540 4.115 71.540 6.115 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.115 1.000 6.115 ;
    END
  END RFP
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 11.770 126.695 13.770 128.695 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 8.070 0.125 10.070 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 61.470 0.165 63.470 0.495 ;
      RECT 8.070 0.165 10.070 0.495 ;
      POLYGON 24.920 47.915 24.920 41.895 25.250 41.895 25.250 47.585 46.290 47.585 46.290 41.895 25.250 41.895 24.920 41.895 24.920 41.565 46.620 41.565 46.620 47.915 ;
      RECT 31.710 43.210 31.880 46.600 ;
      RECT 32.340 43.210 32.510 46.600 ;
      RECT 36.510 43.210 36.680 46.600 ;
      RECT 37.140 43.210 37.310 46.600 ;
      RECT 37.770 43.210 37.940 46.600 ;
      RECT 38.400 43.210 38.570 46.600 ;
      RECT 39.030 43.210 39.200 46.600 ;
      RECT 39.660 43.210 39.830 46.600 ;
      RECT 40.290 43.210 40.460 46.600 ;
      RECT 40.920 43.210 41.090 46.600 ;
      RECT 34.860 43.210 35.030 46.600 ;
      RECT 34.230 43.210 34.400 46.600 ;
      RECT 33.600 43.210 33.770 46.600 ;
      RECT 32.970 43.210 33.140 46.600 ;
      RECT 30.450 43.210 30.620 46.600 ;
      RECT 31.080 43.210 31.250 46.600 ;
      RECT 29.930 42.755 30.280 42.925 ;
      RECT 41.260 42.755 41.610 42.925 ;
      POLYGON 30.640 36.230 30.640 28.850 30.970 28.850 30.970 35.900 40.570 35.900 40.570 28.850 30.970 28.850 30.640 28.850 30.640 28.520 40.900 28.520 40.900 36.230 ;
      POLYGON 32.020 34.850 32.020 30.230 32.350 30.230 32.350 34.520 39.190 34.520 39.190 30.230 32.350 30.230 32.020 30.230 32.020 29.900 39.520 29.900 39.520 34.850 ;
      RECT 37.710 33.490 38.060 33.660 ;
      RECT 33.480 33.490 33.830 33.660 ;
      RECT 34.860 31.195 35.030 33.225 ;
      RECT 37.370 31.195 37.540 33.225 ;
      RECT 36.940 31.195 37.110 33.225 ;
      RECT 36.510 31.195 36.680 33.225 ;
      RECT 34.430 31.195 34.600 33.225 ;
      RECT 34.000 31.195 34.170 33.225 ;
      POLYGON 24.920 23.185 24.920 17.165 25.250 17.165 25.250 22.855 46.290 22.855 46.290 17.165 25.250 17.165 24.920 17.165 24.920 16.835 46.620 16.835 46.620 23.185 ;
      RECT 36.510 18.480 36.680 21.870 ;
      RECT 37.770 18.480 37.940 21.870 ;
      RECT 39.030 18.480 39.200 21.870 ;
      RECT 30.450 18.480 30.620 21.870 ;
      RECT 31.080 18.480 31.250 21.870 ;
      RECT 31.710 18.480 31.880 21.870 ;
      RECT 32.340 18.480 32.510 21.870 ;
      RECT 32.970 18.480 33.140 21.870 ;
      RECT 33.600 18.480 33.770 21.870 ;
      RECT 34.230 18.480 34.400 21.870 ;
      RECT 34.860 18.480 35.030 21.870 ;
      RECT 39.660 18.480 39.830 21.870 ;
      RECT 40.920 18.480 41.090 21.870 ;
      RECT 40.290 18.480 40.460 21.870 ;
      RECT 38.400 18.480 38.570 21.870 ;
      RECT 37.140 18.480 37.310 21.870 ;
      RECT 41.260 18.025 41.610 18.195 ;
      RECT 29.930 18.025 30.280 18.195 ;
      POLYGON 30.640 11.500 30.640 4.120 30.970 4.120 30.970 11.170 40.570 11.170 40.570 4.120 30.970 4.120 30.640 4.120 30.640 3.790 40.900 3.790 40.900 11.500 ;
      POLYGON 39.520 5.170 39.520 10.120 32.020 10.120 32.020 9.790 39.190 9.790 39.190 5.500 32.350 5.500 32.350 9.790 32.020 9.790 32.020 5.170 ;
      RECT 33.480 8.760 33.830 8.930 ;
      RECT 37.710 8.760 38.060 8.930 ;
      RECT 36.940 6.465 37.110 8.495 ;
      RECT 34.000 6.465 34.170 8.495 ;
      RECT 34.430 6.465 34.600 8.495 ;
      RECT 34.860 6.465 35.030 8.495 ;
      RECT 37.370 6.465 37.540 8.495 ;
      RECT 36.510 6.465 36.680 8.495 ;
    LAYER met1 ;
      POLYGON 46.740 41.445 46.740 48.035 24.800 48.035 24.800 47.625 46.330 47.625 46.330 41.855 25.210 41.855 25.210 47.625 24.800 47.625 24.800 41.445 ;
      POLYGON 37.110 47.625 37.110 43.320 37.340 43.320 37.340 47.005 38.370 47.005 38.370 43.320 38.600 43.320 38.600 47.005 39.630 47.005 39.630 43.320 39.860 43.320 39.860 47.005 40.890 47.005 40.890 43.320 41.120 43.320 41.120 47.625 ;
      POLYGON 30.420 47.625 30.420 43.320 30.650 43.320 30.650 47.005 31.680 47.005 31.680 43.320 31.910 43.320 31.910 47.005 32.940 47.005 32.940 43.320 33.170 43.320 33.170 47.005 34.200 47.005 34.200 43.320 34.430 43.320 34.430 47.625 ;
      POLYGON 34.830 46.490 34.830 42.475 33.800 42.475 33.800 46.490 33.570 46.490 33.570 42.475 32.540 42.475 32.540 46.490 32.310 46.490 32.310 42.475 31.280 42.475 31.280 46.490 31.050 46.490 31.050 42.155 35.060 42.155 35.060 46.490 ;
      POLYGON 40.260 46.490 40.260 42.475 39.230 42.475 39.230 46.490 39.000 46.490 39.000 42.475 37.970 42.475 37.970 46.490 37.740 46.490 37.740 42.475 36.710 42.475 36.710 46.490 36.480 46.490 36.480 42.155 40.490 42.155 40.490 46.490 ;
      RECT 41.265 42.680 41.585 43.000 ;
      RECT 29.955 42.680 30.275 43.000 ;
      POLYGON 41.020 28.400 41.020 36.350 30.520 36.350 30.520 35.940 40.610 35.940 40.610 28.810 30.930 28.810 30.930 35.940 30.520 35.940 30.520 28.400 ;
      POLYGON 46.740 16.715 46.740 23.305 24.800 23.305 24.800 22.895 46.330 22.895 46.330 17.125 25.210 17.125 25.210 22.895 24.800 22.895 24.800 16.715 ;
      POLYGON 37.110 22.895 37.110 18.590 37.340 18.590 37.340 22.275 38.370 22.275 38.370 18.590 38.600 18.590 38.600 22.275 39.630 22.275 39.630 18.590 39.860 18.590 39.860 22.275 40.890 22.275 40.890 18.590 41.120 18.590 41.120 22.895 ;
      POLYGON 30.420 22.895 30.420 18.590 30.650 18.590 30.650 22.275 31.680 22.275 31.680 18.590 31.910 18.590 31.910 22.275 32.940 22.275 32.940 18.590 33.170 18.590 33.170 22.275 34.200 22.275 34.200 18.590 34.430 18.590 34.430 22.895 ;
      POLYGON 34.830 21.760 34.830 17.745 33.800 17.745 33.800 21.760 33.570 21.760 33.570 17.745 32.540 17.745 32.540 21.760 32.310 21.760 32.310 17.745 31.280 17.745 31.280 21.760 31.050 21.760 31.050 17.425 35.060 17.425 35.060 21.760 ;
      POLYGON 40.260 21.760 40.260 17.745 39.230 17.745 39.230 21.760 39.000 21.760 39.000 17.745 37.970 17.745 37.970 21.760 37.740 21.760 37.740 17.745 36.710 17.745 36.710 21.760 36.480 21.760 36.480 17.425 40.490 17.425 40.490 21.760 ;
      RECT 41.265 17.950 41.585 18.270 ;
      RECT 29.955 17.950 30.275 18.270 ;
      RECT 61.470 0.125 63.470 0.535 ;
      POLYGON 31.900 34.970 31.900 30.190 32.310 30.190 32.310 34.560 39.230 34.560 39.230 30.190 37.570 30.190 37.570 33.255 37.340 33.255 37.340 30.810 36.710 30.810 36.710 33.255 36.480 33.255 36.480 30.190 35.060 30.190 35.060 33.255 34.830 33.255 34.830 30.810 34.200 30.810 34.200 33.255 33.970 33.255 33.970 30.190 32.310 30.190 31.900 30.190 31.900 29.780 39.640 29.780 39.640 34.970 ;
      POLYGON 34.355 33.940 34.400 33.940 34.400 31.165 34.630 31.165 34.630 33.940 34.675 33.940 34.675 34.260 34.355 34.260 ;
      POLYGON 36.865 33.940 36.910 33.940 36.910 31.165 37.140 31.165 37.140 33.940 37.185 33.940 37.185 34.260 36.865 34.260 ;
      RECT 37.715 33.415 38.035 33.735 ;
      RECT 33.505 33.415 33.825 33.735 ;
      POLYGON 30.520 11.620 30.520 4.080 30.930 4.080 30.930 11.210 40.610 11.210 40.610 4.080 30.930 4.080 30.520 4.080 30.520 3.670 41.020 3.670 41.020 11.620 ;
      POLYGON 39.640 5.050 39.640 10.240 31.900 10.240 31.900 9.830 39.230 9.830 39.230 5.460 37.570 5.460 37.570 8.525 37.340 8.525 37.340 6.080 36.710 6.080 36.710 8.525 36.480 8.525 36.480 5.460 35.060 5.460 35.060 8.525 34.830 8.525 34.830 6.080 34.200 6.080 34.200 8.525 33.970 8.525 33.970 5.460 32.310 5.460 32.310 9.830 31.900 9.830 31.900 5.050 ;
      POLYGON 34.355 9.210 34.400 9.210 34.400 6.435 34.630 6.435 34.630 9.210 34.675 9.210 34.675 9.530 34.355 9.530 ;
      POLYGON 36.865 9.210 36.910 9.210 36.910 6.435 37.140 6.435 37.140 9.210 37.185 9.210 37.185 9.530 36.865 9.530 ;
      RECT 33.505 8.685 33.825 9.005 ;
      RECT 37.715 8.685 38.035 9.005 ;
    LAYER met2 ;
      POLYGON 9.270 7.055 32.305 7.055 32.305 7.455 9.270 7.455 9.270 78.895 8.870 78.895 8.870 0.125 9.270 0.125 ;
      POLYGON 62.270 78.895 62.270 7.455 39.235 7.455 39.235 7.055 62.270 7.055 62.270 0.125 62.670 0.125 62.670 78.895 ;
      RECT 34.070 47.630 34.470 75.745 ;
      RECT 37.070 47.630 37.470 75.745 ;
      POLYGON 53.140 51.445 53.140 32.185 39.235 32.185 39.235 31.785 53.540 31.785 53.540 51.445 ;
      POLYGON 32.305 32.185 18.400 32.185 18.400 51.445 18.000 51.445 18.000 31.785 32.305 31.785 ;
      RECT 29.930 42.655 30.300 43.025 ;
      RECT 41.240 42.655 41.610 43.025 ;
      RECT 34.330 42.130 34.700 42.500 ;
      RECT 36.840 42.130 37.210 42.500 ;
      RECT 22.950 39.745 41.625 40.145 ;
      RECT 29.915 37.945 48.590 38.345 ;
      RECT 34.330 33.915 34.700 34.285 ;
      RECT 36.840 33.915 37.210 34.285 ;
      RECT 33.480 33.390 33.850 33.760 ;
      RECT 37.690 33.390 38.060 33.760 ;
      RECT 30.540 30.100 30.910 30.470 ;
      RECT 40.630 30.100 41.000 30.470 ;
      RECT 34.070 22.900 34.470 30.185 ;
      RECT 37.070 22.900 37.470 30.185 ;
      RECT 41.240 17.925 41.610 18.295 ;
      RECT 29.930 17.925 30.300 18.295 ;
      RECT 34.330 17.400 34.700 17.770 ;
      RECT 36.840 17.400 37.210 17.770 ;
      RECT 22.950 15.015 41.625 15.415 ;
      RECT 29.915 13.215 48.590 13.615 ;
      RECT 36.840 9.185 37.210 9.555 ;
      RECT 34.330 9.185 34.700 9.555 ;
      RECT 37.690 8.660 38.060 9.030 ;
      RECT 33.480 8.660 33.850 9.030 ;
      RECT 30.540 5.370 30.910 5.740 ;
      RECT 40.630 5.370 41.000 5.740 ;
    LAYER met3 ;
      POLYGON 36.570 129.895 36.570 104.495 61.970 104.495 61.970 102.895 36.570 102.895 36.570 77.495 62.970 77.495 62.970 129.895 ;
      POLYGON 34.970 77.495 34.970 102.895 9.570 102.895 9.570 104.495 34.970 104.495 34.970 129.895 8.570 129.895 8.570 77.495 ;
      RECT 34.020 75.295 34.520 75.795 ;
      RECT 37.020 75.295 37.520 75.795 ;
      RECT 41.570 53.195 62.970 73.595 ;
      RECT 8.570 53.195 29.970 73.595 ;
      RECT 17.950 50.995 18.450 51.495 ;
      RECT 53.090 50.995 53.590 51.495 ;
      POLYGON 50.140 49.245 50.140 28.845 70.540 28.845 70.540 24.515 50.140 24.515 50.140 4.115 70.540 4.115 70.540 6.115 71.540 6.115 71.540 49.245 ;
      POLYGON 1.000 6.115 1.000 4.115 21.400 4.115 21.400 24.515 1.000 24.515 1.000 28.845 21.400 28.845 21.400 49.245 0.000 49.245 0.000 6.115 ;
      RECT 29.865 37.895 30.365 43.090 ;
      RECT 41.175 39.695 41.675 43.090 ;
      RECT 34.265 33.850 34.765 42.565 ;
      RECT 36.775 33.850 37.275 42.565 ;
      RECT 37.625 33.325 38.125 40.195 ;
      RECT 22.900 39.695 23.400 40.195 ;
      RECT 48.140 37.895 48.640 38.395 ;
      RECT 33.415 33.325 33.915 38.395 ;
      POLYGON 24.400 30.035 30.975 30.035 30.975 30.535 23.900 30.535 23.900 1.375 24.400 1.375 24.400 5.305 30.975 5.305 30.975 5.805 24.400 5.805 ;
      POLYGON 40.565 30.535 40.565 30.035 47.140 30.035 47.140 5.805 40.565 5.805 40.565 5.305 47.140 5.305 47.140 0.375 47.640 0.375 47.640 30.535 ;
      RECT 41.175 14.965 41.675 18.360 ;
      RECT 29.865 13.165 30.365 18.360 ;
      RECT 34.265 9.120 34.765 17.835 ;
      RECT 36.775 9.120 37.275 17.835 ;
      RECT 37.625 8.595 38.125 15.465 ;
      RECT 22.900 14.965 23.400 15.465 ;
      RECT 48.140 13.165 48.640 13.665 ;
      RECT 33.415 8.595 33.915 13.665 ;
    LAYER met4 ;
      POLYGON 37.770 77.795 61.670 77.795 61.670 102.595 49.770 102.595 49.770 104.795 61.670 104.795 61.670 129.595 36.870 129.595 36.870 104.795 48.770 104.795 48.770 102.595 36.870 102.595 36.870 80.195 36.770 80.195 36.770 75.045 37.770 75.045 ;
      POLYGON 34.770 80.195 34.670 80.195 34.670 102.595 22.770 102.595 22.770 104.795 34.670 104.795 34.670 129.595 9.870 129.595 9.870 126.695 11.770 126.695 11.770 128.695 13.770 128.695 13.770 126.695 11.770 126.695 9.870 126.695 9.870 104.795 21.770 104.795 21.770 102.595 9.870 102.595 9.870 77.795 33.770 77.795 33.770 75.045 34.770 75.045 ;
      POLYGON 18.700 53.495 29.670 53.495 29.670 73.295 9.870 73.295 9.870 53.495 17.700 53.495 17.700 50.745 18.700 50.745 ;
      POLYGON 53.840 53.495 61.670 53.495 61.670 73.295 41.870 73.295 41.870 53.495 52.840 53.495 52.840 50.745 53.840 50.745 ;
      POLYGON 70.240 48.945 50.440 48.945 50.440 38.645 47.890 38.645 47.890 37.645 50.440 37.645 50.440 29.145 70.240 29.145 ;
      POLYGON 21.100 39.445 23.650 39.445 23.650 40.445 21.100 40.445 21.100 48.945 1.300 48.945 1.300 29.145 21.100 29.145 ;
      POLYGON 21.100 14.715 23.650 14.715 23.650 15.715 21.100 15.715 21.100 24.215 1.300 24.215 1.300 4.415 21.100 4.415 ;
      POLYGON 70.240 24.215 50.440 24.215 50.440 13.915 47.890 13.915 47.890 12.915 50.440 12.915 50.440 4.415 70.240 4.415 ;
  END
END cc_rect_n2
END LIBRARY
