// verlna model parameters at ss_cold, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ss_cold"
`define VERLNA_PARAMS \
    .A1_RE(1.64780687), \
    .A1_IM(5.16647422), \
    .K_DD(0.150570354), \
    .HPS_RE(0.00371370363), \
    .HPS_IM(0.00920322926), \
    .C3(675.463892), \
    .NF_DB(2.44781502), \
    .WAKE_US(0.916285869), \
    .IDD_MA(3.43373792), \
    .IOFF_UA(0.000135800151), \
    .A1_LG_RE(0.390591848), \
    .A1_LG_IM(1.68898553), \
    .C3_LG(68.7702765), \
    .NF_LG_DB(11.8288808), \
    .MODE_FALL_US(0.176671632), \
    .MODE_RISE_US(0.175163069)
