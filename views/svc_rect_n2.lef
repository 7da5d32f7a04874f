VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO svc_rect_n2
  CLASS BLOCK ;
  FOREIGN svc_rect_n2 ;
  ORIGIN 70.410 -0.000 ;
  SIZE 241.450 BY 46.790 ;
  SYMMETRY X Y ;
  PIN ISO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 19.140 1.000 19.540 ;
    END
  END ISO
  PIN RFN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 12.140 1.000 12.540 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.140 1.000 11.540 ;
    END
  END RFP
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.140 1.000 18.540 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.000 10.140 1.000 10.540 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      POLYGON 93.965 0.245 93.965 9.095 84.555 9.095 84.555 8.765 93.635 8.765 93.635 0.575 84.885 0.575 84.885 8.765 84.555 8.765 84.555 0.245 ;
      POLYGON 80.065 0.245 80.065 9.095 70.655 9.095 70.655 8.765 79.735 8.765 79.735 0.575 70.985 0.575 70.985 8.765 70.655 8.765 70.655 0.245 ;
      POLYGON 130.205 0.245 130.205 9.095 120.795 9.095 120.795 8.765 129.875 8.765 129.875 0.575 121.125 0.575 121.125 8.765 120.795 8.765 120.795 0.245 ;
      POLYGON 78.655 1.655 78.655 7.685 72.065 7.685 72.065 7.355 78.325 7.355 78.325 1.985 72.395 1.985 72.395 7.355 72.065 7.355 72.065 1.655 ;
      POLYGON 128.795 1.655 128.795 7.685 122.205 7.685 122.205 7.355 128.465 7.355 128.465 1.985 122.535 1.985 122.535 7.355 122.205 7.355 122.205 1.655 ;
      POLYGON 127.415 3.035 127.415 6.305 123.585 6.305 123.585 5.975 127.085 5.975 127.085 3.365 123.915 3.365 123.915 5.975 123.585 5.975 123.585 3.035 ;
      RECT 124.175 4.945 124.525 5.115 ;
      RECT 124.695 4.340 124.865 4.670 ;
      RECT 125.125 4.340 125.295 4.670 ;
      RECT 125.555 4.340 125.725 4.670 ;
      RECT 125.985 4.340 126.155 4.670 ;
      RECT 126.415 4.340 126.585 4.670 ;
      POLYGON 105.010 0.370 105.010 3.640 98.580 3.640 98.580 3.310 104.680 3.310 104.680 0.700 98.910 0.700 98.910 3.310 98.580 3.310 98.580 0.370 ;
      POLYGON 155.150 0.370 155.150 3.640 148.720 3.640 148.720 3.310 154.820 3.310 154.820 0.700 149.050 0.700 149.050 3.310 148.720 3.310 148.720 0.370 ;
      POLYGON 116.180 0.370 116.180 3.640 109.750 3.640 109.750 3.310 115.850 3.310 115.850 0.700 110.080 0.700 110.080 3.310 109.750 3.310 109.750 0.370 ;
      RECT 110.340 2.280 110.690 2.450 ;
      RECT 149.310 2.280 149.660 2.450 ;
      RECT 99.170 2.280 99.520 2.450 ;
      RECT 114.100 1.675 114.270 2.005 ;
      RECT 153.070 1.675 153.240 2.005 ;
      RECT 113.020 1.675 113.190 2.005 ;
      RECT 154.150 1.675 154.320 2.005 ;
      RECT 111.940 1.675 112.110 2.005 ;
      RECT 99.690 1.675 99.860 2.005 ;
      RECT 100.770 1.675 100.940 2.005 ;
      RECT 101.850 1.675 102.020 2.005 ;
      RECT 102.930 1.675 103.100 2.005 ;
      RECT 104.010 1.675 104.180 2.005 ;
      RECT 110.860 1.675 111.030 2.005 ;
      RECT 115.180 1.675 115.350 2.005 ;
      RECT 149.830 1.675 150.000 2.005 ;
      RECT 150.910 1.675 151.080 2.005 ;
      RECT 151.990 1.675 152.160 2.005 ;
      POLYGON 73.445 6.305 73.445 3.365 73.775 3.365 73.775 5.975 76.945 5.975 76.945 3.365 73.775 3.365 73.445 3.365 73.445 3.035 77.275 3.035 77.275 6.305 ;
      RECT 74.035 4.945 74.385 5.115 ;
      RECT 74.555 4.340 74.725 4.670 ;
      RECT 74.985 4.340 75.155 4.670 ;
      RECT 75.415 4.340 75.585 4.670 ;
      RECT 75.845 4.340 76.015 4.670 ;
      RECT 76.275 4.340 76.445 4.670 ;
      POLYGON 85.965 7.685 85.965 1.985 86.295 1.985 86.295 7.355 92.225 7.355 92.225 1.985 86.295 1.985 85.965 1.985 85.965 1.655 92.555 1.655 92.555 7.685 ;
      POLYGON 91.175 3.035 91.175 6.305 87.345 6.305 87.345 5.975 90.845 5.975 90.845 3.365 87.675 3.365 87.675 5.975 87.345 5.975 87.345 3.035 ;
      RECT 87.935 4.945 88.285 5.115 ;
      RECT 89.745 4.340 89.915 4.670 ;
      RECT 90.175 4.340 90.345 4.670 ;
      RECT 89.315 4.340 89.485 4.670 ;
      RECT 88.885 4.340 89.055 4.670 ;
      RECT 88.455 4.340 88.625 4.670 ;
      POLYGON 159.890 3.640 159.890 0.700 160.220 0.700 160.220 3.310 165.990 3.310 165.990 0.700 160.220 0.700 159.890 0.700 159.890 0.370 166.320 0.370 166.320 3.640 ;
      RECT 160.480 2.280 160.830 2.450 ;
      RECT 161.000 1.675 161.170 2.005 ;
      RECT 162.080 1.675 162.250 2.005 ;
      RECT 163.160 1.675 163.330 2.005 ;
      RECT 164.240 1.675 164.410 2.005 ;
      RECT 165.320 1.675 165.490 2.005 ;
      POLYGON 134.695 9.095 134.695 0.575 135.025 0.575 135.025 8.765 143.775 8.765 143.775 0.575 135.025 0.575 134.695 0.575 134.695 0.245 144.105 0.245 144.105 9.095 ;
      POLYGON 142.695 1.655 142.695 7.685 136.105 7.685 136.105 7.355 142.365 7.355 142.365 1.985 136.435 1.985 136.435 7.355 136.105 7.355 136.105 1.655 ;
      POLYGON 137.485 6.305 137.485 3.365 137.815 3.365 137.815 5.975 140.985 5.975 140.985 3.365 137.815 3.365 137.485 3.365 137.485 3.035 141.315 3.035 141.315 6.305 ;
      RECT 138.075 4.945 138.425 5.115 ;
      RECT 140.315 4.340 140.485 4.670 ;
      RECT 139.885 4.340 140.055 4.670 ;
      RECT 139.455 4.340 139.625 4.670 ;
      RECT 139.025 4.340 139.195 4.670 ;
      RECT 138.595 4.340 138.765 4.670 ;
    LAYER met1 ;
      POLYGON 130.325 0.125 130.325 9.215 120.675 9.215 120.675 8.805 129.915 8.805 129.915 0.535 121.085 0.535 121.085 8.805 120.675 8.805 120.675 0.125 ;
      POLYGON 144.225 0.125 144.225 9.215 134.575 9.215 134.575 8.805 143.815 8.805 143.815 0.535 134.985 0.535 134.985 8.805 134.575 8.805 134.575 0.125 ;
      POLYGON 94.085 0.125 94.085 9.215 84.435 9.215 84.435 8.805 93.675 8.805 93.675 0.535 84.845 0.535 84.845 8.805 84.435 8.805 84.435 0.125 ;
      POLYGON 92.675 1.535 92.675 7.805 85.845 7.805 85.845 7.395 92.265 7.395 92.265 1.945 86.255 1.945 86.255 7.395 85.845 7.395 85.845 1.535 ;
      POLYGON 105.130 0.250 105.130 3.760 98.460 3.760 98.460 3.350 104.720 3.350 104.720 0.660 98.870 0.660 98.870 3.350 98.460 3.350 98.460 0.250 ;
      POLYGON 116.300 0.250 116.300 3.760 109.630 3.760 109.630 3.350 115.890 3.350 115.890 0.660 110.040 0.660 110.040 3.350 109.630 3.350 109.630 0.250 ;
      POLYGON 155.270 0.250 155.270 3.760 148.600 3.760 148.600 3.350 154.860 3.350 154.860 0.660 149.010 0.660 149.010 3.350 148.600 3.350 148.600 0.250 ;
      POLYGON 100.740 3.050 100.740 1.695 100.970 1.695 100.970 2.730 102.900 2.730 102.900 1.695 103.130 1.695 103.130 3.050 ;
      POLYGON 150.880 3.050 150.880 1.695 151.110 1.695 151.110 2.730 153.040 2.730 153.040 1.695 153.270 1.695 153.270 3.050 ;
      POLYGON 111.910 3.050 111.910 1.695 112.140 1.695 112.140 2.730 114.070 2.730 114.070 1.695 114.300 1.695 114.300 3.050 ;
      RECT 149.335 2.205 149.655 2.525 ;
      RECT 110.365 2.205 110.685 2.525 ;
      RECT 99.195 2.205 99.515 2.525 ;
      POLYGON 103.980 1.985 103.980 1.280 102.050 1.280 102.050 1.985 101.820 1.985 101.820 1.280 99.890 1.280 99.890 1.985 99.660 1.985 99.660 0.960 104.210 0.960 104.210 1.985 ;
      POLYGON 115.150 1.985 115.150 1.280 113.220 1.280 113.220 1.985 112.990 1.985 112.990 1.280 111.060 1.280 111.060 1.985 110.830 1.985 110.830 0.960 115.380 0.960 115.380 1.985 ;
      POLYGON 154.120 1.985 154.120 1.280 152.190 1.280 152.190 1.985 151.960 1.985 151.960 1.280 150.030 1.280 150.030 1.985 149.800 1.985 149.800 0.960 154.350 0.960 154.350 1.985 ;
      POLYGON 87.225 6.425 87.225 3.325 87.635 3.325 87.635 6.015 90.885 6.015 90.885 3.325 87.635 3.325 87.225 3.325 87.225 2.915 91.295 2.915 91.295 6.425 ;
      POLYGON 88.855 5.715 88.855 4.360 89.085 4.360 89.085 5.395 89.715 5.395 89.715 4.360 89.945 4.360 89.945 5.715 ;
      RECT 87.960 4.870 88.280 5.190 ;
      POLYGON 90.145 4.650 90.145 3.945 89.515 3.945 89.515 4.650 89.285 4.650 89.285 3.945 88.655 3.945 88.655 4.650 88.425 4.650 88.425 3.625 90.375 3.625 90.375 4.650 ;
      POLYGON 135.985 7.805 135.985 1.945 136.395 1.945 136.395 7.395 142.405 7.395 142.405 1.945 136.395 1.945 135.985 1.945 135.985 1.535 142.815 1.535 142.815 7.805 ;
      POLYGON 141.435 2.915 141.435 6.425 137.365 6.425 137.365 6.015 141.025 6.015 141.025 3.325 137.775 3.325 137.775 6.015 137.365 6.015 137.365 2.915 ;
      POLYGON 138.995 4.360 139.225 4.360 139.225 5.395 139.855 5.395 139.855 4.360 140.085 4.360 140.085 5.715 138.995 5.715 ;
      RECT 138.100 4.870 138.420 5.190 ;
      POLYGON 140.285 4.650 140.285 3.945 139.655 3.945 139.655 4.650 139.425 4.650 139.425 3.945 138.795 3.945 138.795 4.650 138.565 4.650 138.565 3.625 140.515 3.625 140.515 4.650 ;
      POLYGON 122.085 7.805 122.085 1.945 122.495 1.945 122.495 7.395 128.505 7.395 128.505 1.945 122.495 1.945 122.085 1.945 122.085 1.535 128.915 1.535 128.915 7.805 ;
      POLYGON 123.465 6.425 123.465 3.325 123.875 3.325 123.875 6.015 127.125 6.015 127.125 3.325 123.875 3.325 123.465 3.325 123.465 2.915 127.535 2.915 127.535 6.425 ;
      POLYGON 125.095 5.715 125.095 4.360 125.325 4.360 125.325 5.395 125.955 5.395 125.955 4.360 126.185 4.360 126.185 5.715 ;
      RECT 124.200 4.870 124.520 5.190 ;
      POLYGON 126.385 4.650 126.385 3.945 125.755 3.945 125.755 4.650 125.525 4.650 125.525 3.945 124.895 3.945 124.895 4.650 124.665 4.650 124.665 3.625 126.615 3.625 126.615 4.650 ;
      POLYGON 159.770 3.760 159.770 0.660 160.180 0.660 160.180 3.350 166.030 3.350 166.030 0.660 160.180 0.660 159.770 0.660 159.770 0.250 166.440 0.250 166.440 3.760 ;
      POLYGON 162.050 1.695 162.280 1.695 162.280 2.730 164.210 2.730 164.210 1.695 164.440 1.695 164.440 3.050 162.050 3.050 ;
      RECT 160.505 2.205 160.825 2.525 ;
      POLYGON 165.290 1.985 165.290 1.280 163.360 1.280 163.360 1.985 163.130 1.985 163.130 1.280 161.200 1.280 161.200 1.985 160.970 1.985 160.970 0.960 165.520 0.960 165.520 1.985 ;
      POLYGON 70.535 9.215 70.535 0.535 70.945 0.535 70.945 8.805 79.775 8.805 79.775 0.535 70.945 0.535 70.535 0.535 70.535 0.125 80.185 0.125 80.185 9.215 ;
      POLYGON 78.775 1.535 78.775 7.805 71.945 7.805 71.945 7.395 78.365 7.395 78.365 1.945 72.355 1.945 72.355 7.395 71.945 7.395 71.945 1.535 ;
      POLYGON 73.325 6.425 73.325 3.325 73.735 3.325 73.735 6.015 76.985 6.015 76.985 3.325 73.735 3.325 73.325 3.325 73.325 2.915 77.395 2.915 77.395 6.425 ;
      POLYGON 74.955 4.360 75.185 4.360 75.185 5.395 75.815 5.395 75.815 4.360 76.045 4.360 76.045 5.715 74.955 5.715 ;
      RECT 74.060 4.870 74.380 5.190 ;
      POLYGON 76.245 4.650 76.245 3.945 75.615 3.945 75.615 4.650 75.385 4.650 75.385 3.945 74.755 3.945 74.755 4.650 74.525 4.650 74.525 3.625 76.475 3.625 76.475 4.650 ;
    LAYER met2 ;
      RECT 1.000 19.140 136.895 19.540 ;
      RECT 1.000 18.140 217.500 18.540 ;
      RECT 103.400 17.140 162.550 17.540 ;
      RECT 77.600 16.140 151.380 16.540 ;
      RECT 51.000 15.140 160.915 15.540 ;
      RECT 26.600 14.140 112.410 14.540 ;
      RECT 2.200 13.140 101.240 13.540 ;
      RECT 1.000 12.140 102.200 12.540 ;
      RECT 1.000 11.140 76.400 11.540 ;
      RECT 1.000 10.140 215.800 10.540 ;
      RECT 88.920 5.370 89.290 5.740 ;
      RECT 139.060 5.370 139.430 5.740 ;
      RECT 75.020 5.370 75.390 5.740 ;
      RECT 125.160 5.370 125.530 5.740 ;
      RECT 138.075 4.845 138.445 5.215 ;
      RECT 74.035 4.845 74.405 5.215 ;
      RECT 124.175 4.845 124.545 5.215 ;
      RECT 87.935 4.845 88.305 5.215 ;
      RECT 140.080 3.600 140.450 3.970 ;
      RECT 89.940 3.600 90.310 3.970 ;
      RECT 76.040 3.600 76.410 3.970 ;
      RECT 126.180 3.600 126.550 3.970 ;
      RECT 76.040 2.935 76.410 3.305 ;
      RECT 140.080 2.935 140.450 3.305 ;
      RECT 89.940 2.935 90.310 3.305 ;
      RECT 126.180 2.935 126.550 3.305 ;
      RECT 100.805 2.705 101.175 3.075 ;
      RECT 162.115 2.705 162.485 3.075 ;
      RECT 150.945 2.705 151.315 3.075 ;
      RECT 111.975 2.705 112.345 3.075 ;
      RECT 160.480 2.180 160.850 2.550 ;
      RECT 99.170 2.180 99.540 2.550 ;
      RECT 149.310 2.180 149.680 2.550 ;
      RECT 110.340 2.180 110.710 2.550 ;
      RECT 86.320 1.555 86.690 1.925 ;
      RECT 136.460 1.555 136.830 1.925 ;
      RECT 72.420 1.555 72.790 1.925 ;
      RECT 122.560 1.555 122.930 1.925 ;
      RECT 165.085 0.935 165.455 1.305 ;
      RECT 114.945 0.935 115.315 1.305 ;
      RECT 153.915 0.935 154.285 1.305 ;
      RECT 103.775 0.935 104.145 1.305 ;
      RECT 153.915 0.270 154.285 0.640 ;
      RECT 114.945 0.270 115.315 0.640 ;
      RECT 165.085 0.270 165.455 0.640 ;
      RECT 103.775 0.270 104.145 0.640 ;
      RECT 121.150 0.145 121.520 0.515 ;
      RECT 135.050 0.145 135.420 0.515 ;
      RECT 89.940 0.145 90.310 0.515 ;
      RECT 76.040 0.145 76.410 0.515 ;
    LAYER met3 ;
      POLYGON 153.250 21.390 153.250 46.790 126.850 46.790 126.850 21.390 127.100 21.390 127.100 10.090 127.600 10.090 127.600 21.390 ;
      POLYGON 182.650 21.390 182.650 46.790 156.250 46.790 156.250 21.390 156.500 21.390 156.500 10.090 157.000 10.090 157.000 21.390 ;
      POLYGON 212.050 21.390 212.050 46.790 185.650 46.790 185.650 21.390 185.900 21.390 185.900 10.090 186.400 10.090 186.400 21.390 ;
      POLYGON 241.450 21.390 241.450 46.790 215.050 46.790 215.050 21.390 215.300 21.390 215.300 10.090 215.800 10.090 215.800 21.390 ;
      POLYGON 46.050 21.390 46.050 41.790 24.650 41.790 24.650 21.390 24.900 21.390 24.900 12.090 25.400 12.090 25.400 21.390 ;
      POLYGON 70.450 21.390 70.450 41.790 49.050 41.790 49.050 21.390 49.300 21.390 49.300 10.090 49.800 10.090 49.800 21.390 ;
      POLYGON 97.050 21.390 97.050 41.790 75.650 41.790 75.650 21.390 75.900 21.390 75.900 11.090 76.400 11.090 76.400 21.390 ;
      POLYGON 122.850 21.390 122.850 41.790 101.450 41.790 101.450 21.390 101.700 21.390 101.700 12.090 102.200 12.090 102.200 21.390 ;
      POLYGON 21.650 21.390 21.650 41.790 0.250 41.790 0.250 21.390 0.500 21.390 0.500 11.090 1.000 11.090 1.000 21.390 ;
      RECT 86.255 1.490 86.755 19.590 ;
      RECT 72.355 1.490 72.855 19.590 ;
      RECT 122.495 1.490 122.995 19.590 ;
      RECT 136.395 1.490 136.895 19.590 ;
      RECT 165.020 0.205 165.520 18.590 ;
      RECT 153.850 0.205 154.350 18.590 ;
      RECT 217.000 18.090 217.500 18.590 ;
      RECT 187.600 18.090 188.100 18.590 ;
      RECT 138.010 4.780 138.510 18.590 ;
      RECT 158.200 18.090 158.700 18.590 ;
      RECT 128.800 18.090 129.300 18.590 ;
      RECT 124.110 4.780 124.610 18.590 ;
      RECT 138.995 5.305 139.495 17.590 ;
      RECT 162.050 2.640 162.550 17.590 ;
      RECT 103.400 17.090 103.900 17.590 ;
      RECT 150.880 2.640 151.380 16.590 ;
      RECT 125.095 5.305 125.595 16.590 ;
      RECT 77.600 16.090 78.100 16.590 ;
      RECT 140.015 2.870 140.515 15.590 ;
      RECT 126.115 2.870 126.615 15.590 ;
      RECT 103.710 0.205 104.210 15.590 ;
      RECT 114.880 0.205 115.380 15.590 ;
      RECT 149.245 2.115 149.745 15.590 ;
      RECT 51.000 15.090 51.500 15.590 ;
      RECT 160.415 2.115 160.915 15.590 ;
      RECT 73.970 4.780 74.470 15.590 ;
      RECT 87.870 4.780 88.370 15.590 ;
      RECT 111.910 2.640 112.410 14.590 ;
      RECT 88.855 5.305 89.355 14.590 ;
      RECT 26.600 14.090 27.100 14.590 ;
      RECT 74.955 5.305 75.455 13.590 ;
      RECT 100.740 2.640 101.240 13.590 ;
      RECT 2.200 13.090 2.700 13.590 ;
      RECT 75.975 0.080 76.475 10.590 ;
      RECT 99.105 2.115 99.605 10.590 ;
      RECT 121.085 0.080 121.585 10.590 ;
      RECT 89.875 0.080 90.375 10.590 ;
      RECT 110.275 2.115 110.775 10.590 ;
      RECT 134.985 0.080 135.485 10.590 ;
    LAYER met4 ;
      POLYGON 129.550 21.690 152.950 21.690 152.950 46.490 128.150 46.490 128.150 21.690 128.550 21.690 128.550 18.090 129.550 18.090 ;
      POLYGON 158.950 21.690 182.350 21.690 182.350 46.490 157.550 46.490 157.550 21.690 157.950 21.690 157.950 18.090 158.950 18.090 ;
      POLYGON 188.350 21.690 211.750 21.690 211.750 46.490 186.950 46.490 186.950 21.690 187.350 21.690 187.350 18.090 188.350 18.090 ;
      POLYGON 217.750 21.690 241.150 21.690 241.150 46.490 216.350 46.490 216.350 21.690 216.750 21.690 216.750 18.090 217.750 18.090 ;
      POLYGON 27.350 21.690 45.750 21.690 45.750 41.490 25.950 41.490 25.950 21.690 26.350 21.690 26.350 14.090 27.350 14.090 ;
      POLYGON 51.750 21.690 70.150 21.690 70.150 41.490 50.350 41.490 50.350 21.690 50.750 21.690 50.750 15.090 51.750 15.090 ;
      POLYGON 78.350 21.690 96.750 21.690 96.750 41.490 76.950 41.490 76.950 21.690 77.350 21.690 77.350 16.090 78.350 16.090 ;
      POLYGON 104.150 21.690 122.550 21.690 122.550 41.490 102.750 41.490 102.750 21.690 103.150 21.690 103.150 17.090 104.150 17.090 ;
      POLYGON 2.950 21.690 21.350 21.690 21.350 41.490 1.550 41.490 1.550 21.690 1.950 21.690 1.950 13.090 2.950 13.090 ;
  END
END svc_rect_n2
END LIBRARY
