// verlna model parameters at ff_hot, written by meas/modelbench.py from its transistor runs
// copied by make model-params from a signoff run folder; regenerate it, do not edit it
`define VERLNA_CORNER "ff_hot"
`define VERLNA_PARAMS \
    .A1_RE(0.867642461), \
    .A1_IM(5.6642172), \
    .K_DD(0.155824869), \
    .HPS_RE(0.0059594388), \
    .HPS_IM(0.0110773689), \
    .C3(819.983709), \
    .C5(3430876.54), \
    .NF_DB(3.17655918), \
    .WAKE_US(0.416962002), \
    .IDD_MA(7.61722614), \
    .IOFF_UA(0.172481008), \
    .A1_LG_RE(0.0552639472), \
    .A1_LG_IM(1.87293281), \
    .C3_LG(122.263795), \
    .NF_LG_DB(13.3424557), \
    .MODE_FALL_US(0.085195993), \
    .MODE_RISE_US(0.0712264914), \
    .SEL_FS_HZ(2e+09), \
    .HIN_B0_RE(-0.0334050651), \
    .HIN_B0_IM(0.00621322892), \
    .HIN_B1_RE(0.620501347), \
    .HIN_B1_IM(0.127351528), \
    .HIN_B2_RE(0.84021343), \
    .HIN_B2_IM(-0.0227702187), \
    .HIN_A1_RE(0.501287551), \
    .HIN_A1_IM(0.0929648018), \
    .HIN_A2_RE(-0.0739778394), \
    .HIN_A2_IM(0.0178297362), \
    .HIN_LG_B0_RE(-0.0324229732), \
    .HIN_LG_B0_IM(0.00586025189), \
    .HIN_LG_B1_RE(0.623162627), \
    .HIN_LG_B1_IM(0.142357848), \
    .HIN_LG_B2_RE(0.831362965), \
    .HIN_LG_B2_IM(-0.00140155889), \
    .HIN_LG_A1_RE(0.500223262), \
    .HIN_LG_A1_IM(0.122186314), \
    .HIN_LG_A2_RE(-0.0781206434), \
    .HIN_LG_A2_IM(0.0246302275), \
    .HOUT_B0_RE(-0.0342993127), \
    .HOUT_B0_IM(-0.000843971512), \
    .HOUT_B1_RE(0.506701807), \
    .HOUT_B1_IM(-0.131294377), \
    .HOUT_B2_RE(0.646246355), \
    .HOUT_B2_IM(-0.00177251725), \
    .HOUT_A1_RE(0.187056045), \
    .HOUT_A1_IM(-0.124741477), \
    .HOUT_A2_RE(-0.0684071967), \
    .HOUT_A2_IM(-0.00916938886)
