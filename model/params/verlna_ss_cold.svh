// verlna model parameters at ss_cold, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ss_cold"
`define VERLNA_PARAMS \
    .A1_RE(1.71537466), \
    .A1_IM(5.02201024), \
    .K_DD(0.164072502), \
    .HPS_RE(0.00146777797), \
    .HPS_IM(-0.00872940676), \
    .C3(650.367252), \
    .NF_DB(2.63432825), \
    .WAKE_US(1.02231103), \
    .IDD_MA(3.3955207), \
    .IOFF_UA(0.000129319548), \
    .A1_LG_RE(0.500382897), \
    .A1_LG_IM(1.61971022), \
    .C3_LG(65.9196193), \
    .NF_LG_DB(12.0279311), \
    .MODE_FALL_US(0.0930082649), \
    .MODE_RISE_US(0.105180177)
