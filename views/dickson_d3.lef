VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dickson_d3
  CLASS BLOCK ;
  FOREIGN dickson_d3 ;
  ORIGIN 59.500 -0.000 ;
  SIZE 156.450 BY 47.370 ;
  SYMMETRY X Y ;
  PIN RFP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 12.720 1.000 13.120 ;
    END
  END RFP
  PIN RFN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 13.720 1.000 14.120 ;
    END
  END RFN
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 100.250 43.070 106.250 45.070 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 100.250 45.470 106.250 47.270 ;
    END
  END VSS
  PIN ISO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 17.720 1.000 18.120 ;
    END
  END ISO
  OBS
    LAYER li1 ;
      POLYGON 83.055 0.245 83.055 10.675 73.645 10.675 73.645 10.345 82.725 10.345 82.725 0.575 73.975 0.575 73.975 10.345 73.645 10.345 73.645 0.245 ;
      POLYGON 75.055 9.265 75.055 1.985 75.385 1.985 75.385 8.935 81.315 8.935 81.315 1.985 75.385 1.985 75.055 1.985 75.055 1.655 81.645 1.655 81.645 9.265 ;
      POLYGON 76.435 7.885 76.435 3.365 76.765 3.365 76.765 7.555 79.935 7.555 79.935 3.365 76.765 3.365 76.435 3.365 76.435 3.035 80.265 3.035 80.265 7.885 ;
      RECT 77.025 6.525 77.375 6.695 ;
      RECT 78.835 4.280 79.005 6.310 ;
      RECT 78.405 4.280 78.575 6.310 ;
      RECT 77.975 4.280 78.145 6.310 ;
      RECT 77.545 4.280 77.715 6.310 ;
      RECT 79.265 4.280 79.435 6.310 ;
      POLYGON 59.745 10.675 59.745 0.575 60.075 0.575 60.075 10.345 68.825 10.345 68.825 0.575 60.075 0.575 59.745 0.575 59.745 0.245 69.155 0.245 69.155 10.675 ;
      POLYGON 67.745 1.655 67.745 9.265 61.155 9.265 61.155 8.935 67.415 8.935 67.415 1.985 61.485 1.985 61.485 8.935 61.155 8.935 61.155 1.655 ;
      POLYGON 62.535 7.885 62.535 3.365 62.865 3.365 62.865 7.555 66.035 7.555 66.035 3.365 62.865 3.365 62.535 3.365 62.535 3.035 66.365 3.035 66.365 7.885 ;
      RECT 63.125 6.525 63.475 6.695 ;
      RECT 64.935 4.280 65.105 6.310 ;
      RECT 63.645 4.280 63.815 6.310 ;
      RECT 64.075 4.280 64.245 6.310 ;
      RECT 64.505 4.280 64.675 6.310 ;
      RECT 65.365 4.280 65.535 6.310 ;
      POLYGON 87.545 10.675 87.545 0.575 87.875 0.575 87.875 10.345 96.625 10.345 96.625 0.575 87.875 0.575 87.545 0.575 87.545 0.245 96.955 0.245 96.955 10.675 ;
      POLYGON 95.545 1.655 95.545 9.265 88.955 9.265 88.955 8.935 95.215 8.935 95.215 1.985 89.285 1.985 89.285 8.935 88.955 8.935 88.955 1.655 ;
      POLYGON 90.335 7.885 90.335 3.365 90.665 3.365 90.665 7.555 93.835 7.555 93.835 3.365 90.665 3.365 90.335 3.365 90.335 3.035 94.165 3.035 94.165 7.885 ;
      RECT 90.925 6.525 91.275 6.695 ;
      RECT 93.165 4.280 93.335 6.310 ;
      RECT 92.735 4.280 92.905 6.310 ;
      RECT 92.305 4.280 92.475 6.310 ;
      RECT 91.875 4.280 92.045 6.310 ;
      RECT 91.445 4.280 91.615 6.310 ;
    LAYER met1 ;
      POLYGON 97.075 0.125 97.075 10.795 87.425 10.795 87.425 10.385 96.665 10.385 96.665 0.535 87.835 0.535 87.835 10.385 87.425 10.385 87.425 0.125 ;
      POLYGON 83.175 0.125 83.175 10.795 73.525 10.795 73.525 10.385 82.765 10.385 82.765 0.535 73.935 0.535 73.935 10.385 73.525 10.385 73.525 0.125 ;
      POLYGON 81.765 1.535 81.765 9.385 74.935 9.385 74.935 8.975 81.355 8.975 81.355 1.945 75.345 1.945 75.345 8.975 74.935 8.975 74.935 1.535 ;
      POLYGON 95.665 1.535 95.665 9.385 88.835 9.385 88.835 8.975 95.255 8.975 95.255 1.945 89.245 1.945 89.245 8.975 88.835 8.975 88.835 1.535 ;
      POLYGON 90.215 8.005 90.215 3.325 90.625 3.325 90.625 7.595 93.875 7.595 93.875 3.325 90.625 3.325 90.215 3.325 90.215 2.915 94.285 2.915 94.285 8.005 ;
      POLYGON 91.845 7.295 91.845 4.250 92.075 4.250 92.075 6.975 92.705 6.975 92.705 4.250 92.935 4.250 92.935 7.295 ;
      RECT 90.935 6.435 91.285 6.785 ;
      POLYGON 93.135 6.340 93.135 3.945 92.505 3.945 92.505 6.340 92.275 6.340 92.275 3.945 91.645 3.945 91.645 6.340 91.415 6.340 91.415 3.625 93.365 3.625 93.365 6.340 ;
      POLYGON 76.315 8.005 76.315 3.325 76.725 3.325 76.725 7.595 79.975 7.595 79.975 3.325 76.725 3.325 76.315 3.325 76.315 2.915 80.385 2.915 80.385 8.005 ;
      POLYGON 77.945 4.250 78.175 4.250 78.175 6.975 78.805 6.975 78.805 4.250 79.035 4.250 79.035 7.295 77.945 7.295 ;
      RECT 77.035 6.435 77.385 6.785 ;
      POLYGON 79.235 6.340 79.235 3.945 78.605 3.945 78.605 6.340 78.375 6.340 78.375 3.945 77.745 3.945 77.745 6.340 77.515 6.340 77.515 3.625 79.465 3.625 79.465 6.340 ;
      POLYGON 59.625 10.795 59.625 0.535 60.035 0.535 60.035 10.385 68.865 10.385 68.865 0.535 60.035 0.535 59.625 0.535 59.625 0.125 69.275 0.125 69.275 10.795 ;
      POLYGON 61.035 9.385 61.035 1.945 61.445 1.945 61.445 8.975 67.455 8.975 67.455 1.945 61.445 1.945 61.035 1.945 61.035 1.535 67.865 1.535 67.865 9.385 ;
      POLYGON 62.415 8.005 62.415 3.325 62.825 3.325 62.825 7.595 66.075 7.595 66.075 3.325 62.825 3.325 62.415 3.325 62.415 2.915 66.485 2.915 66.485 8.005 ;
      POLYGON 64.045 7.295 64.045 4.250 64.275 4.250 64.275 6.975 64.905 6.975 64.905 4.250 65.135 4.250 65.135 7.295 ;
      RECT 63.135 6.435 63.485 6.785 ;
      POLYGON 65.335 6.340 65.335 3.945 64.705 3.945 64.705 6.340 64.475 6.340 64.475 3.945 63.845 3.945 63.845 6.340 63.615 6.340 63.615 3.625 65.565 3.625 65.565 6.340 ;
    LAYER met2 ;
      RECT 1.000 17.720 89.745 18.120 ;
      RECT 51.000 16.720 93.365 17.120 ;
      RECT 26.600 15.720 92.345 16.120 ;
      RECT 2.200 14.720 78.445 15.120 ;
      RECT 1.000 13.720 25.400 14.120 ;
      RECT 49.300 11.720 88.335 12.120 ;
      RECT 91.910 6.950 92.280 7.320 ;
      RECT 64.110 6.950 64.480 7.320 ;
      RECT 78.010 6.950 78.380 7.320 ;
      RECT 90.925 6.425 91.295 6.795 ;
      RECT 77.025 6.425 77.395 6.795 ;
      RECT 63.125 6.425 63.495 6.795 ;
      RECT 79.030 3.600 79.400 3.970 ;
      RECT 92.930 3.600 93.300 3.970 ;
      RECT 65.130 3.600 65.500 3.970 ;
      RECT 77.025 2.935 77.395 3.305 ;
      RECT 63.125 2.935 63.495 3.305 ;
      RECT 90.925 2.935 91.295 3.305 ;
      RECT 61.510 1.555 61.880 1.925 ;
      RECT 75.410 1.555 75.780 1.925 ;
      RECT 89.310 1.555 89.680 1.925 ;
      RECT 63.125 0.145 63.495 0.515 ;
      RECT 74.000 0.145 74.370 0.515 ;
      RECT 87.900 0.145 88.270 0.515 ;
    LAYER met3 ;
      POLYGON 156.450 19.970 156.450 47.370 49.050 47.370 49.050 45.470 100.250 45.470 100.250 47.270 106.250 47.270 106.250 45.470 100.250 45.470 49.050 45.470 49.050 19.970 49.300 19.970 49.300 11.670 49.800 11.670 49.800 19.970 ;
      POLYGON 46.050 19.970 46.050 40.370 24.650 40.370 24.650 19.970 24.900 19.970 24.900 13.670 25.400 13.670 25.400 19.970 ;
      POLYGON 21.650 19.970 21.650 40.370 0.250 40.370 0.250 19.970 0.500 19.970 0.500 12.670 1.000 12.670 1.000 19.970 ;
      RECT 89.245 1.490 89.745 18.170 ;
      RECT 75.345 1.490 75.845 18.170 ;
      RECT 61.445 1.490 61.945 18.170 ;
      RECT 92.865 3.535 93.365 17.170 ;
      RECT 51.000 16.670 51.500 17.170 ;
      RECT 78.965 3.535 79.465 16.170 ;
      RECT 90.860 2.870 91.360 16.170 ;
      RECT 91.845 6.885 92.345 16.170 ;
      RECT 26.600 15.670 27.100 16.170 ;
      RECT 65.065 3.535 65.565 15.170 ;
      RECT 76.960 2.870 77.460 15.170 ;
      RECT 77.945 6.885 78.445 15.170 ;
      RECT 2.200 14.670 2.700 15.170 ;
      RECT 63.060 0.080 63.560 12.170 ;
      RECT 64.045 6.885 64.545 12.170 ;
      RECT 87.835 0.080 88.335 12.170 ;
      RECT 73.935 0.080 74.435 12.170 ;
    LAYER met4 ;
      POLYGON 156.150 45.070 106.250 45.070 106.250 43.070 100.250 43.070 100.250 45.070 50.350 45.070 50.350 20.270 50.750 20.270 50.750 16.670 51.750 16.670 51.750 20.270 156.150 20.270 ;
      POLYGON 2.950 20.270 21.350 20.270 21.350 40.070 1.550 40.070 1.550 20.270 1.950 20.270 1.950 14.670 2.950 14.670 ;
      POLYGON 27.350 20.270 45.750 20.270 45.750 40.070 25.950 40.070 25.950 20.270 26.350 20.270 26.350 15.670 27.350 15.670 ;
  END
END dickson_d3
END LIBRARY
