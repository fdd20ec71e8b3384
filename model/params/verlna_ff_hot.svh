// verlna model parameters at ff_hot, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ff_hot"
`define VERLNA_PARAMS \
    .A1_RE(2.34093374), \
    .A1_IM(5.13231081), \
    .K_DD(0.162201189), \
    .HPS_RE(0.00858866132), \
    .HPS_IM(0.00948606051), \
    .C3(773.596867), \
    .C5(2765093.65), \
    .NF_DB(3.4497573), \
    .WAKE_US(2.13995157), \
    .IDD_MA(7.40175716), \
    .IOFF_UA(0.172481005), \
    .A1_LG_RE(0.547284909), \
    .A1_LG_IM(1.76155758), \
    .C3_LG(113.92363), \
    .NF_LG_DB(13.5692566), \
    .MODE_FALL_US(0.0839994232), \
    .MODE_RISE_US(0.0638716165), \
    .SEL_FS_HZ(2e+09), \
    .HIN_B0_RE(-0.0353717808), \
    .HIN_B0_IM(0.00535996873), \
    .HIN_B1_RE(0.598010731), \
    .HIN_B1_IM(0.119211316), \
    .HIN_B2_RE(0.84084546), \
    .HIN_B2_IM(-0.0670419891), \
    .HIN_A1_RE(0.471864614), \
    .HIN_A1_IM(0.0433924514), \
    .HIN_A2_RE(-0.0683802033), \
    .HIN_A2_IM(0.0141368445), \
    .HIN_LG_B0_RE(-0.0345484312), \
    .HIN_LG_B0_IM(0.00449295926), \
    .HIN_LG_B1_RE(0.610859754), \
    .HIN_LG_B1_IM(0.143291461), \
    .HIN_LG_B2_RE(0.84202379), \
    .HIN_LG_B2_IM(-0.0367105452), \
    .HIN_LG_A1_RE(0.487613284), \
    .HIN_LG_A1_IM(0.0841411173), \
    .HIN_LG_A2_RE(-0.0692781711), \
    .HIN_LG_A2_IM(0.0269327575), \
    .HOUT_B0_RE(-0.0331484759), \
    .HOUT_B0_IM(-0.00185232184), \
    .HOUT_B1_RE(0.497318959), \
    .HOUT_B1_IM(-0.0945798804), \
    .HOUT_B2_RE(0.62731613), \
    .HOUT_B2_IM(0.0219290846), \
    .HOUT_A1_RE(0.160620844), \
    .HOUT_A1_IM(-0.0722050472), \
    .HOUT_A2_RE(-0.0691342312), \
    .HOUT_A2_IM(-0.00229807041)
