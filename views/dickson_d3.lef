VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dickson_d3
  CLASS BLOCK ;
  FOREIGN dickson_d3 ;
  ORIGIN 63.100 -0.000 ;
  SIZE 168.450 BY 45.370 ;
  SYMMETRY X Y ;
  PIN ISO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 17.720 1.000 18.120 ;
    END
  END ISO
  PIN RFN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 13.720 1.000 14.120 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 12.720 1.000 13.120 ;
    END
  END RFP
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 16.720 1.000 17.120 ;
    END
  END VOUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.000 11.720 1.000 12.120 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      POLYGON 86.655 0.245 86.655 10.675 77.245 10.675 77.245 10.345 86.325 10.345 86.325 0.575 77.575 0.575 77.575 10.345 77.245 10.345 77.245 0.245 ;
      POLYGON 78.655 9.265 78.655 1.985 78.985 1.985 78.985 8.935 84.915 8.935 84.915 1.985 78.985 1.985 78.655 1.985 78.655 1.655 85.245 1.655 85.245 9.265 ;
      POLYGON 80.035 7.885 80.035 3.365 80.365 3.365 80.365 7.555 83.535 7.555 83.535 3.365 80.365 3.365 80.035 3.365 80.035 3.035 83.865 3.035 83.865 7.885 ;
      RECT 80.625 6.525 80.975 6.695 ;
      RECT 82.435 4.280 82.605 6.310 ;
      RECT 82.005 4.280 82.175 6.310 ;
      RECT 81.575 4.280 81.745 6.310 ;
      RECT 81.145 4.280 81.315 6.310 ;
      RECT 82.865 4.280 83.035 6.310 ;
      POLYGON 63.345 10.675 63.345 0.575 63.675 0.575 63.675 10.345 72.425 10.345 72.425 0.575 63.675 0.575 63.345 0.575 63.345 0.245 72.755 0.245 72.755 10.675 ;
      POLYGON 71.345 1.655 71.345 9.265 64.755 9.265 64.755 8.935 71.015 8.935 71.015 1.985 65.085 1.985 65.085 8.935 64.755 8.935 64.755 1.655 ;
      POLYGON 66.135 7.885 66.135 3.365 66.465 3.365 66.465 7.555 69.635 7.555 69.635 3.365 66.465 3.365 66.135 3.365 66.135 3.035 69.965 3.035 69.965 7.885 ;
      RECT 66.725 6.525 67.075 6.695 ;
      RECT 68.535 4.280 68.705 6.310 ;
      RECT 67.245 4.280 67.415 6.310 ;
      RECT 67.675 4.280 67.845 6.310 ;
      RECT 68.105 4.280 68.275 6.310 ;
      RECT 68.965 4.280 69.135 6.310 ;
      POLYGON 91.145 10.675 91.145 0.575 91.475 0.575 91.475 10.345 100.225 10.345 100.225 0.575 91.475 0.575 91.145 0.575 91.145 0.245 100.555 0.245 100.555 10.675 ;
      POLYGON 99.145 1.655 99.145 9.265 92.555 9.265 92.555 8.935 98.815 8.935 98.815 1.985 92.885 1.985 92.885 8.935 92.555 8.935 92.555 1.655 ;
      POLYGON 93.935 7.885 93.935 3.365 94.265 3.365 94.265 7.555 97.435 7.555 97.435 3.365 94.265 3.365 93.935 3.365 93.935 3.035 97.765 3.035 97.765 7.885 ;
      RECT 94.525 6.525 94.875 6.695 ;
      RECT 96.765 4.280 96.935 6.310 ;
      RECT 96.335 4.280 96.505 6.310 ;
      RECT 95.905 4.280 96.075 6.310 ;
      RECT 95.475 4.280 95.645 6.310 ;
      RECT 95.045 4.280 95.215 6.310 ;
    LAYER met1 ;
      POLYGON 100.675 0.125 100.675 10.795 91.025 10.795 91.025 10.385 100.265 10.385 100.265 0.535 91.435 0.535 91.435 10.385 91.025 10.385 91.025 0.125 ;
      POLYGON 86.775 0.125 86.775 10.795 77.125 10.795 77.125 10.385 86.365 10.385 86.365 0.535 77.535 0.535 77.535 10.385 77.125 10.385 77.125 0.125 ;
      POLYGON 85.365 1.535 85.365 9.385 78.535 9.385 78.535 8.975 84.955 8.975 84.955 1.945 78.945 1.945 78.945 8.975 78.535 8.975 78.535 1.535 ;
      POLYGON 99.265 1.535 99.265 9.385 92.435 9.385 92.435 8.975 98.855 8.975 98.855 1.945 92.845 1.945 92.845 8.975 92.435 8.975 92.435 1.535 ;
      POLYGON 93.815 8.005 93.815 3.325 94.225 3.325 94.225 7.595 97.475 7.595 97.475 3.325 94.225 3.325 93.815 3.325 93.815 2.915 97.885 2.915 97.885 8.005 ;
      POLYGON 95.445 7.295 95.445 4.250 95.675 4.250 95.675 6.975 96.305 6.975 96.305 4.250 96.535 4.250 96.535 7.295 ;
      RECT 94.550 6.450 94.870 6.770 ;
      POLYGON 96.735 6.340 96.735 3.945 96.105 3.945 96.105 6.340 95.875 6.340 95.875 3.945 95.245 3.945 95.245 6.340 95.015 6.340 95.015 3.625 96.965 3.625 96.965 6.340 ;
      POLYGON 79.915 8.005 79.915 3.325 80.325 3.325 80.325 7.595 83.575 7.595 83.575 3.325 80.325 3.325 79.915 3.325 79.915 2.915 83.985 2.915 83.985 8.005 ;
      POLYGON 81.545 4.250 81.775 4.250 81.775 6.975 82.405 6.975 82.405 4.250 82.635 4.250 82.635 7.295 81.545 7.295 ;
      RECT 80.650 6.450 80.970 6.770 ;
      POLYGON 82.835 6.340 82.835 3.945 82.205 3.945 82.205 6.340 81.975 6.340 81.975 3.945 81.345 3.945 81.345 6.340 81.115 6.340 81.115 3.625 83.065 3.625 83.065 6.340 ;
      POLYGON 63.225 10.795 63.225 0.535 63.635 0.535 63.635 10.385 72.465 10.385 72.465 0.535 63.635 0.535 63.225 0.535 63.225 0.125 72.875 0.125 72.875 10.795 ;
      POLYGON 64.635 9.385 64.635 1.945 65.045 1.945 65.045 8.975 71.055 8.975 71.055 1.945 65.045 1.945 64.635 1.945 64.635 1.535 71.465 1.535 71.465 9.385 ;
      POLYGON 66.015 8.005 66.015 3.325 66.425 3.325 66.425 7.595 69.675 7.595 69.675 3.325 66.425 3.325 66.015 3.325 66.015 2.915 70.085 2.915 70.085 8.005 ;
      POLYGON 67.645 7.295 67.645 4.250 67.875 4.250 67.875 6.975 68.505 6.975 68.505 4.250 68.735 4.250 68.735 7.295 ;
      RECT 66.750 6.450 67.070 6.770 ;
      POLYGON 68.935 6.340 68.935 3.945 68.305 3.945 68.305 6.340 68.075 6.340 68.075 3.945 67.445 3.945 67.445 6.340 67.215 6.340 67.215 3.625 69.165 3.625 69.165 6.340 ;
    LAYER met2 ;
      RECT 1.000 17.720 93.345 18.120 ;
      RECT 1.000 16.720 144.500 17.120 ;
      RECT 26.600 15.720 95.945 16.120 ;
      RECT 2.200 14.720 82.045 15.120 ;
      RECT 1.000 13.720 25.400 14.120 ;
      RECT 1.000 11.720 142.800 12.120 ;
      RECT 81.610 6.950 81.980 7.320 ;
      RECT 67.710 6.950 68.080 7.320 ;
      RECT 95.510 6.950 95.880 7.320 ;
      RECT 80.625 6.425 80.995 6.795 ;
      RECT 66.725 6.425 67.095 6.795 ;
      RECT 94.525 6.425 94.895 6.795 ;
      RECT 82.630 3.600 83.000 3.970 ;
      RECT 96.530 3.600 96.900 3.970 ;
      RECT 68.730 3.600 69.100 3.970 ;
      RECT 94.525 2.935 94.895 3.305 ;
      RECT 66.725 2.935 67.095 3.305 ;
      RECT 80.625 2.935 80.995 3.305 ;
      RECT 92.910 1.555 93.280 1.925 ;
      RECT 65.110 1.555 65.480 1.925 ;
      RECT 79.010 1.555 79.380 1.925 ;
      RECT 91.500 0.145 91.870 0.515 ;
      RECT 66.725 0.145 67.095 0.515 ;
      RECT 77.600 0.145 77.970 0.515 ;
    LAYER met3 ;
      POLYGON 75.450 19.970 75.450 45.370 49.050 45.370 49.050 19.970 49.300 19.970 49.300 11.670 49.800 11.670 49.800 19.970 ;
      POLYGON 109.650 19.970 109.650 45.370 83.250 45.370 83.250 19.970 83.500 19.970 83.500 11.670 84.000 11.670 84.000 19.970 ;
      POLYGON 139.050 19.970 139.050 45.370 112.650 45.370 112.650 19.970 112.900 19.970 112.900 11.670 113.400 11.670 113.400 19.970 ;
      POLYGON 168.450 19.970 168.450 45.370 142.050 45.370 142.050 19.970 142.300 19.970 142.300 11.670 142.800 11.670 142.800 19.970 ;
      POLYGON 46.050 19.970 46.050 40.370 24.650 40.370 24.650 19.970 24.900 19.970 24.900 13.670 25.400 13.670 25.400 19.970 ;
      POLYGON 21.650 19.970 21.650 40.370 0.250 40.370 0.250 19.970 0.500 19.970 0.500 12.670 1.000 12.670 1.000 19.970 ;
      RECT 65.045 1.490 65.545 18.170 ;
      RECT 92.845 1.490 93.345 18.170 ;
      RECT 78.945 1.490 79.445 18.170 ;
      RECT 96.465 3.535 96.965 17.170 ;
      RECT 51.000 16.670 51.500 17.170 ;
      RECT 85.200 16.670 85.700 17.170 ;
      RECT 114.600 16.670 115.100 17.170 ;
      RECT 144.000 16.670 144.500 17.170 ;
      RECT 94.460 2.870 94.960 16.170 ;
      RECT 82.565 3.535 83.065 16.170 ;
      RECT 95.445 6.885 95.945 16.170 ;
      RECT 26.600 15.670 27.100 16.170 ;
      RECT 68.665 3.535 69.165 15.170 ;
      RECT 80.560 2.870 81.060 15.170 ;
      RECT 81.545 6.885 82.045 15.170 ;
      RECT 2.200 14.670 2.700 15.170 ;
      RECT 66.660 0.080 67.160 12.170 ;
      RECT 91.435 0.080 91.935 12.170 ;
      RECT 67.645 6.885 68.145 12.170 ;
      RECT 77.535 0.080 78.035 12.170 ;
    LAYER met4 ;
      POLYGON 51.750 20.270 75.150 20.270 75.150 45.070 50.350 45.070 50.350 20.270 50.750 20.270 50.750 16.670 51.750 16.670 ;
      POLYGON 85.950 20.270 109.350 20.270 109.350 45.070 84.550 45.070 84.550 20.270 84.950 20.270 84.950 16.670 85.950 16.670 ;
      POLYGON 115.350 20.270 138.750 20.270 138.750 45.070 113.950 45.070 113.950 20.270 114.350 20.270 114.350 16.670 115.350 16.670 ;
      POLYGON 144.750 20.270 168.150 20.270 168.150 45.070 143.350 45.070 143.350 20.270 143.750 20.270 143.750 16.670 144.750 16.670 ;
      POLYGON 27.350 20.270 45.750 20.270 45.750 40.070 25.950 40.070 25.950 20.270 26.350 20.270 26.350 15.670 27.350 15.670 ;
      POLYGON 2.950 20.270 21.350 20.270 21.350 40.070 1.550 40.070 1.550 20.270 1.950 20.270 1.950 14.670 2.950 14.670 ;
  END
END dickson_d3
END LIBRARY
