* Written by fesgate views specs/spike.tcl, netlisted by xschem from pfga_spike.sch
.subckt pfga_spike inp out vb vdd vss
*.PININFO inp:I out:O vb:I vdd:B vss:B
XCORE in out vb vdd vss pfga_core
XCIN1 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN2 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN3 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN4 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN5 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN6 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN7 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN8 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN9 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN10 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN11 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN12 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN13 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN14 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN15 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN16 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN17 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN18 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN19 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCIN20 in inp sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCF1 in out sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
XCF2 in out sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
.ends

* expanding   symbol:  pfga_core.sym # of pins=5
.subckt pfga_core in out vb vdd vss
*.PININFO in:I out:O vb:I vdd:B vss:B
XMN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=8.0 W=6.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8.0 W=16.8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 vdd out in in sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 vss out in vdd sky130_fd_pr__pfet_01v8_lvt L=20.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3 in vb vss vss sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

