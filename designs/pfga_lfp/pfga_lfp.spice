* Written by fesgate views specs/lfp.tcl, netlisted by xschem from pfga_lfp.sch
.subckt pfga_lfp inp out vb vdd vss
*.PININFO inp:I out:O vb:I vdd:B vss:B
XCORE in out vb vdd vss pfga_core
XCIN[29] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[28] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[27] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[26] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[25] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[24] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[23] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[22] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[21] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[20] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[19] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[18] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[17] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[16] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[15] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[14] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[13] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[12] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[11] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[10] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[9] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[8] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[7] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[6] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[5] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[4] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[3] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[2] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[1] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCIN[0] in inp sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCF[2] in out sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCF[1] in out sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
XCF[0] in out sky130_fd_pr__cap_mim_m3_1 W=25.0 L=25.0 MF=1 m=1
.ends

* expanding   symbol:  pfga_core.sym # of pins=5
.subckt pfga_core in out vb vdd vss
*.PININFO in:I out:O vb:I vdd:B vss:B
XMN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=16.0 W=12.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16.0 W=33.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 vdd out in in sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 vss out in vdd sky130_fd_pr__pfet_01v8_lvt L=20.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3 in vb vss vss sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

