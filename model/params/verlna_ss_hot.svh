// verlna model parameters at ss_hot, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ss_hot"
`define VERLNA_PARAMS \
    .A1_RE(1.40735076), \
    .A1_IM(4.11263515), \
    .K_DD(0.105160128), \
    .HPS_RE(-0.000570281324), \
    .HPS_IM(0.00336020395), \
    .C3(768.646566), \
    .NF_DB(4.23995122), \
    .WAKE_US(0.482214582), \
    .IDD_MA(4.49477173), \
    .IOFF_UA(0.00206830628)
