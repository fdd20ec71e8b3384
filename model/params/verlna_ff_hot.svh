// verlna model parameters at ff_hot, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ff_hot"
`define VERLNA_PARAMS \
    .A1_RE(0.655645169), \
    .A1_IM(5.52674464), \
    .K_DD(0.157830426), \
    .HPS_RE(0.0022395617), \
    .HPS_IM(-0.0113938003), \
    .C3(1062.1873), \
    .NF_DB(3.39236044), \
    .WAKE_US(0.467870168), \
    .IDD_MA(7.39900051), \
    .IOFF_UA(0.172091756), \
    .A1_LG_RE(0.162743678), \
    .A1_LG_IM(1.80814349), \
    .C3_LG(113.571077), \
    .NF_LG_DB(13.579002), \
    .MODE_FALL_US(0.0421677081), \
    .MODE_RISE_US(0.0418222346)
