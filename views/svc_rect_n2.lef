VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO svc_rect_n2
  CLASS BLOCK ;
  FOREIGN svc_rect_n2 ;
  ORIGIN 66.810 -0.000 ;
  SIZE 230.650 BY 48.790 ;
  SYMMETRY X Y ;
  PIN RFP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.140 1.000 11.540 ;
    END
  END RFP
  PIN RFN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 12.140 1.000 12.540 ;
    END
  END RFN
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 174.450 44.490 180.450 46.490 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 174.450 46.890 180.450 48.690 ;
    END
  END VSS
  PIN ISO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 19.140 1.000 19.540 ;
    END
  END ISO
  OBS
    LAYER li1 ;
      POLYGON 90.365 0.245 90.365 9.095 80.955 9.095 80.955 8.765 90.035 8.765 90.035 0.575 81.285 0.575 81.285 8.765 80.955 8.765 80.955 0.245 ;
      POLYGON 76.465 0.245 76.465 9.095 67.055 9.095 67.055 8.765 76.135 8.765 76.135 0.575 67.385 0.575 67.385 8.765 67.055 8.765 67.055 0.245 ;
      POLYGON 126.605 0.245 126.605 9.095 117.195 9.095 117.195 8.765 126.275 8.765 126.275 0.575 117.525 0.575 117.525 8.765 117.195 8.765 117.195 0.245 ;
      POLYGON 75.055 1.655 75.055 7.685 68.465 7.685 68.465 7.355 74.725 7.355 74.725 1.985 68.795 1.985 68.795 7.355 68.465 7.355 68.465 1.655 ;
      POLYGON 125.195 1.655 125.195 7.685 118.605 7.685 118.605 7.355 124.865 7.355 124.865 1.985 118.935 1.985 118.935 7.355 118.605 7.355 118.605 1.655 ;
      POLYGON 123.815 3.035 123.815 6.305 119.985 6.305 119.985 5.975 123.485 5.975 123.485 3.365 120.315 3.365 120.315 5.975 119.985 5.975 119.985 3.035 ;
      RECT 120.575 4.945 120.925 5.115 ;
      RECT 121.095 4.340 121.265 4.670 ;
      RECT 121.525 4.340 121.695 4.670 ;
      RECT 121.955 4.340 122.125 4.670 ;
      RECT 122.385 4.340 122.555 4.670 ;
      RECT 122.815 4.340 122.985 4.670 ;
      POLYGON 101.410 0.370 101.410 3.640 94.980 3.640 94.980 3.310 101.080 3.310 101.080 0.700 95.310 0.700 95.310 3.310 94.980 3.310 94.980 0.370 ;
      POLYGON 151.550 0.370 151.550 3.640 145.120 3.640 145.120 3.310 151.220 3.310 151.220 0.700 145.450 0.700 145.450 3.310 145.120 3.310 145.120 0.370 ;
      POLYGON 112.580 0.370 112.580 3.640 106.150 3.640 106.150 3.310 112.250 3.310 112.250 0.700 106.480 0.700 106.480 3.310 106.150 3.310 106.150 0.370 ;
      RECT 106.740 2.280 107.090 2.450 ;
      RECT 145.710 2.280 146.060 2.450 ;
      RECT 95.570 2.280 95.920 2.450 ;
      RECT 110.500 1.675 110.670 2.005 ;
      RECT 149.470 1.675 149.640 2.005 ;
      RECT 109.420 1.675 109.590 2.005 ;
      RECT 150.550 1.675 150.720 2.005 ;
      RECT 108.340 1.675 108.510 2.005 ;
      RECT 96.090 1.675 96.260 2.005 ;
      RECT 97.170 1.675 97.340 2.005 ;
      RECT 98.250 1.675 98.420 2.005 ;
      RECT 99.330 1.675 99.500 2.005 ;
      RECT 100.410 1.675 100.580 2.005 ;
      RECT 107.260 1.675 107.430 2.005 ;
      RECT 111.580 1.675 111.750 2.005 ;
      RECT 146.230 1.675 146.400 2.005 ;
      RECT 147.310 1.675 147.480 2.005 ;
      RECT 148.390 1.675 148.560 2.005 ;
      POLYGON 69.845 6.305 69.845 3.365 70.175 3.365 70.175 5.975 73.345 5.975 73.345 3.365 70.175 3.365 69.845 3.365 69.845 3.035 73.675 3.035 73.675 6.305 ;
      RECT 70.435 4.945 70.785 5.115 ;
      RECT 70.955 4.340 71.125 4.670 ;
      RECT 71.385 4.340 71.555 4.670 ;
      RECT 71.815 4.340 71.985 4.670 ;
      RECT 72.245 4.340 72.415 4.670 ;
      RECT 72.675 4.340 72.845 4.670 ;
      POLYGON 82.365 7.685 82.365 1.985 82.695 1.985 82.695 7.355 88.625 7.355 88.625 1.985 82.695 1.985 82.365 1.985 82.365 1.655 88.955 1.655 88.955 7.685 ;
      POLYGON 87.575 3.035 87.575 6.305 83.745 6.305 83.745 5.975 87.245 5.975 87.245 3.365 84.075 3.365 84.075 5.975 83.745 5.975 83.745 3.035 ;
      RECT 84.335 4.945 84.685 5.115 ;
      RECT 86.145 4.340 86.315 4.670 ;
      RECT 86.575 4.340 86.745 4.670 ;
      RECT 85.715 4.340 85.885 4.670 ;
      RECT 85.285 4.340 85.455 4.670 ;
      RECT 84.855 4.340 85.025 4.670 ;
      POLYGON 156.290 3.640 156.290 0.700 156.620 0.700 156.620 3.310 162.390 3.310 162.390 0.700 156.620 0.700 156.290 0.700 156.290 0.370 162.720 0.370 162.720 3.640 ;
      RECT 156.880 2.280 157.230 2.450 ;
      RECT 157.400 1.675 157.570 2.005 ;
      RECT 158.480 1.675 158.650 2.005 ;
      RECT 159.560 1.675 159.730 2.005 ;
      RECT 160.640 1.675 160.810 2.005 ;
      RECT 161.720 1.675 161.890 2.005 ;
      POLYGON 131.095 9.095 131.095 0.575 131.425 0.575 131.425 8.765 140.175 8.765 140.175 0.575 131.425 0.575 131.095 0.575 131.095 0.245 140.505 0.245 140.505 9.095 ;
      POLYGON 139.095 1.655 139.095 7.685 132.505 7.685 132.505 7.355 138.765 7.355 138.765 1.985 132.835 1.985 132.835 7.355 132.505 7.355 132.505 1.655 ;
      POLYGON 133.885 6.305 133.885 3.365 134.215 3.365 134.215 5.975 137.385 5.975 137.385 3.365 134.215 3.365 133.885 3.365 133.885 3.035 137.715 3.035 137.715 6.305 ;
      RECT 134.475 4.945 134.825 5.115 ;
      RECT 136.715 4.340 136.885 4.670 ;
      RECT 136.285 4.340 136.455 4.670 ;
      RECT 135.855 4.340 136.025 4.670 ;
      RECT 135.425 4.340 135.595 4.670 ;
      RECT 134.995 4.340 135.165 4.670 ;
    LAYER met1 ;
      POLYGON 140.625 0.125 140.625 9.215 130.975 9.215 130.975 8.805 140.215 8.805 140.215 0.535 131.385 0.535 131.385 8.805 130.975 8.805 130.975 0.125 ;
      POLYGON 90.485 0.125 90.485 9.215 80.835 9.215 80.835 8.805 90.075 8.805 90.075 0.535 81.245 0.535 81.245 8.805 80.835 8.805 80.835 0.125 ;
      POLYGON 89.075 1.535 89.075 7.805 82.245 7.805 82.245 7.395 88.665 7.395 88.665 1.945 82.655 1.945 82.655 7.395 82.245 7.395 82.245 1.535 ;
      POLYGON 87.695 2.915 87.695 6.425 83.625 6.425 83.625 6.015 87.285 6.015 87.285 3.325 84.035 3.325 84.035 6.015 83.625 6.015 83.625 2.915 ;
      POLYGON 85.255 5.715 85.255 4.360 85.485 4.360 85.485 5.395 86.115 5.395 86.115 4.360 86.345 4.360 86.345 5.715 ;
      RECT 84.345 4.855 84.695 5.205 ;
      POLYGON 86.545 4.650 86.545 3.945 85.915 3.945 85.915 4.650 85.685 4.650 85.685 3.945 85.055 3.945 85.055 4.650 84.825 4.650 84.825 3.625 86.775 3.625 86.775 4.650 ;
      POLYGON 101.530 0.250 101.530 3.760 94.860 3.760 94.860 3.350 101.120 3.350 101.120 0.660 95.270 0.660 95.270 3.350 94.860 3.350 94.860 0.250 ;
      POLYGON 112.700 0.250 112.700 3.760 106.030 3.760 106.030 3.350 112.290 3.350 112.290 0.660 106.440 0.660 106.440 3.350 106.030 3.350 106.030 0.250 ;
      POLYGON 151.670 0.250 151.670 3.760 145.000 3.760 145.000 3.350 151.260 3.350 151.260 0.660 145.410 0.660 145.410 3.350 145.000 3.350 145.000 0.250 ;
      POLYGON 108.310 3.050 108.310 1.695 108.540 1.695 108.540 2.730 110.470 2.730 110.470 1.695 110.700 1.695 110.700 3.050 ;
      POLYGON 97.140 1.695 97.370 1.695 97.370 2.730 99.300 2.730 99.300 1.695 99.530 1.695 99.530 3.050 97.140 3.050 ;
      POLYGON 147.280 3.050 147.280 1.695 147.510 1.695 147.510 2.730 149.440 2.730 149.440 1.695 149.670 1.695 149.670 3.050 ;
      RECT 145.720 2.190 146.070 2.540 ;
      RECT 95.580 2.190 95.930 2.540 ;
      RECT 106.750 2.190 107.100 2.540 ;
      POLYGON 100.380 1.985 100.380 1.280 98.450 1.280 98.450 1.985 98.220 1.985 98.220 1.280 96.290 1.280 96.290 1.985 96.060 1.985 96.060 0.960 100.610 0.960 100.610 1.985 ;
      POLYGON 150.520 1.985 150.520 1.280 148.590 1.280 148.590 1.985 148.360 1.985 148.360 1.280 146.430 1.280 146.430 1.985 146.200 1.985 146.200 0.960 150.750 0.960 150.750 1.985 ;
      POLYGON 111.550 1.985 111.550 1.280 109.620 1.280 109.620 1.985 109.390 1.985 109.390 1.280 107.460 1.280 107.460 1.985 107.230 1.985 107.230 0.960 111.780 0.960 111.780 1.985 ;
      POLYGON 132.385 7.805 132.385 1.945 132.795 1.945 132.795 7.395 138.805 7.395 138.805 1.945 132.795 1.945 132.385 1.945 132.385 1.535 139.215 1.535 139.215 7.805 ;
      POLYGON 137.835 2.915 137.835 6.425 133.765 6.425 133.765 6.015 137.425 6.015 137.425 3.325 134.175 3.325 134.175 6.015 133.765 6.015 133.765 2.915 ;
      POLYGON 135.395 4.360 135.625 4.360 135.625 5.395 136.255 5.395 136.255 4.360 136.485 4.360 136.485 5.715 135.395 5.715 ;
      RECT 134.485 4.855 134.835 5.205 ;
      POLYGON 136.685 4.650 136.685 3.945 136.055 3.945 136.055 4.650 135.825 4.650 135.825 3.945 135.195 3.945 135.195 4.650 134.965 4.650 134.965 3.625 136.915 3.625 136.915 4.650 ;
      POLYGON 156.170 3.760 156.170 0.660 156.580 0.660 156.580 3.350 162.430 3.350 162.430 0.660 156.580 0.660 156.170 0.660 156.170 0.250 162.840 0.250 162.840 3.760 ;
      POLYGON 158.450 1.695 158.680 1.695 158.680 2.730 160.610 2.730 160.610 1.695 160.840 1.695 160.840 3.050 158.450 3.050 ;
      RECT 156.890 2.190 157.240 2.540 ;
      POLYGON 161.690 1.985 161.690 1.280 159.760 1.280 159.760 1.985 159.530 1.985 159.530 1.280 157.600 1.280 157.600 1.985 157.370 1.985 157.370 0.960 161.920 0.960 161.920 1.985 ;
      POLYGON 66.935 9.215 66.935 0.535 67.345 0.535 67.345 8.805 76.175 8.805 76.175 0.535 67.345 0.535 66.935 0.535 66.935 0.125 76.585 0.125 76.585 9.215 ;
      POLYGON 75.175 1.535 75.175 7.805 68.345 7.805 68.345 7.395 74.765 7.395 74.765 1.945 68.755 1.945 68.755 7.395 68.345 7.395 68.345 1.535 ;
      POLYGON 69.725 6.425 69.725 3.325 70.135 3.325 70.135 6.015 73.385 6.015 73.385 3.325 70.135 3.325 69.725 3.325 69.725 2.915 73.795 2.915 73.795 6.425 ;
      POLYGON 71.355 4.360 71.585 4.360 71.585 5.395 72.215 5.395 72.215 4.360 72.445 4.360 72.445 5.715 71.355 5.715 ;
      RECT 70.445 4.855 70.795 5.205 ;
      POLYGON 72.645 4.650 72.645 3.945 72.015 3.945 72.015 4.650 71.785 4.650 71.785 3.945 71.155 3.945 71.155 4.650 70.925 4.650 70.925 3.625 72.875 3.625 72.875 4.650 ;
      POLYGON 117.075 9.215 117.075 0.535 117.485 0.535 117.485 8.805 126.315 8.805 126.315 0.535 117.485 0.535 117.075 0.535 117.075 0.125 126.725 0.125 126.725 9.215 ;
      POLYGON 118.485 7.805 118.485 1.945 118.895 1.945 118.895 7.395 124.905 7.395 124.905 1.945 118.895 1.945 118.485 1.945 118.485 1.535 125.315 1.535 125.315 7.805 ;
      POLYGON 123.935 2.915 123.935 6.425 119.865 6.425 119.865 6.015 123.525 6.015 123.525 3.325 120.275 3.325 120.275 6.015 119.865 6.015 119.865 2.915 ;
      POLYGON 121.495 5.715 121.495 4.360 121.725 4.360 121.725 5.395 122.355 5.395 122.355 4.360 122.585 4.360 122.585 5.715 ;
      RECT 120.585 4.855 120.935 5.205 ;
      POLYGON 122.785 4.650 122.785 3.945 122.155 3.945 122.155 4.650 121.925 4.650 121.925 3.945 121.295 3.945 121.295 4.650 121.065 4.650 121.065 3.625 123.015 3.625 123.015 4.650 ;
    LAYER met2 ;
      RECT 1.000 19.140 133.295 19.540 ;
      RECT 120.510 18.140 161.920 18.540 ;
      RECT 99.800 17.140 158.950 17.540 ;
      RECT 75.400 16.140 147.780 16.540 ;
      RECT 51.000 15.140 157.315 15.540 ;
      RECT 26.600 14.140 108.810 14.540 ;
      RECT 2.200 13.140 97.640 13.540 ;
      RECT 1.000 12.140 98.600 12.540 ;
      RECT 1.000 11.140 74.200 11.540 ;
      RECT 49.300 10.140 131.885 10.540 ;
      RECT 135.460 5.370 135.830 5.740 ;
      RECT 71.420 5.370 71.790 5.740 ;
      RECT 85.320 5.370 85.690 5.740 ;
      RECT 121.560 5.370 121.930 5.740 ;
      RECT 134.475 4.845 134.845 5.215 ;
      RECT 70.435 4.845 70.805 5.215 ;
      RECT 84.335 4.845 84.705 5.215 ;
      RECT 120.575 4.845 120.945 5.215 ;
      RECT 136.480 3.600 136.850 3.970 ;
      RECT 72.440 3.600 72.810 3.970 ;
      RECT 86.340 3.600 86.710 3.970 ;
      RECT 122.580 3.600 122.950 3.970 ;
      RECT 122.580 2.935 122.950 3.305 ;
      RECT 72.440 2.935 72.810 3.305 ;
      RECT 86.340 2.935 86.710 3.305 ;
      RECT 136.480 2.935 136.850 3.305 ;
      RECT 97.205 2.705 97.575 3.075 ;
      RECT 147.345 2.705 147.715 3.075 ;
      RECT 108.375 2.705 108.745 3.075 ;
      RECT 158.515 2.705 158.885 3.075 ;
      RECT 156.880 2.180 157.250 2.550 ;
      RECT 145.710 2.180 146.080 2.550 ;
      RECT 106.740 2.180 107.110 2.550 ;
      RECT 95.570 2.180 95.940 2.550 ;
      RECT 132.860 1.555 133.230 1.925 ;
      RECT 118.960 1.555 119.330 1.925 ;
      RECT 68.820 1.555 69.190 1.925 ;
      RECT 82.720 1.555 83.090 1.925 ;
      RECT 100.175 0.935 100.545 1.305 ;
      RECT 111.345 0.935 111.715 1.305 ;
      RECT 150.315 0.935 150.685 1.305 ;
      RECT 161.485 0.935 161.855 1.305 ;
      RECT 100.175 0.270 100.545 0.640 ;
      RECT 150.315 0.270 150.685 0.640 ;
      RECT 111.345 0.270 111.715 0.640 ;
      RECT 161.485 0.270 161.855 0.640 ;
      RECT 131.450 0.145 131.820 0.515 ;
      RECT 86.340 0.145 86.710 0.515 ;
      RECT 72.440 0.145 72.810 0.515 ;
      RECT 117.550 0.145 117.920 0.515 ;
    LAYER met3 ;
      POLYGON 230.650 21.390 230.650 48.790 123.250 48.790 123.250 46.890 174.450 46.890 174.450 48.690 180.450 48.690 180.450 46.890 174.450 46.890 123.250 46.890 123.250 21.390 123.500 21.390 123.500 10.090 124.000 10.090 124.000 21.390 ;
      POLYGON 46.050 21.390 46.050 41.790 24.650 41.790 24.650 21.390 24.900 21.390 24.900 12.090 25.400 12.090 25.400 21.390 ;
      POLYGON 94.850 21.390 94.850 41.790 73.450 41.790 73.450 21.390 73.700 21.390 73.700 11.090 74.200 11.090 74.200 21.390 ;
      POLYGON 21.650 21.390 21.650 41.790 0.250 41.790 0.250 21.390 0.500 21.390 0.500 11.090 1.000 11.090 1.000 21.390 ;
      POLYGON 70.450 21.390 70.450 41.790 49.050 41.790 49.050 21.390 49.300 21.390 49.300 10.090 49.800 10.090 49.800 21.390 ;
      POLYGON 119.250 21.390 119.250 41.790 97.850 41.790 97.850 21.390 98.100 21.390 98.100 12.090 98.600 12.090 98.600 21.390 ;
      RECT 82.655 1.490 83.155 19.590 ;
      RECT 132.795 1.490 133.295 19.590 ;
      RECT 68.755 1.490 69.255 19.590 ;
      RECT 118.895 1.490 119.395 19.590 ;
      RECT 125.200 18.090 125.700 18.590 ;
      RECT 120.510 4.780 121.010 18.590 ;
      RECT 134.410 4.780 134.910 18.590 ;
      RECT 150.250 0.205 150.750 18.590 ;
      RECT 161.420 0.205 161.920 18.590 ;
      RECT 158.450 2.640 158.950 17.590 ;
      RECT 135.395 5.305 135.895 17.590 ;
      RECT 99.800 17.090 100.300 17.590 ;
      RECT 147.280 2.640 147.780 16.590 ;
      RECT 121.495 5.305 121.995 16.590 ;
      RECT 75.400 16.090 75.900 16.590 ;
      RECT 111.280 0.205 111.780 15.590 ;
      RECT 70.370 4.780 70.870 15.590 ;
      RECT 122.515 2.870 123.015 15.590 ;
      RECT 51.000 15.090 51.500 15.590 ;
      RECT 84.270 4.780 84.770 15.590 ;
      RECT 100.110 0.205 100.610 15.590 ;
      RECT 156.815 2.115 157.315 15.590 ;
      RECT 145.645 2.115 146.145 15.590 ;
      RECT 136.415 2.870 136.915 15.590 ;
      RECT 108.310 2.640 108.810 14.590 ;
      RECT 85.255 5.305 85.755 14.590 ;
      RECT 26.600 14.090 27.100 14.590 ;
      RECT 97.140 2.640 97.640 13.590 ;
      RECT 2.200 13.090 2.700 13.590 ;
      RECT 71.355 5.305 71.855 13.590 ;
      RECT 86.275 0.080 86.775 10.590 ;
      RECT 72.375 0.080 72.875 10.590 ;
      RECT 95.505 2.115 96.005 10.590 ;
      RECT 117.485 0.080 117.985 10.590 ;
      RECT 131.385 0.080 131.885 10.590 ;
      RECT 106.675 2.115 107.175 10.590 ;
    LAYER met4 ;
      POLYGON 180.450 44.490 174.450 44.490 174.450 46.490 124.550 46.490 124.550 21.690 124.950 21.690 124.950 18.090 125.950 18.090 125.950 21.690 230.350 21.690 230.350 46.490 180.450 46.490 ;
      POLYGON 27.350 21.690 45.750 21.690 45.750 41.490 25.950 41.490 25.950 21.690 26.350 21.690 26.350 14.090 27.350 14.090 ;
      POLYGON 100.550 21.690 118.950 21.690 118.950 41.490 99.150 41.490 99.150 21.690 99.550 21.690 99.550 17.090 100.550 17.090 ;
      POLYGON 76.150 21.690 94.550 21.690 94.550 41.490 74.750 41.490 74.750 21.690 75.150 21.690 75.150 16.090 76.150 16.090 ;
      POLYGON 51.750 21.690 70.150 21.690 70.150 41.490 50.350 41.490 50.350 21.690 50.750 21.690 50.750 15.090 51.750 15.090 ;
      POLYGON 2.950 21.690 21.350 21.690 21.350 41.490 1.550 41.490 1.550 21.690 1.950 21.690 1.950 13.090 2.950 13.090 ;
  END
END svc_rect_n2
END LIBRARY
