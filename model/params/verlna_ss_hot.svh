// verlna model parameters at ss_hot, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ss_hot"
`define VERLNA_PARAMS \
    .A1_RE(2.61206524), \
    .A1_IM(3.30723554), \
    .K_DD(0.144216048), \
    .HPS_RE(0.00538455511), \
    .HPS_IM(0.00369004758), \
    .C3(389.325419), \
    .C5(1952888.9), \
    .NF_DB(4.66669659), \
    .WAKE_US(1.11269637), \
    .IDD_MA(4.46192999), \
    .IOFF_UA(0.00398089121), \
    .A1_LG_RE(0.69449767), \
    .A1_LG_IM(1.26751061), \
    .C3_LG(82.7993709), \
    .NF_LG_DB(14.1325513), \
    .MODE_FALL_US(0.175950431), \
    .MODE_RISE_US(0.160537577), \
    .SEL_FS_HZ(2e+09), \
    .HIN_B0_RE(-0.0377600598), \
    .HIN_B0_IM(0.00603401362), \
    .HIN_B1_RE(0.614519165), \
    .HIN_B1_IM(0.133726842), \
    .HIN_B2_RE(0.830050637), \
    .HIN_B2_IM(-0.0709932985), \
    .HIN_A1_RE(0.460179344), \
    .HIN_A1_IM(0.0571492366), \
    .HIN_A2_RE(-0.0533696023), \
    .HIN_A2_IM(0.0116183207), \
    .HIN_LG_B0_RE(-0.036335159), \
    .HIN_LG_B0_IM(0.00695946309), \
    .HIN_LG_B1_RE(0.661330603), \
    .HIN_LG_B1_IM(0.138658955), \
    .HIN_LG_B2_RE(0.863680615), \
    .HIN_LG_B2_IM(-0.0630170638), \
    .HIN_LG_A1_RE(0.534563124), \
    .HIN_LG_A1_IM(0.0657862825), \
    .HIN_LG_A2_RE(-0.0458870656), \
    .HIN_LG_A2_IM(0.0168150713), \
    .HOUT_B0_RE(-0.0328951201), \
    .HOUT_B0_IM(-0.00137719288), \
    .HOUT_B1_RE(0.492719693), \
    .HOUT_B1_IM(-0.0813967966), \
    .HOUT_B2_RE(0.62156659), \
    .HOUT_B2_IM(0.0197247548), \
    .HOUT_A1_RE(0.150453154), \
    .HOUT_A1_IM(-0.0619889559), \
    .HOUT_A2_RE(-0.0690619915), \
    .HOUT_A2_IM(-0.00106027888)
