* deliberate test case: the clock's cells/clock.spice of c4ca55a without the delay stage DE, whose devices XDES*, XDEC* and XDER* are dropped and whose output DENB is joined to its input ENB
.subckt clock VDD VSS CLK POL EN ENB TI TIB T0 T1B SNB NL
*.PININFO VDD:B VSS:B CLK:I POL:I EN:O ENB:O TI:O TIB:O T0:O T1B:O SNB:O NL:O
XICP_1_1 R CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XICN_1_1 R CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XICBP_1_1 CK R VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XICBN_1_1 CK R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XDTSP_1_1 DTX TI DTSP_1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSP_2_1 DTSP_1 TI DTSP_2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSP_3_1 DTSP_2 TI DTSP_3 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSP_4_1 DTSP_3 TI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSN_1_1 DTX TI DTSN_1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSN_2_1 DTSN_1 TI DTSN_2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSN_3_1 DTSN_2 TI DTSN_3 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSN_4_1 DTSN_3 TI DTSN_4 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSN_5_1 DTSN_4 TI DTSN_5 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSN_6_1 DTSN_5 TI DTSN_6 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSN_7_1 DTSN_6 TI DTSN_7 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSN_8_1 DTSN_7 TI DTSN_8 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSN_9_1 DTSN_8 TI DTSN_9 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTSN_10_1 DTSN_9 TI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTCN_1_1 VSS DTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCN_1_2 VSS DTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCN_1_3 VSS DTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCN_1_4 VSS DTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCN_1_5 VSS DTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCN_1_6 VSS DTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCN_1_7 VSS DTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCN_1_8 VSS DTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCN_1_9 VSS DTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCP_1_1 VDD DTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCP_1_2 VDD DTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCP_1_3 VDD DTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCP_1_4 VDD DTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCP_1_5 VDD DTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCP_1_6 VDD DTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCP_1_7 VDD DTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCP_1_8 VDD DTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTCP_1_9 VDD DTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDTRP_1_1 DTI DTX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDTRN_1_1 DTI DTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSP_1_1 DSX SNB DSSP_1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSP_2_1 DSSP_1 SNB DSSP_2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSP_3_1 DSSP_2 SNB DSSP_3 VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSP_4_1 DSSP_3 SNB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSN_1_1 DSX SNB DSSN_1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSN_2_1 DSSN_1 SNB DSSN_2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSN_3_1 DSSN_2 SNB DSSN_3 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSN_4_1 DSSN_3 SNB DSSN_4 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSN_5_1 DSSN_4 SNB DSSN_5 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSN_6_1 DSSN_5 SNB DSSN_6 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSN_7_1 DSSN_6 SNB DSSN_7 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSN_8_1 DSSN_7 SNB DSSN_8 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSN_9_1 DSSN_8 SNB DSSN_9 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSSN_10_1 DSSN_9 SNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSCN_1_1 VSS DSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCN_1_2 VSS DSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCN_1_3 VSS DSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCN_1_4 VSS DSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCN_1_5 VSS DSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCN_1_6 VSS DSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCN_1_7 VSS DSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCN_1_8 VSS DSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCN_1_9 VSS DSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCP_1_1 VDD DSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCP_1_2 VDD DSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCP_1_3 VDD DSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCP_1_4 VDD DSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCP_1_5 VDD DSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCP_1_6 VDD DSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCP_1_7 VDD DSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCP_1_8 VDD DSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSCP_1_9 VDD DSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XDSRP_1_1 DSNB DSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XDSRN_1_1 DSNB DSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBNSP_1_1 BNX NL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBNSN_1_1 BNX NL BNSN_1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBNSN_2_1 BNSN_1 NL BNSN_2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBNSN_3_1 BNSN_2 NL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBNCN_1_1 VSS BNX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBNCN_1_2 VSS BNX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBNCN_1_3 VSS BNX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBNCP_1_1 VDD BNX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBNCP_1_2 VDD BNX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBNCP_1_3 VDD BNX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBNRP_1_1 DNL BNX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBNRN_1_1 DNL BNX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBSSP_1_1 BSX SNB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBSSN_1_1 BSX SNB BSSN_1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBSSN_2_1 BSSN_1 SNB BSSN_2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBSSN_3_1 BSSN_2 SNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBSCN_1_1 VSS BSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBSCN_1_2 VSS BSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBSCN_1_3 VSS BSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBSCP_1_1 VDD BSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBSCP_1_2 VDD BSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBSCP_1_3 VDD BSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=5 nf=1 m=1
XBSRP_1_1 DSN2 BSX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XBSRN_1_1 DSN2 BSX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1
XIDTP_1_1 DTIB DTI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XIDTN_1_1 DTIB DTI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGEP1_1_1 ENB CK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XGEP2_1_1 ENB DTIB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XGEN1_1_1 ENB CK GE1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGEN2_1_1 GE1 DTIB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XIEP_1_1 EN ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XIEN_1_1 EN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGTN1_1_1 TIB R GT1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGTN2_1_1 TIB DSNB GT1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGTN3_1_1 GT1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGTP1_1_1 GT2 R VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XGTP2_1_1 TIB DSNB GT2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XGTP3_1_1 TIB ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XITP_1_1 TI TIB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XITN_1_1 TI TIB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGSN1_1_1 SNBB R GS1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGSN2_1_1 SNBB DNL GS1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGSN3_1_1 GS1 DTI GS2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGSN4_1_1 GS2 POL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGSP1_1_1 GS3 R VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XGSP2_1_1 SNBB DNL GS3 VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XGSP3_1_1 SNBB DTI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XGSP4_1_1 SNBB POL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XISP_1_1 SNB SNBB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XISN_1_1 SNB SNBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGNP1_1_1 NLB POL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XGNP2_1_1 NLB DSN2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XGNP3_1_1 NLB R VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XGNN1_1_1 NLB POL GN1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGNN2_1_1 GN1 DSN2 GN2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XGNN3_1_1 GN2 R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XINP_1_1 NL NLB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XINN_1_1 NL NLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XG0N1_1_1 T0 TIB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XG0N2_1_1 T0 POL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XG0P1_1_1 G01 TIB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XG0P2_1_1 T0 POL G01 VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XG1P1_1_1 T1B TI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XG1P2_1_1 T1B POL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1
XG1N1_1_1 T1B TI G11 VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XG1N2_1_1 G11 POL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1
.ends
