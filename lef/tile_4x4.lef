# tile_4x4.lef -- written by make views; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO tile_4x4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN tile_4x4 ;
  SIZE 721.890 BY 53.360 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 2.000 53.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 719.890 0.000 721.890 53.360 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 21.0500 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 370.565 52.360 370.825 53.360 ;
    END
  END EN
  PIN VMEM_0
    DIRECTION INOUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 6.2500 ;
    ANTENNADIFFAREA 2.1375 ;
    PORT
      LAYER met2 ;
        RECT 162.570 0.000 162.830 1.000 ;
    END
  END VMEM_0
  PIN S0_0_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 91.705 0.000 91.965 1.000 ;
    END
  END S0_0_D1
  PIN S0_0_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 94.385 0.000 94.645 1.000 ;
    END
  END S0_0_D2
  PIN S0_0_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 97.065 0.000 97.325 1.000 ;
    END
  END S0_0_D3
  PIN S0_1_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 111.030 0.000 111.290 1.000 ;
    END
  END S0_1_D1
  PIN S0_1_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 113.710 0.000 113.970 1.000 ;
    END
  END S0_1_D2
  PIN S0_1_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 116.390 0.000 116.650 1.000 ;
    END
  END S0_1_D3
  PIN S0_2_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 130.355 0.000 130.615 1.000 ;
    END
  END S0_2_D1
  PIN S0_2_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 133.035 0.000 133.295 1.000 ;
    END
  END S0_2_D2
  PIN S0_2_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 135.715 0.000 135.975 1.000 ;
    END
  END S0_2_D3
  PIN S0_3_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 149.680 0.000 149.940 1.000 ;
    END
  END S0_3_D1
  PIN S0_3_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 152.360 0.000 152.620 1.000 ;
    END
  END S0_3_D2
  PIN S0_3_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 155.040 0.000 155.300 1.000 ;
    END
  END S0_3_D3
  PIN SPIKE_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0000 ;
    ANTENNADIFFAREA 0.4275 ;
    PORT
      LAYER met2 ;
        RECT 196.935 52.360 197.195 53.360 ;
    END
  END SPIKE_0
  PIN VMEM_1
    DIRECTION INOUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 6.2500 ;
    ANTENNADIFFAREA 2.1375 ;
    PORT
      LAYER met2 ;
        RECT 326.200 0.000 326.460 1.000 ;
    END
  END VMEM_1
  PIN S1_0_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 255.335 0.000 255.595 1.000 ;
    END
  END S1_0_D1
  PIN S1_0_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 258.015 0.000 258.275 1.000 ;
    END
  END S1_0_D2
  PIN S1_0_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 260.695 0.000 260.955 1.000 ;
    END
  END S1_0_D3
  PIN S1_1_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 274.660 0.000 274.920 1.000 ;
    END
  END S1_1_D1
  PIN S1_1_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 277.340 0.000 277.600 1.000 ;
    END
  END S1_1_D2
  PIN S1_1_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 280.020 0.000 280.280 1.000 ;
    END
  END S1_1_D3
  PIN S1_2_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 293.985 0.000 294.245 1.000 ;
    END
  END S1_2_D1
  PIN S1_2_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 296.665 0.000 296.925 1.000 ;
    END
  END S1_2_D2
  PIN S1_2_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 299.345 0.000 299.605 1.000 ;
    END
  END S1_2_D3
  PIN S1_3_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 313.310 0.000 313.570 1.000 ;
    END
  END S1_3_D1
  PIN S1_3_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 315.990 0.000 316.250 1.000 ;
    END
  END S1_3_D2
  PIN S1_3_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 318.670 0.000 318.930 1.000 ;
    END
  END S1_3_D3
  PIN SPIKE_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0000 ;
    ANTENNADIFFAREA 0.4275 ;
    PORT
      LAYER met2 ;
        RECT 360.565 52.360 360.825 53.360 ;
    END
  END SPIKE_1
  PIN VMEM_2
    DIRECTION INOUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 6.2500 ;
    ANTENNADIFFAREA 2.1375 ;
    PORT
      LAYER met2 ;
        RECT 489.830 0.000 490.090 1.000 ;
    END
  END VMEM_2
  PIN S2_0_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 418.965 0.000 419.225 1.000 ;
    END
  END S2_0_D1
  PIN S2_0_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 421.645 0.000 421.905 1.000 ;
    END
  END S2_0_D2
  PIN S2_0_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 424.325 0.000 424.585 1.000 ;
    END
  END S2_0_D3
  PIN S2_1_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 438.290 0.000 438.550 1.000 ;
    END
  END S2_1_D1
  PIN S2_1_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 440.970 0.000 441.230 1.000 ;
    END
  END S2_1_D2
  PIN S2_1_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 443.650 0.000 443.910 1.000 ;
    END
  END S2_1_D3
  PIN S2_2_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 457.615 0.000 457.875 1.000 ;
    END
  END S2_2_D1
  PIN S2_2_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 460.295 0.000 460.555 1.000 ;
    END
  END S2_2_D2
  PIN S2_2_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 462.975 0.000 463.235 1.000 ;
    END
  END S2_2_D3
  PIN S2_3_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 476.940 0.000 477.200 1.000 ;
    END
  END S2_3_D1
  PIN S2_3_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 479.620 0.000 479.880 1.000 ;
    END
  END S2_3_D2
  PIN S2_3_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 482.300 0.000 482.560 1.000 ;
    END
  END S2_3_D3
  PIN SPIKE_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0000 ;
    ANTENNADIFFAREA 0.4275 ;
    PORT
      LAYER met2 ;
        RECT 524.195 52.360 524.455 53.360 ;
    END
  END SPIKE_2
  PIN VMEM_3
    DIRECTION INOUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 6.2500 ;
    ANTENNADIFFAREA 2.1375 ;
    PORT
      LAYER met2 ;
        RECT 653.460 0.000 653.720 1.000 ;
    END
  END VMEM_3
  PIN S3_0_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 582.595 0.000 582.855 1.000 ;
    END
  END S3_0_D1
  PIN S3_0_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 585.275 0.000 585.535 1.000 ;
    END
  END S3_0_D2
  PIN S3_0_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 587.955 0.000 588.215 1.000 ;
    END
  END S3_0_D3
  PIN S3_1_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 601.920 0.000 602.180 1.000 ;
    END
  END S3_1_D1
  PIN S3_1_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 604.600 0.000 604.860 1.000 ;
    END
  END S3_1_D2
  PIN S3_1_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 607.280 0.000 607.540 1.000 ;
    END
  END S3_1_D3
  PIN S3_2_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 621.245 0.000 621.505 1.000 ;
    END
  END S3_2_D1
  PIN S3_2_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 623.925 0.000 624.185 1.000 ;
    END
  END S3_2_D2
  PIN S3_2_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 626.605 0.000 626.865 1.000 ;
    END
  END S3_2_D3
  PIN S3_3_D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 640.570 0.000 640.830 1.000 ;
    END
  END S3_3_D1
  PIN S3_3_D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 643.250 0.000 643.510 1.000 ;
    END
  END S3_3_D2
  PIN S3_3_D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5000 ;
    ANTENNADIFFAREA 0.0000 ;
    PORT
      LAYER met2 ;
        RECT 645.930 0.000 646.190 1.000 ;
    END
  END S3_3_D3
  PIN SPIKE_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0000 ;
    ANTENNADIFFAREA 0.4275 ;
    PORT
      LAYER met2 ;
        RECT 687.825 52.360 688.085 53.360 ;
    END
  END SPIKE_3
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 721.890 53.360 ;
    LAYER met1 ;
      RECT 0.000 0.000 721.890 53.360 ;
    LAYER met2 ;
      RECT 0.000 0.000 91.425 1.280 ;
      RECT 92.245 0.000 94.105 1.280 ;
      RECT 94.925 0.000 96.785 1.280 ;
      RECT 97.605 0.000 110.750 1.280 ;
      RECT 111.570 0.000 113.430 1.280 ;
      RECT 114.250 0.000 116.110 1.280 ;
      RECT 116.930 0.000 130.075 1.280 ;
      RECT 130.895 0.000 132.755 1.280 ;
      RECT 133.575 0.000 135.435 1.280 ;
      RECT 136.255 0.000 149.400 1.280 ;
      RECT 150.220 0.000 152.080 1.280 ;
      RECT 152.900 0.000 154.760 1.280 ;
      RECT 155.580 0.000 162.290 1.280 ;
      RECT 163.110 0.000 255.055 1.280 ;
      RECT 255.875 0.000 257.735 1.280 ;
      RECT 258.555 0.000 260.415 1.280 ;
      RECT 261.235 0.000 274.380 1.280 ;
      RECT 275.200 0.000 277.060 1.280 ;
      RECT 277.880 0.000 279.740 1.280 ;
      RECT 280.560 0.000 293.705 1.280 ;
      RECT 294.525 0.000 296.385 1.280 ;
      RECT 297.205 0.000 299.065 1.280 ;
      RECT 299.885 0.000 313.030 1.280 ;
      RECT 313.850 0.000 315.710 1.280 ;
      RECT 316.530 0.000 318.390 1.280 ;
      RECT 319.210 0.000 325.920 1.280 ;
      RECT 326.740 0.000 418.685 1.280 ;
      RECT 419.505 0.000 421.365 1.280 ;
      RECT 422.185 0.000 424.045 1.280 ;
      RECT 424.865 0.000 438.010 1.280 ;
      RECT 438.830 0.000 440.690 1.280 ;
      RECT 441.510 0.000 443.370 1.280 ;
      RECT 444.190 0.000 457.335 1.280 ;
      RECT 458.155 0.000 460.015 1.280 ;
      RECT 460.835 0.000 462.695 1.280 ;
      RECT 463.515 0.000 476.660 1.280 ;
      RECT 477.480 0.000 479.340 1.280 ;
      RECT 480.160 0.000 482.020 1.280 ;
      RECT 482.840 0.000 489.550 1.280 ;
      RECT 490.370 0.000 582.315 1.280 ;
      RECT 583.135 0.000 584.995 1.280 ;
      RECT 585.815 0.000 587.675 1.280 ;
      RECT 588.495 0.000 601.640 1.280 ;
      RECT 602.460 0.000 604.320 1.280 ;
      RECT 605.140 0.000 607.000 1.280 ;
      RECT 607.820 0.000 620.965 1.280 ;
      RECT 621.785 0.000 623.645 1.280 ;
      RECT 624.465 0.000 626.325 1.280 ;
      RECT 627.145 0.000 640.290 1.280 ;
      RECT 641.110 0.000 642.970 1.280 ;
      RECT 643.790 0.000 645.650 1.280 ;
      RECT 646.470 0.000 653.180 1.280 ;
      RECT 654.000 0.000 688.365 52.080 ;
      RECT 688.365 0.000 721.890 53.360 ;
      RECT 91.705 1.000 91.965 1.280 ;
      RECT 94.385 1.000 94.645 1.280 ;
      RECT 97.065 1.000 97.325 1.280 ;
      RECT 111.030 1.000 111.290 1.280 ;
      RECT 113.710 1.000 113.970 1.280 ;
      RECT 116.390 1.000 116.650 1.280 ;
      RECT 130.355 1.000 130.615 1.280 ;
      RECT 133.035 1.000 133.295 1.280 ;
      RECT 135.715 1.000 135.975 1.280 ;
      RECT 149.680 1.000 149.940 1.280 ;
      RECT 152.360 1.000 152.620 1.280 ;
      RECT 155.040 1.000 155.300 1.280 ;
      RECT 162.570 1.000 162.830 1.280 ;
      RECT 255.335 1.000 255.595 1.280 ;
      RECT 258.015 1.000 258.275 1.280 ;
      RECT 260.695 1.000 260.955 1.280 ;
      RECT 274.660 1.000 274.920 1.280 ;
      RECT 277.340 1.000 277.600 1.280 ;
      RECT 280.020 1.000 280.280 1.280 ;
      RECT 293.985 1.000 294.245 1.280 ;
      RECT 296.665 1.000 296.925 1.280 ;
      RECT 299.345 1.000 299.605 1.280 ;
      RECT 313.310 1.000 313.570 1.280 ;
      RECT 315.990 1.000 316.250 1.280 ;
      RECT 318.670 1.000 318.930 1.280 ;
      RECT 326.200 1.000 326.460 1.280 ;
      RECT 418.965 1.000 419.225 1.280 ;
      RECT 421.645 1.000 421.905 1.280 ;
      RECT 424.325 1.000 424.585 1.280 ;
      RECT 438.290 1.000 438.550 1.280 ;
      RECT 440.970 1.000 441.230 1.280 ;
      RECT 443.650 1.000 443.910 1.280 ;
      RECT 457.615 1.000 457.875 1.280 ;
      RECT 460.295 1.000 460.555 1.280 ;
      RECT 462.975 1.000 463.235 1.280 ;
      RECT 476.940 1.000 477.200 1.280 ;
      RECT 479.620 1.000 479.880 1.280 ;
      RECT 482.300 1.000 482.560 1.280 ;
      RECT 489.830 1.000 490.090 1.280 ;
      RECT 582.595 1.000 582.855 1.280 ;
      RECT 585.275 1.000 585.535 1.280 ;
      RECT 587.955 1.000 588.215 1.280 ;
      RECT 601.920 1.000 602.180 1.280 ;
      RECT 604.600 1.000 604.860 1.280 ;
      RECT 607.280 1.000 607.540 1.280 ;
      RECT 621.245 1.000 621.505 1.280 ;
      RECT 623.925 1.000 624.185 1.280 ;
      RECT 626.605 1.000 626.865 1.280 ;
      RECT 640.570 1.000 640.830 1.280 ;
      RECT 643.250 1.000 643.510 1.280 ;
      RECT 645.930 1.000 646.190 1.280 ;
      RECT 653.460 1.000 653.720 1.280 ;
      RECT 0.000 1.280 654.000 52.080 ;
      RECT 0.000 52.080 196.655 53.360 ;
      RECT 196.935 52.080 197.195 52.360 ;
      RECT 197.475 52.080 360.285 53.360 ;
      RECT 360.565 52.080 360.825 52.360 ;
      RECT 361.105 52.080 370.285 53.360 ;
      RECT 370.565 52.080 370.825 52.360 ;
      RECT 371.105 52.080 523.915 53.360 ;
      RECT 524.195 52.080 524.455 52.360 ;
      RECT 524.735 52.080 687.545 53.360 ;
      RECT 687.825 52.080 688.085 52.360 ;
    LAYER met3 ;
      RECT 0.000 0.000 721.890 53.360 ;
    LAYER met4 ;
      RECT 2.400 0.000 719.490 53.360 ;
    LAYER met5 ;
      RECT 6.000 6.260 61.370 45.600 ;
      RECT 62.870 6.260 88.290 26.395 ;
      RECT 168.850 6.260 223.240 23.300 ;
      RECT 226.500 6.260 251.920 26.395 ;
      RECT 332.480 6.260 386.870 23.300 ;
      RECT 390.130 6.260 415.550 26.395 ;
      RECT 496.110 6.260 550.500 23.300 ;
      RECT 553.760 6.260 579.180 26.395 ;
      RECT 659.740 6.260 714.130 23.300 ;
  END
END tile_4x4

END LIBRARY
