// verlna model parameters at ss_cold, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ss_cold"
`define VERLNA_PARAMS \
    .A1_RE(3.11846546), \
    .A1_IM(4.3437219), \
    .K_DD(0.158047122), \
    .HPS_RE(0.00785626735), \
    .HPS_IM(0.00560809987), \
    .C3(-268.873226), \
    .C5(5799431.87), \
    .NF_DB(2.67751647), \
    .WAKE_US(2.95232942), \
    .IDD_MA(3.51478802), \
    .IOFF_UA(0.000202195777), \
    .A1_LG_RE(0.783212851), \
    .A1_LG_IM(1.54611771), \
    .C3_LG(70.3525922), \
    .NF_LG_DB(11.9474139), \
    .MODE_FALL_US(0.19673196), \
    .MODE_RISE_US(0.188871492), \
    .SEL_FS_HZ(2e+09), \
    .HIN_B0_RE(-0.0377566781), \
    .HIN_B0_IM(0.00481021548), \
    .HIN_B1_RE(0.601959141), \
    .HIN_B1_IM(0.137899767), \
    .HIN_B2_RE(0.829505008), \
    .HIN_B2_IM(-0.0771208246), \
    .HIN_A1_RE(0.449499487), \
    .HIN_A1_IM(0.04806519), \
    .HIN_A2_RE(-0.0557920157), \
    .HIN_A2_IM(0.0175239679), \
    .HIN_LG_B0_RE(-0.0367744426), \
    .HIN_LG_B0_IM(0.00510018254), \
    .HIN_LG_B1_RE(0.638967794), \
    .HIN_LG_B1_IM(0.152425392), \
    .HIN_LG_B2_RE(0.852949089), \
    .HIN_LG_B2_IM(-0.0617990093), \
    .HIN_LG_A1_RE(0.505391396), \
    .HIN_LG_A1_IM(0.0694518165), \
    .HIN_LG_A2_RE(-0.0502489556), \
    .HIN_LG_A2_IM(0.0262747489), \
    .HOUT_B0_RE(-0.0324694655), \
    .HOUT_B0_IM(-0.000992746736), \
    .HOUT_B1_RE(0.46374567), \
    .HOUT_B1_IM(-0.0830075069), \
    .HOUT_B2_RE(0.596243147), \
    .HOUT_B2_IM(0.0189506666), \
    .HOUT_A1_RE(0.0992144987), \
    .HOUT_A1_IM(-0.0643158581), \
    .HOUT_A2_RE(-0.0716951469), \
    .HOUT_A2_IM(-0.000733728979)
