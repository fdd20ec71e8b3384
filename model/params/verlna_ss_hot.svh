// verlna model parameters at ss_hot, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ss_hot"
`define VERLNA_PARAMS \
    .A1_RE(1.58596466), \
    .A1_IM(3.87121297), \
    .K_DD(0.154391833), \
    .HPS_RE(0.000896511163), \
    .HPS_IM(-0.00648666984), \
    .C3(710.578722), \
    .NF_DB(4.63328446), \
    .WAKE_US(0.71047953), \
    .IDD_MA(4.38732009), \
    .IOFF_UA(0.00366274681), \
    .A1_LG_RE(0.493007911), \
    .A1_LG_IM(1.32189436), \
    .C3_LG(81.2709643), \
    .NF_LG_DB(14.2529685), \
    .MODE_FALL_US(0.086615814), \
    .MODE_RISE_US(0.094101606)
