VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO cedar_pdffr_1
  CLASS CORE ;
  FOREIGN cedar_pdffr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 2.720 ;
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
        RECT 6.465 0.085 6.635 0.545 ;
        RECT 7.305 0.085 7.475 0.885 ;
        RECT 8.725 0.085 8.895 0.545 ;
        RECT 0.000 -0.085 9.200 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 9.200 2.805 ;
        RECT 2.685 2.110 2.855 2.635 ;
        RECT 3.605 2.110 3.775 2.635 ;
        RECT 6.205 2.020 6.375 2.635 ;
        RECT 7.305 2.175 7.475 2.635 ;
        RECT 8.725 2.050 8.895 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 9.200 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.200 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.390 2.910 ;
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
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 7.965 0.965 8.205 1.615 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.201000 ;
    PORT
      LAYER li1 ;
        RECT 5.835 1.105 6.295 1.615 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.460000 ;
    ANTENNADIFFAREA 0.337500 ;
    PORT
      LAYER li1 ;
        RECT 5.085 1.435 5.255 1.765 ;
        RECT 6.885 1.615 7.055 2.330 ;
        RECT 6.885 1.105 7.215 1.615 ;
        RECT 6.885 0.255 7.055 1.105 ;
      LAYER met1 ;
        RECT 6.825 1.940 7.115 1.985 ;
        RECT 5.055 1.800 7.115 1.940 ;
        RECT 5.055 1.455 5.285 1.800 ;
        RECT 6.825 1.755 7.115 1.800 ;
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
        RECT 5.495 0.935 5.665 2.380 ;
        RECT 7.825 1.985 7.995 2.360 ;
        RECT 7.565 1.815 7.995 1.985 ;
        RECT 7.565 1.385 7.735 1.815 ;
        RECT 8.515 1.435 8.685 1.765 ;
        RECT 6.495 0.935 6.665 1.365 ;
        RECT 5.495 0.765 6.665 0.935 ;
        RECT 8.515 0.845 8.685 1.175 ;
        RECT 4.180 0.410 4.355 0.630 ;
        RECT 4.180 0.300 4.350 0.410 ;
        RECT 5.495 0.255 5.665 0.585 ;
        RECT 5.945 0.255 6.115 0.765 ;
        RECT 7.825 0.255 7.995 0.585 ;
      LAYER met1 ;
        RECT 3.095 2.270 3.385 2.315 ;
        RECT 4.640 2.270 4.930 2.315 ;
        RECT 2.750 2.130 8.670 2.270 ;
        RECT 0.115 1.440 0.405 1.485 ;
        RECT 1.770 1.440 2.060 1.485 ;
        RECT 0.115 1.300 2.060 1.440 ;
        RECT 0.115 1.255 0.405 1.300 ;
        RECT 1.770 1.255 2.060 1.300 ;
        RECT 2.750 0.690 2.890 2.130 ;
        RECT 3.095 2.085 3.385 2.130 ;
        RECT 3.860 1.295 4.000 2.130 ;
        RECT 4.640 2.085 4.930 2.130 ;
        RECT 8.530 1.745 8.670 2.130 ;
        RECT 8.485 1.455 8.715 1.745 ;
        RECT 3.815 1.005 4.045 1.295 ;
        RECT 8.485 0.895 8.715 1.155 ;
        RECT 4.830 0.865 8.715 0.895 ;
        RECT 4.830 0.755 8.670 0.865 ;
        RECT 2.675 0.460 2.965 0.690 ;
        RECT 4.155 0.670 4.385 0.745 ;
        RECT 4.830 0.670 4.970 0.755 ;
        RECT 4.155 0.530 4.970 0.670 ;
        RECT 5.435 0.570 5.725 0.615 ;
        RECT 7.765 0.570 8.055 0.615 ;
        RECT 4.155 0.455 4.385 0.530 ;
        RECT 5.435 0.430 8.055 0.570 ;
        RECT 5.435 0.385 5.725 0.430 ;
        RECT 7.765 0.385 8.055 0.430 ;
  END
END cedar_pdffr_1
END LIBRARY
