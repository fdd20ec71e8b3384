// verlna model parameters at tt, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "tt"
`define VERLNA_PARAMS \
    .A1_RE(1.09639759), \
    .A1_IM(5.44223055), \
    .K_DD(0.118785759), \
    .HPS_RE(0.00045680748), \
    .HPS_IM(-0.00507319784), \
    .C3(723.597618), \
    .NF_DB(2.87009444), \
    .WAKE_US(0.354627543), \
    .IDD_MA(4.89572884), \
    .IOFF_UA(0.000498497311)
