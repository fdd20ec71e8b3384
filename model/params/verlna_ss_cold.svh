// verlna model parameters at ss_cold, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ss_cold"
`define VERLNA_PARAMS \
    .A1_RE(1.53069161), \
    .A1_IM(5.20307544), \
    .K_DD(0.127324675), \
    .HPS_RE(-0.00116488382), \
    .HPS_IM(0.00438521206), \
    .C3(671.706823), \
    .NF_DB(2.41733858), \
    .WAKE_US(0.53547008), \
    .IDD_MA(3.55209802), \
    .IOFF_UA(0.000122239732)
