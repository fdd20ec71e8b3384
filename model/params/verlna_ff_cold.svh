// verlna model parameters at ff_cold, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ff_cold"
`define VERLNA_PARAMS \
    .A1_RE(0.2654405), \
    .A1_IM(7.13844585), \
    .K_DD(0.137245765), \
    .HPS_RE(0.00407242575), \
    .HPS_IM(-0.0144658678), \
    .C3(1058.53018), \
    .NF_DB(1.74877227), \
    .WAKE_US(0.818664684), \
    .IDD_MA(5.63448282), \
    .IOFF_UA(0.000509207496), \
    .A1_LG_RE(0.00738973534), \
    .A1_LG_IM(2.22726798), \
    .C3_LG(102.08691), \
    .NF_LG_DB(11.4666051), \
    .MODE_FALL_US(0.0516542431), \
    .MODE_RISE_US(0.0587218794)
