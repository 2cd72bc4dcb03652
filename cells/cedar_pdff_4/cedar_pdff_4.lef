VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO cedar_pdff_4
  CLASS CORE ;
  FOREIGN cedar_pdff_4 ;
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
        RECT 6.530 0.085 6.700 0.610 ;
        RECT 7.495 0.085 7.665 0.545 ;
        RECT 8.365 0.085 8.535 0.545 ;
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
        RECT 6.530 2.175 6.700 2.635 ;
        RECT 7.495 2.175 7.665 2.635 ;
        RECT 8.365 2.175 8.535 2.635 ;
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
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.330 6.295 1.615 ;
        RECT 6.125 1.105 6.425 1.330 ;
        RECT 6.255 1.000 6.425 1.105 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.891000 ;
    PORT
      LAYER li1 ;
        RECT 7.075 1.785 7.245 2.465 ;
        RECT 7.915 2.295 8.085 2.465 ;
        RECT 7.915 1.785 8.135 2.295 ;
        RECT 7.075 1.615 8.135 1.785 ;
        RECT 7.075 0.255 7.245 1.615 ;
        RECT 7.915 0.425 8.135 1.615 ;
        RECT 7.915 0.255 8.085 0.425 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.175 0.295 0.345 2.305 ;
        RECT 1.830 1.205 2.000 1.535 ;
        RECT 2.215 1.235 2.385 2.420 ;
        RECT 3.155 2.090 3.325 2.420 ;
        RECT 4.050 1.685 4.220 2.385 ;
        RECT 4.570 2.050 4.740 2.380 ;
        RECT 4.990 2.005 5.510 2.380 ;
        RECT 4.990 1.835 6.905 2.005 ;
        RECT 4.050 1.515 4.355 1.685 ;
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
        RECT 4.185 0.300 4.355 1.515 ;
        RECT 4.650 0.985 4.820 1.315 ;
        RECT 4.990 0.585 5.160 1.835 ;
        RECT 5.550 1.305 5.720 1.635 ;
        RECT 5.550 0.765 5.720 1.095 ;
        RECT 6.735 0.995 6.905 1.835 ;
        RECT 4.990 0.255 5.510 0.585 ;
        RECT 8.810 0.295 8.980 2.420 ;
      LAYER met1 ;
        RECT 3.095 2.270 3.385 2.315 ;
        RECT 4.510 2.270 4.800 2.315 ;
        RECT 2.750 2.130 5.705 2.270 ;
        RECT 0.115 1.440 0.405 1.485 ;
        RECT 1.770 1.440 2.060 1.485 ;
        RECT 0.115 1.300 2.060 1.440 ;
        RECT 0.115 1.255 0.405 1.300 ;
        RECT 1.770 1.255 2.060 1.300 ;
        RECT 2.750 0.690 2.890 2.130 ;
        RECT 3.095 2.085 3.385 2.130 ;
        RECT 3.860 1.295 4.000 2.130 ;
        RECT 4.510 2.085 4.800 2.130 ;
        RECT 4.155 1.670 4.385 1.745 ;
        RECT 4.155 1.530 5.370 1.670 ;
        RECT 5.565 1.615 5.705 2.130 ;
        RECT 4.155 1.455 4.385 1.530 ;
        RECT 3.815 1.005 4.045 1.295 ;
        RECT 4.620 1.005 4.850 1.295 ;
        RECT 2.675 0.460 2.965 0.690 ;
        RECT 4.665 0.570 4.805 1.005 ;
        RECT 5.230 1.000 5.370 1.530 ;
        RECT 5.520 1.325 5.750 1.615 ;
        RECT 5.520 1.000 5.750 1.075 ;
        RECT 5.230 0.860 5.750 1.000 ;
        RECT 5.520 0.785 5.750 0.860 ;
        RECT 8.750 0.570 9.040 0.615 ;
        RECT 4.665 0.430 9.040 0.570 ;
        RECT 8.750 0.385 9.040 0.430 ;
  END
END cedar_pdff_4
END LIBRARY
