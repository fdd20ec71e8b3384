// verlna model parameters at tt, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "tt"
`define VERLNA_PARAMS \
    .A1_RE(1.39478091), \
    .A1_IM(5.35958618), \
    .K_DD(0.13097434), \
    .HPS_RE(0.00623613258), \
    .HPS_IM(0.00891104919), \
    .C3(204.120357), \
    .C5(3450883.1), \
    .NF_DB(2.92393952), \
    .WAKE_US(0.608661023), \
    .IDD_MA(5.0121585), \
    .IOFF_UA(0.00124959435), \
    .A1_LG_RE(0.214496166), \
    .A1_LG_IM(1.79280242), \
    .C3_LG(76.7589112), \
    .NF_LG_DB(12.7069028), \
    .MODE_FALL_US(0.149477966), \
    .MODE_RISE_US(0.148293995), \
    .SEL_FS_HZ(2e+09), \
    .HIN_B0_RE(-0.034260005), \
    .HIN_B0_IM(0.00557548896), \
    .HIN_B1_RE(0.628601964), \
    .HIN_B1_IM(0.142463469), \
    .HIN_B2_RE(0.856756209), \
    .HIN_B2_IM(-0.0316014015), \
    .HIN_A1_RE(0.517075213), \
    .HIN_A1_IM(0.0909041397), \
    .HIN_A2_RE(-0.0659770453), \
    .HIN_A2_IM(0.0255334168), \
    .HIN_LG_B0_RE(-0.0330725407), \
    .HIN_LG_B0_IM(0.00568199525), \
    .HIN_LG_B1_RE(0.644316399), \
    .HIN_LG_B1_IM(0.156005745), \
    .HIN_LG_B2_RE(0.861016289), \
    .HIN_LG_B2_IM(-0.0150415922), \
    .HIN_LG_A1_RE(0.538546897), \
    .HIN_LG_A1_IM(0.11433363), \
    .HIN_LG_A2_RE(-0.0662867491), \
    .HIN_LG_A2_IM(0.032312518), \
    .HOUT_B0_RE(-0.0338669926), \
    .HOUT_B0_IM(-1.06492144e-05), \
    .HOUT_B1_RE(0.488732199), \
    .HOUT_B1_IM(-0.126696147), \
    .HOUT_B2_RE(0.627899837), \
    .HOUT_B2_IM(-0.00673300653), \
    .HOUT_A1_RE(0.152868598), \
    .HOUT_A1_IM(-0.124652636), \
    .HOUT_A2_RE(-0.0701035549), \
    .HOUT_A2_IM(-0.00878716704)
