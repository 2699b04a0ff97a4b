VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO vb__inv_1
  CLASS CORE ;
  FOREIGN vb__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.085 0.555 0.970 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.385 2.760 0.555 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.385 1.615 0.555 2.035 ;
        RECT 0.145 1.445 0.555 1.615 ;
        RECT 0.385 1.365 0.555 1.445 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 0.825 1.615 0.995 3.800 ;
        RECT 0.825 1.445 1.235 1.615 ;
        RECT 0.825 0.280 0.995 1.445 ;
    END
  END Y
END vb__inv_1

MACRO vb__inv_2
  CLASS CORE ;
  FOREIGN vb__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.085 0.555 0.970 ;
        RECT 1.265 0.085 1.435 0.970 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.385 2.760 0.555 3.995 ;
        RECT 1.265 2.760 1.435 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.385 1.615 0.555 2.035 ;
        RECT 0.145 1.445 0.555 1.615 ;
        RECT 0.385 1.365 0.555 1.445 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 0.825 1.615 0.995 3.800 ;
        RECT 0.825 1.445 1.235 1.615 ;
        RECT 0.825 0.280 0.995 1.445 ;
    END
  END Y
END vb__inv_2

MACRO vb__inv_4
  CLASS CORE ;
  FOREIGN vb__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.415 0.085 0.585 0.970 ;
        RECT 1.295 0.085 1.465 0.970 ;
        RECT 2.175 0.085 2.345 0.970 ;
        RECT 0.000 -0.085 2.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.760 4.165 ;
        RECT 0.415 2.760 0.585 3.995 ;
        RECT 1.295 2.760 1.465 3.995 ;
        RECT 2.175 2.760 2.345 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.760 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.040 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 0.415 1.615 0.585 2.035 ;
        RECT 0.145 1.445 0.585 1.615 ;
        RECT 0.415 1.365 0.585 1.445 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.957000 ;
    PORT
      LAYER li1 ;
        RECT 0.855 1.615 1.025 3.800 ;
        RECT 1.735 1.615 1.905 3.800 ;
        RECT 0.855 1.445 1.905 1.615 ;
        RECT 0.855 0.280 1.025 1.445 ;
        RECT 1.735 0.280 1.905 1.445 ;
    END
  END Y
END vb__inv_4

MACRO vb__nand2_1
  CLASS CORE ;
  FOREIGN vb__nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.970 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.395 2.760 0.565 3.995 ;
        RECT 1.275 2.760 1.445 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.615 1.005 3.800 ;
        RECT 0.835 1.445 1.445 1.615 ;
        RECT 1.275 0.280 1.445 1.445 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.615 0.565 2.035 ;
        RECT 0.145 1.445 0.565 1.615 ;
        RECT 0.395 1.365 0.565 1.445 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.275 2.295 1.445 2.475 ;
        RECT 1.275 2.125 1.695 2.295 ;
        RECT 1.275 1.805 1.445 2.125 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.835 0.280 1.005 0.970 ;
  END
END vb__nand2_1

MACRO vb__nor2_1
  CLASS CORE ;
  FOREIGN vb__nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.970 ;
        RECT 1.275 0.085 1.445 0.970 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.395 2.500 0.565 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.553900 ;
    PORT
      LAYER li1 ;
        RECT 1.275 2.295 1.445 3.800 ;
        RECT 0.835 2.125 1.445 2.295 ;
        RECT 0.835 0.280 1.005 2.125 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.286500 ;
    PORT
      LAYER li1 ;
        RECT 0.395 1.615 0.565 2.035 ;
        RECT 0.145 1.445 0.565 1.615 ;
        RECT 0.395 1.365 0.565 1.445 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.286500 ;
    PORT
      LAYER li1 ;
        RECT 1.275 1.615 1.445 1.935 ;
        RECT 1.275 1.445 1.695 1.615 ;
        RECT 1.275 1.265 1.445 1.445 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.835 2.500 1.005 3.800 ;
  END
END vb__nor2_1

MACRO vb__conb
  CLASS CORE ;
  FOREIGN vb__conb ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.085 0.555 0.970 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.825 3.110 0.995 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    ANTENNADIFFAREA 0.188500 ;
    PORT
      LAYER li1 ;
        RECT 0.385 2.635 0.555 3.800 ;
        RECT 0.145 2.465 0.555 2.635 ;
        RECT 0.385 1.160 0.555 2.465 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    ANTENNADIFFAREA 0.188500 ;
    PORT
      LAYER li1 ;
        RECT 0.825 1.615 0.995 2.790 ;
        RECT 0.825 1.445 1.235 1.615 ;
        RECT 0.825 0.280 0.995 1.445 ;
    END
  END LO
END vb__conb

MACRO vb__tap
  CLASS CORE WELLTAP ;
  FOREIGN vb__tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.040 ;
      LAYER li1 ;
        RECT 0.145 0.085 0.315 0.860 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.040 2.040 0.500 4.080 ;
      LAYER li1 ;
        RECT 0.000 3.995 0.460 4.165 ;
        RECT 0.145 3.190 0.315 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
END vb__tap

MACRO vb__fill_1
  CLASS CORE SPACER ;
  FOREIGN vb__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 0.460 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 0.460 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.040 ;
    END
  END VNB
END vb__fill_1

MACRO vb__fill_2
  CLASS CORE SPACER ;
  FOREIGN vb__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 0.920 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 0.920 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.040 ;
    END
  END VNB
END vb__fill_2

MACRO vb__fill_4
  CLASS CORE SPACER ;
  FOREIGN vb__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
END vb__fill_4

MACRO vb__decap_4
  CLASS CORE ;
  FOREIGN vb__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.085 0.410 2.790 ;
        RECT 1.430 0.085 1.600 0.970 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.240 3.110 0.410 3.995 ;
        RECT 1.430 1.160 1.600 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
END vb__decap_4

MACRO vb__buf_2
  CLASS CORE ;
  FOREIGN vb__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.085 0.555 0.970 ;
        RECT 1.405 0.085 1.575 0.970 ;
        RECT 2.285 0.085 2.455 0.970 ;
        RECT 0.000 -0.085 2.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.760 4.165 ;
        RECT 0.385 2.760 0.555 3.995 ;
        RECT 1.405 2.760 1.575 3.995 ;
        RECT 2.285 2.760 2.455 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.760 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.040 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.385 1.615 0.555 2.035 ;
        RECT 0.145 1.445 0.555 1.615 ;
        RECT 0.385 1.365 0.555 1.445 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 1.845 1.615 2.015 3.800 ;
        RECT 1.845 1.445 2.155 1.615 ;
        RECT 1.845 0.280 2.015 1.445 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.825 1.615 0.995 3.800 ;
        RECT 1.405 1.615 1.575 2.035 ;
        RECT 0.825 1.445 1.575 1.615 ;
        RECT 0.825 0.280 0.995 1.445 ;
        RECT 1.405 1.365 1.575 1.445 ;
  END
END vb__buf_2

MACRO vb__buf_8
  CLASS CORE ;
  FOREIGN vb__buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.085 0.555 0.970 ;
        RECT 1.265 0.085 1.435 0.970 ;
        RECT 1.845 0.085 2.015 1.190 ;
        RECT 2.725 0.085 2.895 1.190 ;
        RECT 3.605 0.085 3.775 1.190 ;
        RECT 4.485 0.085 4.655 1.190 ;
        RECT 0.000 -0.085 5.060 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 5.060 4.165 ;
        RECT 0.385 2.760 0.555 3.995 ;
        RECT 1.265 2.760 1.435 3.995 ;
        RECT 1.845 2.420 2.015 3.995 ;
        RECT 2.725 2.420 2.895 3.995 ;
        RECT 3.605 2.420 3.775 3.995 ;
        RECT 4.485 2.420 4.655 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.060 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 2.040 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.385 1.615 0.555 2.035 ;
        RECT 0.145 1.445 0.555 1.615 ;
        RECT 0.385 1.365 0.555 1.445 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.922700 ;
    PORT
      LAYER li1 ;
        RECT 2.285 1.615 2.455 3.800 ;
        RECT 3.165 1.615 3.335 3.800 ;
        RECT 4.045 1.615 4.215 3.800 ;
        RECT 2.285 1.445 4.215 1.615 ;
        RECT 2.285 0.280 2.455 1.445 ;
        RECT 3.165 0.280 3.335 1.445 ;
        RECT 4.045 0.280 4.215 1.445 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.825 1.615 0.995 3.800 ;
        RECT 1.845 1.615 2.015 2.085 ;
        RECT 0.825 1.445 2.015 1.615 ;
        RECT 0.825 0.280 0.995 1.445 ;
        RECT 1.845 1.415 2.015 1.445 ;
  END
END vb__buf_8

MACRO vb__schmitt_inv_1
  CLASS CORE ;
  FOREIGN vb__schmitt_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.255 0.085 0.425 1.030 ;
        RECT 2.675 0.085 2.845 3.800 ;
        RECT 0.000 -0.085 3.220 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 3.220 4.165 ;
        RECT 0.255 2.340 0.425 3.995 ;
        RECT 1.795 0.280 1.965 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.220 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 2.040 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.639000 ;
    PORT
      LAYER li1 ;
        RECT 0.695 1.615 0.865 2.005 ;
        RECT 0.605 1.445 0.865 1.615 ;
        RECT 0.695 1.335 0.865 1.445 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.319500 ;
    ANTENNADIFFAREA 0.617700 ;
    PORT
      LAYER li1 ;
        RECT 1.135 1.615 1.305 3.800 ;
        RECT 1.065 1.445 1.305 1.615 ;
        RECT 1.135 0.280 1.305 1.445 ;
        RECT 2.235 1.335 2.405 2.005 ;
      LAYER met1 ;
        RECT 1.105 1.785 1.335 1.995 ;
        RECT 2.205 1.785 2.435 1.995 ;
        RECT 1.075 1.555 2.465 1.785 ;
        RECT 1.105 1.345 1.335 1.555 ;
        RECT 2.205 1.345 2.435 1.555 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.695 2.340 0.865 3.800 ;
        RECT 2.235 2.340 2.405 3.800 ;
        RECT 0.695 0.280 0.865 1.140 ;
        RECT 2.235 0.280 2.405 1.140 ;
      LAYER met1 ;
        RECT 0.665 3.185 0.895 3.395 ;
        RECT 2.205 3.185 2.435 3.395 ;
        RECT 0.635 2.955 2.465 3.185 ;
        RECT 0.665 2.745 0.895 2.955 ;
        RECT 2.205 2.745 2.435 2.955 ;
        RECT 0.665 0.910 0.895 1.165 ;
        RECT 2.205 0.910 2.435 1.165 ;
        RECT 0.635 0.680 2.465 0.910 ;
        RECT 0.665 0.515 0.895 0.680 ;
        RECT 2.205 0.515 2.435 0.680 ;
  END
END vb__schmitt_inv_1

MACRO vb__schmitt_buf_1
  CLASS CORE ;
  FOREIGN vb__schmitt_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.255 0.085 0.425 1.030 ;
        RECT 2.675 0.085 2.845 3.800 ;
        RECT 3.275 0.085 3.445 0.970 ;
        RECT 0.000 -0.085 4.140 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 4.140 4.165 ;
        RECT 0.255 2.340 0.425 3.995 ;
        RECT 1.795 0.280 1.965 3.995 ;
        RECT 3.275 2.760 3.445 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.140 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 2.040 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.639000 ;
    PORT
      LAYER li1 ;
        RECT 0.695 1.615 0.865 2.005 ;
        RECT 0.605 1.445 0.865 1.615 ;
        RECT 0.695 1.335 0.865 1.445 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 3.715 1.615 3.885 3.800 ;
        RECT 3.715 1.445 3.995 1.615 ;
        RECT 3.715 0.280 3.885 1.445 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.695 2.340 0.865 3.800 ;
        RECT 0.695 0.280 0.865 1.140 ;
        RECT 1.135 0.280 1.305 3.800 ;
        RECT 2.235 2.340 2.405 3.800 ;
        RECT 2.235 1.335 2.405 2.005 ;
        RECT 3.275 1.365 3.445 2.035 ;
        RECT 2.235 0.280 2.405 1.140 ;
      LAYER met1 ;
        RECT 0.665 3.185 0.895 3.395 ;
        RECT 2.205 3.185 2.435 3.395 ;
        RECT 0.635 2.955 2.465 3.185 ;
        RECT 0.665 2.745 0.895 2.955 ;
        RECT 2.205 2.745 2.435 2.955 ;
        RECT 1.105 1.785 1.335 1.995 ;
        RECT 2.205 1.785 2.435 1.995 ;
        RECT 3.245 1.785 3.475 2.025 ;
        RECT 1.075 1.555 3.505 1.785 ;
        RECT 1.105 1.345 1.335 1.555 ;
        RECT 2.205 1.345 2.435 1.555 ;
        RECT 3.245 1.375 3.475 1.555 ;
        RECT 0.665 0.910 0.895 1.165 ;
        RECT 2.205 0.910 2.435 1.165 ;
        RECT 0.635 0.680 2.465 0.910 ;
        RECT 0.665 0.515 0.895 0.680 ;
        RECT 2.205 0.515 2.435 0.680 ;
  END
END vb__schmitt_buf_1

MACRO vb__mux2_1
  CLASS CORE ;
  FOREIGN vb__mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.685 0.085 0.855 0.970 ;
        RECT 3.245 0.085 3.415 0.970 ;
        RECT 0.000 -0.085 4.140 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 4.140 4.165 ;
        RECT 0.685 2.760 0.855 3.995 ;
        RECT 3.245 2.760 3.415 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.140 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 2.040 ;
    END
  END VNB
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.471000 ;
    PORT
      LAYER li1 ;
        RECT 0.685 1.955 0.855 2.390 ;
        RECT 0.605 1.785 0.855 1.955 ;
        RECT 0.685 1.720 0.855 1.785 ;
    END
  END S
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.432100 ;
    PORT
      LAYER li1 ;
        RECT 1.265 2.920 1.435 3.800 ;
        RECT 1.265 0.595 1.435 0.990 ;
        RECT 1.065 0.425 1.435 0.595 ;
        RECT 1.265 0.280 1.435 0.425 ;
      LAYER met1 ;
        RECT 1.235 1.020 1.465 3.595 ;
        RECT 1.205 0.430 1.495 1.020 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.432100 ;
    PORT
      LAYER li1 ;
        RECT 2.145 2.920 2.315 3.800 ;
        RECT 2.145 0.595 2.315 0.990 ;
        RECT 2.145 0.425 2.615 0.595 ;
        RECT 2.145 0.280 2.315 0.425 ;
      LAYER met1 ;
        RECT 2.115 1.020 2.345 3.595 ;
        RECT 2.085 0.430 2.375 1.020 ;
    END
  END A1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 3.685 2.760 3.855 3.800 ;
        RECT 3.685 0.595 3.855 1.350 ;
        RECT 3.685 0.425 3.995 0.595 ;
        RECT 3.685 0.280 3.855 0.425 ;
      LAYER met1 ;
        RECT 3.655 0.660 3.885 3.595 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.245 1.350 0.415 3.800 ;
        RECT 1.705 2.920 1.875 3.800 ;
        RECT 1.265 2.535 2.565 2.705 ;
        RECT 2.805 2.570 2.975 3.800 ;
        RECT 1.265 1.350 1.435 2.535 ;
        RECT 2.805 2.400 3.855 2.570 ;
        RECT 3.685 1.900 3.855 2.400 ;
        RECT 2.805 1.350 2.975 1.850 ;
        RECT 0.245 1.180 1.435 1.350 ;
        RECT 1.705 1.180 2.975 1.350 ;
        RECT 0.245 0.280 0.415 1.180 ;
        RECT 1.705 0.280 1.875 1.180 ;
        RECT 2.805 0.280 2.975 0.990 ;
      LAYER met1 ;
        RECT 1.675 0.660 1.905 3.595 ;
        RECT 2.775 1.020 3.005 3.595 ;
        RECT 2.745 0.430 3.035 1.020 ;
  END
END vb__mux2_1

MACRO vb__dfrtp_1
  CLASS CORE ;
  FOREIGN vb__dfrtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.265 0.085 1.435 0.970 ;
        RECT 4.505 0.085 4.675 0.970 ;
        RECT 8.165 0.085 8.335 0.970 ;
        RECT 9.205 0.085 9.375 0.970 ;
        RECT 10.225 0.085 10.395 0.970 ;
        RECT 0.000 -0.085 11.040 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 11.040 4.165 ;
        RECT 0.385 2.920 0.555 3.995 ;
        RECT 1.265 2.920 1.435 3.995 ;
        RECT 4.505 2.920 4.675 3.995 ;
        RECT 7.725 2.920 7.895 3.995 ;
        RECT 9.205 2.920 9.375 3.995 ;
        RECT 10.225 2.920 10.395 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 11.040 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.630 11.075 4.080 ;
        RECT 0.000 2.040 11.040 2.630 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 2.040 ;
    END
  END VNB
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.447000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.155 0.775 1.825 ;
        RECT 7.945 1.155 8.115 1.825 ;
      LAYER met1 ;
        RECT 0.575 1.095 0.805 1.385 ;
        RECT 7.915 1.095 8.145 1.385 ;
        RECT 0.620 0.570 0.760 1.095 ;
        RECT 7.960 0.570 8.100 1.095 ;
        RECT 0.620 0.430 8.100 0.570 ;
    END
  END RESET_B
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.432100 ;
    PORT
      LAYER li1 ;
        RECT 3.305 3.200 3.475 3.800 ;
        RECT 3.305 2.920 3.635 3.200 ;
        RECT 3.465 0.970 3.635 2.920 ;
        RECT 3.305 0.700 3.635 0.970 ;
        RECT 3.305 0.280 3.475 0.700 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.432100 ;
    PORT
      LAYER li1 ;
        RECT 9.645 1.955 9.815 3.800 ;
        RECT 9.645 1.785 9.975 1.955 ;
        RECT 9.645 0.280 9.815 1.785 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.223500 ;
    PORT
      LAYER li1 ;
        RECT 10.265 1.195 10.435 1.865 ;
    END
  END CLK
  OBS
      LAYER li1 ;
        RECT 0.825 2.920 0.995 3.800 ;
        RECT 1.705 2.920 2.235 3.800 ;
        RECT 2.505 2.920 3.035 3.800 ;
        RECT 4.945 3.200 5.115 3.800 ;
        RECT 5.685 3.200 5.855 3.800 ;
        RECT 1.045 2.055 1.215 2.725 ;
        RECT 0.205 0.970 0.375 1.785 ;
        RECT 1.485 1.155 1.655 1.825 ;
        RECT 1.885 0.970 2.055 2.920 ;
        RECT 2.285 2.055 2.455 2.725 ;
        RECT 2.285 1.155 2.455 1.825 ;
        RECT 2.685 0.970 2.855 2.920 ;
        RECT 3.085 2.055 3.255 2.725 ;
        RECT 3.085 1.155 3.255 1.825 ;
        RECT 0.205 0.700 0.555 0.970 ;
        RECT 0.385 0.280 0.555 0.700 ;
        RECT 0.825 0.280 0.995 0.970 ;
        RECT 1.705 0.280 2.235 0.970 ;
        RECT 2.505 0.280 3.035 0.970 ;
        RECT 3.885 0.700 4.055 3.200 ;
        RECT 4.945 2.920 5.295 3.200 ;
        RECT 4.725 2.055 4.895 2.725 ;
        RECT 5.125 0.970 5.295 2.920 ;
        RECT 4.945 0.700 5.295 0.970 ;
        RECT 5.505 2.920 5.855 3.200 ;
        RECT 6.125 2.920 6.655 3.800 ;
        RECT 6.925 2.920 7.455 3.800 ;
        RECT 8.165 2.920 8.335 3.800 ;
        RECT 5.505 0.970 5.675 2.920 ;
        RECT 5.905 2.055 6.075 2.725 ;
        RECT 5.905 1.155 6.075 1.825 ;
        RECT 6.305 0.970 6.475 2.920 ;
        RECT 6.705 2.055 6.875 2.725 ;
        RECT 6.705 1.155 6.875 1.825 ;
        RECT 7.105 0.970 7.275 2.920 ;
        RECT 7.505 2.055 7.675 2.725 ;
        RECT 5.505 0.700 5.855 0.970 ;
        RECT 4.945 0.280 5.115 0.700 ;
        RECT 5.685 0.280 5.855 0.700 ;
        RECT 6.125 0.280 6.655 0.970 ;
        RECT 6.925 0.280 7.455 0.970 ;
        RECT 7.725 0.280 7.895 0.970 ;
        RECT 8.765 0.280 8.935 3.800 ;
        RECT 9.205 1.165 9.375 1.835 ;
        RECT 10.665 0.280 10.835 3.800 ;
      LAYER met1 ;
        RECT 0.765 3.600 1.055 3.645 ;
        RECT 5.625 3.600 5.915 3.645 ;
        RECT 0.220 3.460 5.915 3.600 ;
        RECT 0.220 1.845 0.360 3.460 ;
        RECT 0.765 3.415 1.055 3.460 ;
        RECT 5.625 3.415 5.915 3.460 ;
        RECT 7.045 3.600 7.335 3.645 ;
        RECT 8.105 3.600 8.395 3.645 ;
        RECT 7.045 3.460 8.395 3.600 ;
        RECT 7.045 3.415 7.335 3.460 ;
        RECT 8.105 3.415 8.395 3.460 ;
        RECT 3.825 3.150 4.115 3.195 ;
        RECT 10.605 3.150 10.895 3.195 ;
        RECT 3.825 3.010 10.895 3.150 ;
        RECT 3.825 2.965 4.115 3.010 ;
        RECT 10.605 2.965 10.895 3.010 ;
        RECT 1.015 2.710 1.245 2.785 ;
        RECT 2.655 2.710 2.885 2.785 ;
        RECT 1.015 2.570 2.885 2.710 ;
        RECT 1.015 2.495 1.245 2.570 ;
        RECT 2.655 2.495 2.885 2.570 ;
        RECT 3.055 2.710 3.285 2.785 ;
        RECT 5.095 2.710 5.325 2.785 ;
        RECT 6.675 2.710 6.905 2.785 ;
        RECT 3.055 2.570 6.905 2.710 ;
        RECT 3.055 2.495 3.285 2.570 ;
        RECT 5.095 2.495 5.325 2.570 ;
        RECT 6.675 2.495 6.905 2.570 ;
        RECT 7.475 2.710 7.705 2.785 ;
        RECT 8.735 2.710 8.965 2.785 ;
        RECT 7.475 2.570 8.965 2.710 ;
        RECT 7.475 2.495 7.705 2.570 ;
        RECT 8.735 2.495 8.965 2.570 ;
        RECT 2.255 2.250 2.485 2.325 ;
        RECT 3.855 2.250 4.085 2.325 ;
        RECT 4.695 2.250 4.925 2.325 ;
        RECT 5.875 2.250 6.105 2.325 ;
        RECT 2.255 2.110 6.105 2.250 ;
        RECT 2.255 2.035 2.485 2.110 ;
        RECT 3.855 2.035 4.085 2.110 ;
        RECT 4.695 2.035 4.925 2.110 ;
        RECT 5.875 2.035 6.105 2.110 ;
        RECT 0.175 1.770 0.405 1.845 ;
        RECT 1.455 1.770 1.685 1.845 ;
        RECT 0.175 1.630 1.685 1.770 ;
        RECT 0.175 1.555 0.405 1.630 ;
        RECT 1.455 1.555 1.685 1.630 ;
        RECT 2.255 1.770 2.485 1.845 ;
        RECT 5.095 1.770 5.325 1.845 ;
        RECT 5.875 1.770 6.105 1.845 ;
        RECT 2.255 1.630 6.105 1.770 ;
        RECT 2.255 1.555 2.485 1.630 ;
        RECT 5.095 1.555 5.325 1.630 ;
        RECT 5.875 1.555 6.105 1.630 ;
        RECT 6.275 1.770 6.505 1.845 ;
        RECT 9.175 1.770 9.405 1.845 ;
        RECT 6.275 1.630 9.405 1.770 ;
        RECT 6.275 1.555 6.505 1.630 ;
        RECT 9.175 1.555 9.405 1.630 ;
        RECT 3.055 1.310 3.285 1.385 ;
        RECT 3.855 1.310 4.085 1.385 ;
        RECT 6.675 1.310 6.905 1.385 ;
        RECT 3.055 1.170 6.905 1.310 ;
        RECT 3.055 1.095 3.285 1.170 ;
        RECT 3.855 1.095 4.085 1.170 ;
        RECT 6.675 1.095 6.905 1.170 ;
  END
END vb__dfrtp_1

MACRO vb__tapbias
  CLASS CORE WELLTAP ;
  FOREIGN vb__tapbias ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 0.920 4.165 ;
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 0.920 4.080 ;
      LAYER li1 ;
        RECT 0.145 2.790 0.315 3.460 ;
      LAYER met1 ;
        RECT 0.115 3.255 0.345 3.420 ;
        RECT 0.115 2.935 0.820 3.255 ;
        RECT 0.115 2.770 0.345 2.935 ;
      LAYER met2 ;
        RECT 0.560 0.000 0.820 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.040 ;
      LAYER li1 ;
        RECT 0.145 0.390 0.315 1.060 ;
      LAYER met1 ;
        RECT 0.100 0.445 0.360 1.420 ;
        RECT 0.115 0.415 0.345 0.445 ;
      LAYER met2 ;
        RECT 0.100 0.000 0.360 4.080 ;
    END
  END VNB
END vb__tapbias

MACRO vb__biasend
  CLASS CORE WELLTAP ;
  FOREIGN vb__biasend ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.085 6.755 0.860 ;
        RECT 0.000 -0.085 6.900 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 5.780 2.040 6.940 4.080 ;
      LAYER li1 ;
        RECT 0.000 3.995 6.900 4.165 ;
        RECT 6.585 3.190 6.755 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 6.900 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.660 4.080 ;
        RECT 0.230 0.660 1.660 2.040 ;
    END
  END VPB
END vb__biasend

MACRO vb__inv_lvt_1
  CLASS CORE ;
  FOREIGN vb__inv_lvt_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.345 0.085 0.515 0.970 ;
        RECT 1.625 0.085 1.795 0.970 ;
        RECT 2.905 0.085 3.075 0.970 ;
        RECT 4.185 0.085 4.355 0.970 ;
        RECT 5.465 0.085 5.635 0.970 ;
        RECT 0.000 -0.085 5.980 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 5.980 4.165 ;
        RECT 2.905 3.030 3.075 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 5.980 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.980 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 2.040 ;
    END
  END VNB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.875800 ;
    PORT
      LAYER li1 ;
        RECT 3.545 1.615 3.715 3.490 ;
        RECT 0.985 1.445 4.995 1.615 ;
        RECT 0.985 0.280 1.155 1.445 ;
        RECT 2.265 0.280 2.435 1.445 ;
        RECT 3.545 0.280 3.715 1.445 ;
        RECT 4.825 0.280 4.995 1.445 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.967000 ;
    PORT
      LAYER li1 ;
        RECT 0.345 1.615 0.515 2.035 ;
        RECT 0.145 1.445 0.515 1.615 ;
        RECT 0.345 1.365 0.515 1.445 ;
    END
  END A
END vb__inv_lvt_1

MACRO vb__nand2_lvt_1
  CLASS CORE ;
  FOREIGN vb__nand2_lvt_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.315 0.085 0.485 0.970 ;
        RECT 2.875 0.085 3.045 0.970 ;
        RECT 5.435 0.085 5.605 0.970 ;
        RECT 7.995 0.085 8.165 0.970 ;
        RECT 10.555 0.085 10.725 0.970 ;
        RECT 0.000 -0.085 11.040 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 11.040 4.165 ;
        RECT 5.435 3.030 5.605 3.995 ;
        RECT 6.715 3.030 6.885 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 11.040 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 11.040 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 2.040 ;
    END
  END VNB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.875800 ;
    PORT
      LAYER li1 ;
        RECT 6.075 2.825 6.245 3.490 ;
        RECT 1.595 0.280 1.765 1.565 ;
        RECT 4.155 0.280 4.325 1.565 ;
        RECT 6.715 0.280 6.885 1.565 ;
        RECT 9.275 1.275 9.445 1.565 ;
        RECT 9.275 1.105 9.515 1.275 ;
        RECT 9.275 0.280 9.445 1.105 ;
      LAYER met1 ;
        RECT 1.565 1.415 1.795 1.625 ;
        RECT 4.125 1.415 4.355 1.625 ;
        RECT 6.045 1.415 6.275 3.465 ;
        RECT 6.685 1.415 6.915 1.625 ;
        RECT 9.245 1.415 9.475 1.625 ;
        RECT 1.565 1.185 9.475 1.415 ;
        RECT 1.565 0.975 1.795 1.185 ;
        RECT 4.125 0.975 4.355 1.185 ;
        RECT 6.685 0.975 6.915 1.185 ;
        RECT 9.245 0.975 9.475 1.185 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.967000 ;
    PORT
      LAYER li1 ;
        RECT 0.225 1.785 10.815 1.955 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.967000 ;
    PORT
      LAYER li1 ;
        RECT 1.345 2.465 9.695 2.635 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.955 0.280 1.125 0.970 ;
        RECT 2.235 0.280 2.405 0.970 ;
        RECT 3.515 0.280 3.685 0.970 ;
        RECT 4.795 0.280 4.965 0.970 ;
        RECT 6.075 0.280 6.245 0.970 ;
        RECT 7.355 0.280 7.525 0.970 ;
        RECT 8.635 0.280 8.805 0.970 ;
        RECT 9.915 0.280 10.085 0.970 ;
  END
END vb__nand2_lvt_1

MACRO vb__sti_1
  CLASS CORE ;
  FOREIGN vb__sti_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 8.400 1.855 9.070 2.025 ;
        RECT 0.205 0.085 0.375 1.120 ;
        RECT 1.085 0.085 1.255 1.120 ;
        RECT 8.650 0.085 8.820 1.855 ;
        RECT 0.000 -0.085 12.420 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 12.420 4.165 ;
        RECT 0.205 2.310 0.375 3.995 ;
        RECT 1.085 2.310 1.255 3.995 ;
        RECT 1.965 2.310 2.135 3.995 ;
        RECT 2.845 2.310 3.015 3.995 ;
        RECT 3.725 2.310 3.895 3.995 ;
        RECT 4.605 2.310 4.775 3.995 ;
        RECT 6.360 1.105 6.530 3.995 ;
        RECT 6.110 0.935 6.780 1.105 ;
      LAYER met1 ;
        RECT 0.000 3.840 12.420 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 12.420 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.420 2.040 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.235000 ;
    PORT
      LAYER li1 ;
        RECT 0.355 1.445 1.025 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.516200 ;
    PORT
      LAYER li1 ;
        RECT 7.505 0.280 7.675 3.680 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.645 2.090 0.815 3.680 ;
        RECT 1.525 2.090 1.695 3.680 ;
        RECT 2.405 2.090 2.575 3.680 ;
        RECT 3.285 2.090 3.455 3.680 ;
        RECT 4.165 2.090 4.335 3.680 ;
        RECT 5.215 2.090 5.385 3.680 ;
        RECT 0.645 1.920 5.385 2.090 ;
        RECT 0.645 0.280 0.815 1.230 ;
        RECT 3.215 0.280 3.385 1.920 ;
        RECT 9.795 1.230 9.965 3.680 ;
        RECT 9.795 1.060 11.965 1.230 ;
        RECT 11.795 0.280 11.965 1.060 ;
      LAYER met1 ;
        RECT 0.585 1.030 11.205 1.260 ;
  END
END vb__sti_1

MACRO vb__pti_1
  CLASS CORE ;
  FOREIGN vb__pti_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.595 0.085 0.765 0.740 ;
        RECT 0.000 -0.085 9.660 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 9.660 4.165 ;
        RECT 0.205 2.310 0.375 3.995 ;
        RECT 1.085 2.310 1.255 3.995 ;
        RECT 1.965 2.310 2.135 3.995 ;
        RECT 2.845 2.310 3.015 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 9.660 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 9.660 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 2.040 ;
    END
  END VNB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.278900 ;
    PORT
      LAYER li1 ;
        RECT 0.645 2.120 0.815 3.680 ;
        RECT 1.525 2.120 1.695 3.680 ;
        RECT 2.405 2.120 2.575 3.680 ;
        RECT 0.645 1.950 9.055 2.120 ;
        RECT 8.885 0.280 9.055 1.950 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.557000 ;
    PORT
      LAYER li1 ;
        RECT 0.355 1.445 1.025 1.615 ;
    END
  END A
END vb__pti_1

MACRO vb__nti_1
  CLASS CORE ;
  FOREIGN vb__nti_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.085 0.375 1.120 ;
        RECT 1.085 0.085 1.255 1.120 ;
        RECT 0.000 -0.085 5.520 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 5.520 4.165 ;
        RECT 0.455 3.220 0.625 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 5.520 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.520 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 2.040 ;
    END
  END VNB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.353800 ;
    PORT
      LAYER li1 ;
        RECT 4.745 2.120 4.915 3.680 ;
        RECT 0.645 1.950 4.915 2.120 ;
        RECT 0.645 0.280 0.815 1.950 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.920000 ;
    PORT
      LAYER li1 ;
        RECT 1.735 1.445 2.405 1.615 ;
    END
  END A
END vb__nti_1

MACRO vb__sti_lvt_1
  CLASS CORE ;
  FOREIGN vb__sti_lvt_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.400 BY 4.080 ;
  SYMMETRY X Y ;
  SITE vbsite ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 13.870 1.855 14.540 2.025 ;
        RECT 0.455 0.085 0.625 1.120 ;
        RECT 1.335 0.085 1.505 1.120 ;
        RECT 14.120 0.085 14.290 1.855 ;
        RECT 0.000 -0.085 18.400 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 18.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 18.400 4.165 ;
        RECT 0.355 2.280 0.525 3.995 ;
        RECT 1.635 2.280 1.805 3.995 ;
        RECT 2.915 2.280 3.085 3.995 ;
        RECT 7.330 1.105 7.500 3.995 ;
        RECT 7.080 0.935 7.750 1.105 ;
      LAYER met1 ;
        RECT 0.000 3.840 18.400 4.320 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 18.400 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 18.400 2.040 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.892000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 1.445 1.485 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.464000 ;
    PORT
      LAYER li1 ;
        RECT 10.725 0.280 10.895 3.500 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.995 2.090 1.165 3.500 ;
        RECT 2.275 2.090 2.445 3.500 ;
        RECT 3.935 2.090 4.105 3.500 ;
        RECT 0.995 1.920 4.605 2.090 ;
        RECT 0.895 0.280 1.065 1.230 ;
        RECT 4.435 0.280 4.605 1.920 ;
        RECT 17.515 1.230 17.685 3.500 ;
        RECT 17.015 1.060 17.685 1.230 ;
        RECT 17.015 0.280 17.185 1.060 ;
      LAYER met1 ;
        RECT 0.835 1.030 17.675 1.260 ;
  END
END vb__sti_lvt_1

END LIBRARY
