// verlna model parameters: test case with round values, not from a corner run
`define VERLNA_PARAMS .A1_RE(4.0), .A1_IM(-4.0), .K_DD(0.3), .HPS_RE(1e-3), .HPS_IM(-2e-3), .C3(2e3), .C5(2e7), \
  .NF_DB(3.0), .WAKE_US(0.3), .IDD_MA(4.9), .IOFF_UA(0.01), \
  .A1_LG_RE(0.9), .A1_LG_IM(-1.2), .C3_LG(2e2), .NF_LG_DB(14.0), .MODE_FALL_US(0.2), .MODE_RISE_US(0.45), \
  .SEL_FS_HZ(2e9), \
  .HIN_B0_RE(0.5), .HIN_B0_IM(-0.1), .HIN_B1_RE(0.3), .HIN_B1_IM(0.1), .HIN_B2_RE(0.0), .HIN_B2_IM(0.0), \
  .HIN_A1_RE(-0.2), .HIN_A1_IM(0.0), .HIN_A2_RE(0.0), .HIN_A2_IM(0.0), \
  .HIN_LG_B0_RE(0.8), .HIN_LG_B0_IM(0.0), .HIN_LG_B1_RE(0.2), .HIN_LG_B1_IM(0.0), .HIN_LG_B2_RE(0.0), \
  .HIN_LG_B2_IM(0.0), .HIN_LG_A1_RE(0.0), .HIN_LG_A1_IM(0.0), .HIN_LG_A2_RE(0.0), .HIN_LG_A2_IM(0.0), \
  .HOUT_B0_RE(0.7), .HOUT_B0_IM(0.0), .HOUT_B1_RE(0.3), .HOUT_B1_IM(0.1), .HOUT_B2_RE(0.0), .HOUT_B2_IM(0.0), \
  .HOUT_A1_RE(0.0), .HOUT_A1_IM(0.0), .HOUT_A2_RE(0.0), .HOUT_A2_IM(0.1)
`define VERLNA_CORNER "case"
