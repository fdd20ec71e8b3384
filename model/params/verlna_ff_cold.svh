// verlna model parameters at ff_cold, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ff_cold"
`define VERLNA_PARAMS \
    .A1_RE(0.344441833), \
    .A1_IM(7.3059291), \
    .K_DD(0.139322764), \
    .HPS_RE(0.00210787626), \
    .HPS_IM(0.0176289647), \
    .C3(1130.16398), \
    .NF_DB(1.6172527), \
    .WAKE_US(0.960733048), \
    .IDD_MA(5.8163585), \
    .IOFF_UA(0.000517126348), \
    .A1_LG_RE(-0.0264817451), \
    .A1_LG_IM(2.26493574), \
    .C3_LG(105.917212), \
    .NF_LG_DB(11.326866), \
    .MODE_FALL_US(0.0969024354), \
    .MODE_RISE_US(0.0981831044)
