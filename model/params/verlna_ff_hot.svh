// verlna model parameters at ff_hot, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ff_hot"
`define VERLNA_PARAMS \
    .A1_RE(0.713077996), \
    .A1_IM(5.66877676), \
    .K_DD(0.158161385), \
    .HPS_RE(0.00249815987), \
    .HPS_IM(0.0129725264), \
    .C3(1137.36835), \
    .NF_DB(3.16228757), \
    .WAKE_US(0.40923294), \
    .IDD_MA(7.54544676), \
    .IOFF_UA(0.172368632), \
    .A1_LG_RE(0.114953111), \
    .A1_LG_IM(1.84731785), \
    .C3_LG(119.038982), \
    .NF_LG_DB(13.4110886), \
    .MODE_FALL_US(0.0762294054), \
    .MODE_RISE_US(0.0642975168)
