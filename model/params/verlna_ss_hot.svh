// verlna model parameters at ss_hot, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ss_hot"
`define VERLNA_PARAMS \
    .A1_RE(1.64638988), \
    .A1_IM(3.9677275), \
    .K_DD(0.136721694), \
    .HPS_RE(0.00425232874), \
    .HPS_IM(0.00500272077), \
    .C3(394.126117), \
    .C5(2357127.01), \
    .NF_DB(4.35111589), \
    .WAKE_US(0.881625361), \
    .IDD_MA(4.39450884), \
    .IOFF_UA(0.00398089677), \
    .A1_LG_RE(0.323717704), \
    .A1_LG_IM(1.43323564), \
    .C3_LG(86.6376259), \
    .NF_LG_DB(13.8733996), \
    .MODE_FALL_US(0.1750716), \
    .MODE_RISE_US(0.163308951), \
    .SEL_FS_HZ(2e+09), \
    .HIN_B0_RE(-0.0355303351), \
    .HIN_B0_IM(0.00635191887), \
    .HIN_B1_RE(0.638740364), \
    .HIN_B1_IM(0.143842076), \
    .HIN_B2_RE(0.840987103), \
    .HIN_B2_IM(-0.0358559175), \
    .HIN_A1_RE(0.502056711), \
    .HIN_A1_IM(0.0947310605), \
    .HIN_A2_RE(-0.0578595792), \
    .HIN_A2_IM(0.0196070165), \
    .HIN_LG_B0_RE(-0.0336291874), \
    .HIN_LG_B0_IM(0.00745244814), \
    .HIN_LG_B1_RE(0.681526362), \
    .HIN_LG_B1_IM(0.14839076), \
    .HIN_LG_B2_RE(0.869728985), \
    .HIN_LG_B2_IM(-0.0312008543), \
    .HIN_LG_A1_RE(0.569167405), \
    .HIN_LG_A1_IM(0.100745113), \
    .HIN_LG_A2_RE(-0.0515412446), \
    .HIN_LG_A2_IM(0.0238972409), \
    .HOUT_B0_RE(-0.0338945322), \
    .HOUT_B0_IM(-0.000204015551), \
    .HOUT_B1_RE(0.500722114), \
    .HOUT_B1_IM(-0.118348549), \
    .HOUT_B2_RE(0.638015287), \
    .HOUT_B2_IM(-0.00515966599), \
    .HOUT_A1_RE(0.173388382), \
    .HOUT_A1_IM(-0.115788015), \
    .HOUT_A2_RE(-0.0685455125), \
    .HOUT_A2_IM(-0.00792421549)
