// verlna model parameters at tt, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "tt"
`define VERLNA_PARAMS \
    .A1_RE(1.24561022), \
    .A1_IM(5.39392602), \
    .K_DD(0.131625114), \
    .HPS_RE(0.00341038091), \
    .HPS_IM(0.0109202277), \
    .C3(724.078747), \
    .NF_DB(2.90789609), \
    .WAKE_US(0.598397639), \
    .IDD_MA(5.01346722), \
    .IOFF_UA(0.00117580514), \
    .A1_LG_RE(0.278079767), \
    .A1_LG_IM(1.762396), \
    .C3_LG(74.9777135), \
    .NF_LG_DB(12.7923291), \
    .MODE_FALL_US(0.136127612), \
    .MODE_RISE_US(0.136696829)
