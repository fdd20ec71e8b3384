// verlna model parameters at ss_cold, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ss_cold"
`define VERLNA_PARAMS \
    .A1_RE(1.78426348), \
    .A1_IM(5.08673283), \
    .K_DD(0.153254233), \
    .HPS_RE(0.00608461812), \
    .HPS_IM(0.00728737213), \
    .C3(-417.785793), \
    .C5(6605512.2), \
    .NF_DB(2.46506138), \
    .WAKE_US(0.924236769), \
    .IDD_MA(3.37881576), \
    .IOFF_UA(0.000202198966), \
    .A1_LG_RE(0.32171067), \
    .A1_LG_IM(1.71827959), \
    .C3_LG(69.6684486), \
    .NF_LG_DB(11.7243051), \
    .MODE_FALL_US(0.194685683), \
    .MODE_RISE_US(0.191230843), \
    .SEL_FS_HZ(2e+09), \
    .HIN_B0_RE(-0.0350191491), \
    .HIN_B0_IM(0.00529226495), \
    .HIN_B1_RE(0.623798356), \
    .HIN_B1_IM(0.149161129), \
    .HIN_B2_RE(0.849270983), \
    .HIN_B2_IM(-0.0340638997), \
    .HIN_A1_RE(0.50199047), \
    .HIN_A1_IM(0.0944595868), \
    .HIN_A2_RE(-0.0639402801), \
    .HIN_A2_IM(0.0259299077), \
    .HIN_LG_B0_RE(-0.0336050995), \
    .HIN_LG_B0_IM(0.00586763372), \
    .HIN_LG_B1_RE(0.652683466), \
    .HIN_LG_B1_IM(0.160094993), \
    .HIN_LG_B2_RE(0.865952617), \
    .HIN_LG_B2_IM(-0.0231718211), \
    .HIN_LG_A1_RE(0.546000515), \
    .HIN_LG_A1_IM(0.110520028), \
    .HIN_LG_A2_RE(-0.0609695312), \
    .HIN_LG_A2_IM(0.0322707772), \
    .HOUT_B0_RE(-0.0336679761), \
    .HOUT_B0_IM(0.000603274883), \
    .HOUT_B1_RE(0.472679455), \
    .HOUT_B1_IM(-0.124018774), \
    .HOUT_B2_RE(0.615916091), \
    .HOUT_B2_IM(-0.00976254321), \
    .HOUT_A1_RE(0.126034135), \
    .HOUT_A1_IM(-0.124718665), \
    .HOUT_A2_RE(-0.0711065647), \
    .HOUT_A2_IM(-0.00845937743)
