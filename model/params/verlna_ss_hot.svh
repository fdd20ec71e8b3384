// verlna model parameters at ss_hot, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ss_hot"
`define VERLNA_PARAMS \
    .A1_RE(1.52987744), \
    .A1_IM(4.03968201), \
    .K_DD(0.138729677), \
    .HPS_RE(0.00285120854), \
    .HPS_IM(0.00654226742), \
    .C3(762.022561), \
    .NF_DB(4.31870218), \
    .WAKE_US(0.870505232), \
    .IDD_MA(4.44521486), \
    .IOFF_UA(0.00393825557), \
    .A1_LG_RE(0.384137396), \
    .A1_LG_IM(1.39928932), \
    .C3_LG(85.925223), \
    .NF_LG_DB(14.0021179), \
    .MODE_FALL_US(0.156937454), \
    .MODE_RISE_US(0.147603746)
