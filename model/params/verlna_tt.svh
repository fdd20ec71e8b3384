// verlna model parameters at tt, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "tt"
`define VERLNA_PARAMS \
    .A1_RE(1.26721821), \
    .A1_IM(5.2516718), \
    .K_DD(0.137469065), \
    .HPS_RE(0.00177499685), \
    .HPS_IM(-0.00985391656), \
    .C3(684.004371), \
    .NF_DB(3.12890004), \
    .WAKE_US(0.317251821), \
    .IDD_MA(4.91389974), \
    .IOFF_UA(0.00116843521), \
    .A1_LG_RE(0.35814835), \
    .A1_LG_IM(1.71068096), \
    .C3_LG(71.4272498), \
    .NF_LG_DB(12.9750758), \
    .MODE_FALL_US(0.0727232116), \
    .MODE_RISE_US(0.0821630453)
