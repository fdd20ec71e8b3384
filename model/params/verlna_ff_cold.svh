// verlna model parameters at ff_cold, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ff_cold"
`define VERLNA_PARAMS \
    .A1_RE(0.535281798), \
    .A1_IM(7.32180128), \
    .K_DD(0.136246736), \
    .HPS_RE(0.00748145368), \
    .HPS_IM(0.0161316994), \
    .C3(1134.36476), \
    .C5(0), \
    .NF_DB(1.62401786), \
    .WAKE_US(0.954083552), \
    .IDD_MA(5.89959635), \
    .IOFF_UA(0.000598291639), \
    .A1_LG_RE(-0.0947255912), \
    .A1_LG_IM(2.28913367), \
    .C3_LG(107.895087), \
    .NF_LG_DB(11.2713567), \
    .MODE_FALL_US(0.105377097), \
    .MODE_RISE_US(0.106643556), \
    .SEL_FS_HZ(2e+09), \
    .HIN_B0_RE(-0.0323226196), \
    .HIN_B0_IM(0.00634658698), \
    .HIN_B1_RE(0.614683438), \
    .HIN_B1_IM(0.12422122), \
    .HIN_B2_RE(0.862664986), \
    .HIN_B2_IM(-0.0154893065), \
    .HIN_A1_RE(0.526305007), \
    .HIN_A1_IM(0.0969463472), \
    .HIN_A2_RE(-0.0812792031), \
    .HIN_A2_IM(0.018132153), \
    .HIN_LG_B0_RE(-0.0312159095), \
    .HIN_LG_B0_IM(0.00569339814), \
    .HIN_LG_B1_RE(0.60038643), \
    .HIN_LG_B1_IM(0.13892793), \
    .HIN_LG_B2_RE(0.836336388), \
    .HIN_LG_B2_IM(0.0131742301), \
    .HIN_LG_A1_RE(0.497755028), \
    .HIN_LG_A1_IM(0.133498924), \
    .HIN_LG_A2_RE(-0.0922481193), \
    .HIN_LG_A2_IM(0.0242966344), \
    .HOUT_B0_RE(-0.0342656023), \
    .HOUT_B0_IM(0.000285396913), \
    .HOUT_B1_RE(0.483807383), \
    .HOUT_B1_IM(-0.141780933), \
    .HOUT_B2_RE(0.628794371), \
    .HOUT_B2_IM(-0.0124722255), \
    .HOUT_A1_RE(0.149053504), \
    .HOUT_A1_IM(-0.142899298), \
    .HOUT_A2_RE(-0.070717353), \
    .HOUT_A2_IM(-0.0110684642)
