// verlna model parameters at tt, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "tt"
`define VERLNA_PARAMS \
    .A1_RE(2.78913341), \
    .A1_IM(4.69704535), \
    .K_DD(0.13605002), \
    .HPS_RE(0.00840956292), \
    .HPS_IM(0.00716735507), \
    .C3(224.56645), \
    .C5(2968320.97), \
    .NF_DB(3.17983137), \
    .WAKE_US(1.51823454), \
    .IDD_MA(4.91924994), \
    .IOFF_UA(0.00124959093), \
    .A1_LG_RE(0.688225756), \
    .A1_LG_IM(1.64348937), \
    .C3_LG(74.0070244), \
    .NF_LG_DB(12.9384281), \
    .MODE_FALL_US(0.150953909), \
    .MODE_RISE_US(0.146026357), \
    .SEL_FS_HZ(2e+09), \
    .HIN_B0_RE(-0.0369234694), \
    .HIN_B0_IM(0.00496199854), \
    .HIN_B1_RE(0.60775173), \
    .HIN_B1_IM(0.132631627), \
    .HIN_B2_RE(0.842992946), \
    .HIN_B2_IM(-0.0758460421), \
    .HIN_A1_RE(0.471556288), \
    .HIN_A1_IM(0.0431268845), \
    .HIN_A2_RE(-0.0577350808), \
    .HIN_A2_IM(0.0186206993), \
    .HIN_LG_B0_RE(-0.0360185906), \
    .HIN_LG_B0_IM(0.00467305115), \
    .HIN_LG_B1_RE(0.632672611), \
    .HIN_LG_B1_IM(0.152163027), \
    .HIN_LG_B2_RE(0.855504186), \
    .HIN_LG_B2_IM(-0.0534803012), \
    .HIN_LG_A1_RE(0.507185543), \
    .HIN_LG_A1_IM(0.0741435832), \
    .HIN_LG_A2_RE(-0.0550273366), \
    .HIN_LG_A2_IM(0.0292121933), \
    .HOUT_B0_RE(-0.0326946218), \
    .HOUT_B0_IM(-0.00133260978), \
    .HOUT_B1_RE(0.479641749), \
    .HOUT_B1_IM(-0.0874930025), \
    .HOUT_B2_RE(0.608689569), \
    .HOUT_B2_IM(0.0197085645), \
    .HOUT_A1_RE(0.126390646), \
    .HOUT_A1_IM(-0.067713294), \
    .HOUT_A2_RE(-0.0707539496), \
    .HOUT_A2_IM(-0.00140375385)
