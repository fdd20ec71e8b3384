// verlna model parameters at ff_hot, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ff_hot"
`define VERLNA_PARAMS \
    .A1_RE(0.535562582), \
    .A1_IM(5.72135141), \
    .K_DD(0.15122289), \
    .HPS_RE(0.00069065216), \
    .HPS_IM(-0.00594459006), \
    .C3(1157.52909), \
    .NF_DB(3.11621292), \
    .WAKE_US(0.210600888), \
    .IDD_MA(7.30141247), \
    .IOFF_UA(0.0410887152)
