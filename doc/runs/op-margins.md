# Operating-point margins at ss_cold and ff_hot

The op bench (benches/op.sp) lists every transistor's bias with ngspice's `show m`. Runs of
2026-12-24, signoff 1.6c, on the circuits of commit 724ba5a, every block from its schematic so that
the core's devices keep their names (the extracted core gives the same node voltages within 1 mV
and the same mirror offset within 1 mV):

    signoff sim signoff/verlna.toml op --corner ss_cold,ff_hot --schematic -j 2

The tables are the `show m` listing of each run's log, with Vds - Vdsat added. Every device that
carries signal or bias current is saturated at both corners. The least margins are MNC2 (0.105 V at
ss_cold), Mb (0.110 V at ff_hot) and M1 (0.169 V at ff_hot). The EN buffer (XMI*) and power-down
switches (XMPD1, XMND*) are either off or fully on with Vds near 0, the dummies (XMd*) carry no
current, and the start-up's sense device XMSU2 holds xsu near vss in triode by design. The mixer's
pair (xmix) is the bench's load.

Printed by the same runs:

| figure | ss_cold | ff_hot |
|---|---|---|
| idd_ma | 3.57 | 7.27 |
| mn2_vds_v | 0.208 | 0.258 |
| mnc2_vds_v | 0.157 | 0.629 |
| mb_vds_v | 0.351 | 0.233 |
| mirror_drain_offset_v (x_p - xb) | 0.027 | 0.061 |
| vcas_v | 1.256 | 1.049 |
| vdl_v (the load coils' filtered supply) | 1.549 | 1.856 |

## ss_cold (ss, -40 C, 1.62 V)

| device | Id (uA) | Vgs (V) | Vds (V) | Vth (V) | Vdsat (V) | Vds - Vdsat (V) |
|---|---|---|---|---|---|---|
| xdut.xbias.xmi1n | 1.92e-06 | 1.620 | 0.000 | 0.883 | 0.300 | -0.300 |
| xdut.xbias.xmi1p | 1.2e-08 | 0.000 | 1.620 | 0.792 | 0.034 | 1.586 |
| xdut.xbias.xmi2n | 1.87e-13 | 0.000 | 1.620 | 0.883 | 0.034 | 1.586 |
| xdut.xbias.xmi2p | 1.62e-06 | 1.620 | 0.000 | 0.926 | 0.540 | -0.540 |
| xdut.xbias.xmn1 | 30.1 | 0.792 | 0.287 | 0.811 | 0.052 | 0.235 |
| xdut.xbias.xmn2 | 31.6 | 0.721 | 0.208 | 0.825 | 0.037 | 0.171 |
| xdut.xbias.xmnc1 | 30.1 | 0.643 | 0.505 | 0.668 | 0.049 | 0.456 |
| xdut.xbias.xmnc2 | 31.6 | 0.652 | 0.157 | 0.667 | 0.052 | 0.105 |
| xdut.xbias.xmnd1 | 8.12e-12 | 0.000 | 0.793 | 0.846 | 0.033 | 0.759 |
| xdut.xbias.xmnd2 | 8.33e-12 | 0.000 | 0.810 | 0.846 | 0.033 | 0.777 |
| xdut.xbias.xmnd3 | 1.49e-11 | 0.000 | 1.256 | 0.846 | 0.033 | 1.222 |
| xdut.xbias.xmnd4 | 4.28e-15 | 0.000 | 0.014 | 0.883 | 0.034 | -0.020 |
| xdut.xbias.xmnd5 | 2.21e-14 | 0.000 | 0.288 | 0.883 | 0.034 | 0.254 |
| xdut.xbias.xmnd6 | 2.16e-14 | 0.000 | 0.279 | 0.883 | 0.034 | 0.246 |
| xdut.xbias.xmp1 | 30.1 | 1.183 | 0.689 | 1.120 | 0.098 | 0.591 |
| xdut.xbias.xmp2 | 31.6 | 1.183 | 1.183 | 1.119 | 0.099 | 1.084 |
| xdut.xbias.xmp3 | 221 | 1.183 | 0.810 | 1.120 | 0.098 | 0.711 |
| xdut.xbias.xmp4 | 28.7 | 1.183 | 0.364 | 1.121 | 0.097 | 0.267 |
| xdut.xbias.xmpd1 | 3.35e-09 | 0.000 | 1.184 | 0.826 | 0.034 | 1.150 |
| xdut.xbias.xmsu1 | 2.26e-10 | 0.014 | 0.436 | 0.662 | 0.038 | 0.398 |
| xdut.xbias.xmsu2 | 0.621 | 0.793 | 0.013 | 0.723 | 0.090 | -0.076 |
| xdut.xbias.xmsu3 | 0.621 | 1.620 | 1.605 | 0.949 | 0.523 | 1.082 |
| xdut.xcas.xmc1 | 28.7 | 0.671 | 0.671 | 0.710 | 0.046 | 0.625 |
| xdut.xcas.xmc2 | 28.7 | 0.584 | 0.584 | 0.618 | 0.045 | 0.540 |
| xdut.xcore.xm1a | 1.63e+03 | 0.808 | 0.375 | 0.779 | 0.064 | 0.311 |
| xdut.xcore.xm1b | 1.63e+03 | 0.808 | 0.375 | 0.779 | 0.064 | 0.311 |
| xdut.xcore.xm2a | 1.63e+03 | 0.877 | 1.148 | 0.840 | 0.071 | 1.078 |
| xdut.xcore.xm2b | 1.63e+03 | 0.877 | 1.148 | 0.840 | 0.071 | 1.078 |
| xdut.xcore.xmb | 221 | 0.810 | 0.350 | 0.779 | 0.065 | 0.285 |
| xdut.xcore.xmd1 | 0 | 0.000 | 0.000 | 0.782 | 0.033 | -0.033 |
| xdut.xcore.xmd2 | 0 | 0.000 | 0.000 | 0.782 | 0.033 | -0.033 |
| xdut.xcore.xmd3 | 0 | 0.000 | 0.000 | 0.782 | 0.033 | -0.033 |
| xdut.xcore.xmd4 | 0 | 0.000 | 0.000 | 0.782 | 0.033 | -0.033 |
| xdut.xcore.xmrn | 111 | 0.904 | 0.457 | 0.843 | 0.082 | 0.376 |
| xdut.xcore.xmrp | 111 | 0.904 | 0.457 | 0.843 | 0.082 | 0.376 |
| xdut.xcore.xms | 0.000328 | 0.459 | 0.459 | 0.843 | 0.035 | 0.424 |
| xmix.xmn | 0.411 | 0.550 | 1.620 | 0.773 | 0.033 | 1.587 |
| xmix.xmp | 0.411 | 0.550 | 1.620 | 0.773 | 0.033 | 1.587 |

## ff_hot (ff, 85 C, 1.98 V)

| device | Id (uA) | Vgs (V) | Vds (V) | Vth (V) | Vdsat (V) | Vds - Vdsat (V) |
|---|---|---|---|---|---|---|
| xdut.xbias.xmi1n | 0.0369 | 1.980 | 0.000 | 0.688 | 0.494 | -0.494 |
| xdut.xbias.xmi1p | 0.0369 | 0.000 | 1.980 | 0.215 | 0.062 | 1.918 |
| xdut.xbias.xmi2n | 1.32e-05 | 0.000 | 1.980 | 0.688 | 0.052 | 1.928 |
| xdut.xbias.xmi2p | 1.54e-05 | 1.980 | 0.000 | 0.534 | 0.905 | -0.905 |
| xdut.xbias.xmn1 | 57.8 | 0.704 | 0.358 | 0.665 | 0.086 | 0.272 |
| xdut.xbias.xmn2 | 57.4 | 0.599 | 0.258 | 0.684 | 0.058 | 0.200 |
| xdut.xbias.xmnc1 | 57.8 | 0.561 | 0.345 | 0.528 | 0.088 | 0.258 |
| xdut.xbias.xmnc2 | 57.4 | 0.556 | 0.629 | 0.528 | 0.085 | 0.544 |
| xdut.xbias.xmnd1 | 1.26e-05 | 0.000 | 0.704 | 0.702 | 0.052 | 0.652 |
| xdut.xbias.xmnd2 | 1.36e-05 | 0.000 | 0.762 | 0.702 | 0.052 | 0.710 |
| xdut.xbias.xmnd3 | 1.92e-05 | 0.000 | 1.049 | 0.702 | 0.052 | 0.997 |
| xdut.xbias.xmnd4 | 6.85e-07 | 0.000 | 0.046 | 0.688 | 0.052 | -0.006 |
| xdut.xbias.xmnd5 | 1.97e-06 | 0.000 | 0.359 | 0.688 | 0.052 | 0.307 |
| xdut.xbias.xmnd6 | 1.99e-06 | 0.000 | 0.363 | 0.688 | 0.052 | 0.312 |
| xdut.xbias.xmp1 | 57.8 | 0.987 | 1.060 | 0.879 | 0.156 | 0.904 |
| xdut.xbias.xmp2 | 57.4 | 0.987 | 0.987 | 0.879 | 0.156 | 0.831 |
| xdut.xbias.xmp3 | 424 | 0.987 | 1.218 | 0.878 | 0.156 | 1.061 |
| xdut.xbias.xmp4 | 57.1 | 0.987 | 0.931 | 0.879 | 0.156 | 0.775 |
| xdut.xbias.xmpd1 | 0.0075 | 0.000 | 0.987 | 0.372 | 0.055 | 0.932 |
| xdut.xbias.xmsu1 | 8.48e-06 | 0.046 | 0.993 | 0.502 | 0.050 | 0.943 |
| xdut.xbias.xmsu2 | 1.73 | 0.704 | 0.046 | 0.568 | 0.139 | -0.093 |
| xdut.xbias.xmsu3 | 1.73 | 1.979 | 1.931 | 0.818 | 0.979 | 0.952 |
| xdut.xcas.xmc1 | 57.1 | 0.562 | 0.562 | 0.548 | 0.081 | 0.481 |
| xdut.xcas.xmc2 | 57.1 | 0.486 | 0.486 | 0.463 | 0.079 | 0.407 |
| xdut.xcore.xm1a | 3.34e+03 | 0.756 | 0.288 | 0.652 | 0.119 | 0.169 |
| xdut.xcore.xm1b | 3.34e+03 | 0.756 | 0.288 | 0.652 | 0.119 | 0.169 |
| xdut.xcore.xm2a | 3.34e+03 | 0.753 | 1.513 | 0.701 | 0.095 | 1.418 |
| xdut.xcore.xm2b | 3.34e+03 | 0.753 | 1.513 | 0.701 | 0.095 | 1.418 |
| xdut.xcore.xmb | 424 | 0.761 | 0.232 | 0.650 | 0.122 | 0.110 |
| xdut.xcore.xmd1 | 0 | 0.000 | 0.000 | 0.648 | 0.053 | -0.053 |
| xdut.xcore.xmd2 | 0 | 0.000 | 0.000 | 0.648 | 0.053 | -0.053 |
| xdut.xcore.xmd3 | 0 | 0.000 | 0.000 | 0.648 | 0.053 | -0.053 |
| xdut.xcore.xmd4 | 0 | 0.000 | 0.000 | 0.648 | 0.053 | -0.053 |
| xdut.xcore.xmrn | 211 | 0.814 | 0.526 | 0.690 | 0.134 | 0.392 |
| xdut.xcore.xmrp | 211 | 0.814 | 0.526 | 0.690 | 0.134 | 0.392 |
| xdut.xcore.xms | 2.93 | 0.529 | 0.529 | 0.690 | 0.056 | 0.473 |
| xmix.xmn | 57.5 | 0.550 | 1.980 | 0.650 | 0.057 | 1.922 |
| xmix.xmp | 57.5 | 0.550 | 1.980 | 0.650 | 0.057 | 1.922 |
