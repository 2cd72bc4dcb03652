VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO cedar_pdffs_1
  CLASS CORE ;
  FOREIGN cedar_pdffs_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.545 0.085 0.715 1.325 ;
        RECT 1.445 0.085 1.615 0.610 ;
        RECT 3.605 0.085 3.775 0.545 ;
        RECT 6.825 0.085 6.995 0.545 ;
        RECT 9.110 0.085 9.280 0.610 ;
        RECT 0.000 -0.085 9.660 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 9.660 2.805 ;
        RECT 2.685 2.110 2.855 2.635 ;
        RECT 3.605 2.110 3.775 2.635 ;
        RECT 6.825 2.110 6.995 2.635 ;
        RECT 7.760 1.835 7.930 2.635 ;
        RECT 8.690 1.835 8.860 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 9.660 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.850 2.910 ;
    END
  END VPB
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.222000 ;
    ANTENNADIFFAREA 0.260000 ;
    PORT
      LAYER li1 ;
        RECT 0.595 1.985 0.775 2.300 ;
        RECT 0.595 1.815 1.295 1.985 ;
        RECT 0.595 1.630 0.775 1.815 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.144000 ;
    PORT
      LAYER li1 ;
        RECT 6.585 1.385 6.755 1.615 ;
        RECT 6.495 1.105 6.755 1.385 ;
        RECT 6.495 1.055 6.665 1.105 ;
    END
  END D
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.610500 ;
    PORT
      LAYER li1 ;
        RECT 7.965 1.105 8.595 1.275 ;
        RECT 8.420 0.835 8.595 1.105 ;
    END
  END SET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.779000 ;
    PORT
      LAYER li1 ;
        RECT 8.230 1.795 8.400 2.465 ;
        RECT 9.110 2.300 9.280 2.465 ;
        RECT 9.110 1.750 9.575 2.300 ;
        RECT 7.750 0.415 7.920 0.905 ;
        RECT 9.405 0.800 9.575 1.750 ;
      LAYER met1 ;
        RECT 8.200 1.970 8.430 2.045 ;
        RECT 9.360 1.970 9.590 2.045 ;
        RECT 8.200 1.830 9.590 1.970 ;
        RECT 8.200 1.755 8.430 1.830 ;
        RECT 9.360 1.755 9.590 1.830 ;
        RECT 7.690 0.890 7.980 0.935 ;
        RECT 9.375 0.890 9.605 1.030 ;
        RECT 7.690 0.750 9.605 0.890 ;
        RECT 7.690 0.705 7.980 0.750 ;
        RECT 9.375 0.740 9.605 0.750 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.175 0.295 0.345 2.305 ;
        RECT 1.830 1.205 2.000 1.535 ;
        RECT 2.215 1.235 2.385 2.420 ;
        RECT 3.155 2.090 3.325 2.420 ;
        RECT 4.180 1.710 4.355 2.380 ;
        RECT 4.700 2.050 4.870 2.380 ;
        RECT 3.365 1.235 3.535 1.315 ;
        RECT 1.165 1.035 1.335 1.115 ;
        RECT 2.215 1.065 3.535 1.235 ;
        RECT 2.215 1.035 2.385 1.065 ;
        RECT 1.165 0.865 2.385 1.035 ;
        RECT 3.365 0.985 3.535 1.065 ;
        RECT 3.845 0.985 4.015 1.315 ;
        RECT 1.165 0.785 1.335 0.865 ;
        RECT 2.215 0.300 2.385 0.865 ;
        RECT 2.735 0.410 2.905 0.740 ;
        RECT 4.185 0.630 4.355 1.710 ;
        RECT 5.085 0.765 5.255 1.095 ;
        RECT 5.470 0.885 5.640 2.420 ;
        RECT 7.305 2.090 7.475 2.420 ;
        RECT 5.810 1.535 6.140 1.705 ;
        RECT 7.065 1.445 9.005 1.615 ;
        RECT 7.065 1.250 7.235 1.445 ;
        RECT 5.810 1.055 6.140 1.225 ;
        RECT 6.925 1.000 7.235 1.250 ;
        RECT 8.835 1.330 9.005 1.445 ;
        RECT 8.835 1.080 9.070 1.330 ;
        RECT 8.900 1.000 9.070 1.080 ;
        RECT 6.925 0.885 7.095 1.000 ;
        RECT 4.180 0.410 4.355 0.630 ;
        RECT 5.470 0.715 7.095 0.885 ;
        RECT 4.180 0.300 4.350 0.410 ;
        RECT 5.470 0.300 5.640 0.715 ;
        RECT 8.270 0.300 8.440 0.630 ;
      LAYER met1 ;
        RECT 3.095 2.270 3.385 2.315 ;
        RECT 4.640 2.270 4.930 2.315 ;
        RECT 2.750 2.130 6.045 2.270 ;
        RECT 0.115 1.440 0.405 1.485 ;
        RECT 1.770 1.440 2.060 1.485 ;
        RECT 0.115 1.300 2.060 1.440 ;
        RECT 0.115 1.255 0.405 1.300 ;
        RECT 1.770 1.255 2.060 1.300 ;
        RECT 2.750 0.690 2.890 2.130 ;
        RECT 3.095 2.085 3.385 2.130 ;
        RECT 3.860 1.295 4.000 2.130 ;
        RECT 4.640 2.085 4.930 2.130 ;
        RECT 5.905 1.765 6.045 2.130 ;
        RECT 7.245 2.085 7.535 2.315 ;
        RECT 4.155 1.670 4.385 1.745 ;
        RECT 4.155 1.530 5.370 1.670 ;
        RECT 4.155 1.455 4.385 1.530 ;
        RECT 5.230 1.325 5.370 1.530 ;
        RECT 5.860 1.475 6.090 1.765 ;
        RECT 3.815 1.005 4.045 1.295 ;
        RECT 5.230 1.255 6.045 1.325 ;
        RECT 5.230 1.185 6.120 1.255 ;
        RECT 5.025 0.815 5.315 1.045 ;
        RECT 5.830 1.025 6.120 1.185 ;
        RECT 2.675 0.460 2.965 0.690 ;
        RECT 5.100 0.565 5.240 0.815 ;
        RECT 7.320 0.565 7.460 2.085 ;
        RECT 8.210 0.565 8.500 0.610 ;
        RECT 5.100 0.425 8.500 0.565 ;
        RECT 8.210 0.380 8.500 0.425 ;
  END
END cedar_pdffs_1
END LIBRARY
