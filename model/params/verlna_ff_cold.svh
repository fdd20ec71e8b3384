// verlna model parameters at ff_cold, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ff_cold"
`define VERLNA_PARAMS \
    .A1_RE(2.55147762), \
    .A1_IM(6.81816395), \
    .K_DD(0.141858207), \
    .HPS_RE(0.011570128), \
    .HPS_IM(0.0144610545), \
    .C3(1124.4919), \
    .C5(0), \
    .NF_DB(1.80261755), \
    .WAKE_US(2.87722672), \
    .IDD_MA(5.6234766), \
    .IOFF_UA(0.00059829104), \
    .A1_LG_RE(0.53464257), \
    .A1_LG_IM(2.20678852), \
    .C3_LG(109.522896), \
    .NF_LG_DB(11.4743438), \
    .MODE_FALL_US(0.105810037), \
    .MODE_RISE_US(0.10290573), \
    .SEL_FS_HZ(2e+09), \
    .HIN_B0_RE(-0.0344584624), \
    .HIN_B0_IM(0.00493245758), \
    .HIN_B1_RE(0.594420047), \
    .HIN_B1_IM(0.118294946), \
    .HIN_B2_RE(0.864719842), \
    .HIN_B2_IM(-0.0719662886), \
    .HIN_A1_RE(0.497722845), \
    .HIN_A1_IM(0.0340475329), \
    .HIN_A2_RE(-0.0730414182), \
    .HIN_A2_IM(0.017213582), \
    .HIN_LG_B0_RE(-0.0332449189), \
    .HIN_LG_B0_IM(0.00335395469), \
    .HIN_LG_B1_RE(0.591377294), \
    .HIN_LG_B1_IM(0.147018557), \
    .HIN_LG_B2_RE(0.853909443), \
    .HIN_LG_B2_IM(-0.0334993903), \
    .HIN_LG_A1_RE(0.492447146), \
    .HIN_LG_A1_IM(0.0829694329), \
    .HIN_LG_A2_RE(-0.0804053282), \
    .HIN_LG_A2_IM(0.0339036885), \
    .HOUT_B0_RE(-0.032863204), \
    .HOUT_B0_IM(-0.00103962786), \
    .HOUT_B1_RE(0.472600295), \
    .HOUT_B1_IM(-0.101237727), \
    .HOUT_B2_RE(0.605604612), \
    .HOUT_B2_IM(0.0142042075), \
    .HOUT_A1_RE(0.117062183), \
    .HOUT_A1_IM(-0.0846792055), \
    .HOUT_A2_RE(-0.0717204797), \
    .HOUT_A2_IM(-0.00339394184)
