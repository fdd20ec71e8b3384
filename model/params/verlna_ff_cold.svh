// verlna model parameters at ff_cold, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ff_cold"
`define VERLNA_PARAMS \
    .A1_RE(0.142035477), \
    .A1_IM(7.36388527), \
    .K_DD(0.137251682), \
    .HPS_RE(0.00155369836), \
    .HPS_IM(-0.00765148597), \
    .C3(1167.33723), \
    .NF_DB(1.5954173), \
    .WAKE_US(0.285846326), \
    .IDD_MA(5.51079097), \
    .IOFF_UA(0.000346043049)
