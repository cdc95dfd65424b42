* THD at 1 kHz against f_L of the schematic pfga_spike at sf_85, V_B from 0 to 0.10 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.options gmin=1e-18
.temp 85

* SUBCIRCUITS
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
XCF1 in out sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
.ends

.subckt pfga_core in out vb vdd vss
*.PININFO in:I out:O vb:I vdd:B vss:B
XMN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=1.0 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 vdd out in in sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 vss out in vdd sky130_fd_pr__pfet_01v8_lvt L=20.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3 in vb vss vss sky130_fd_pr__nfet_01v8_lvt L=8.0 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* TESTBENCH
xamp inp out vb vdd 0 pfga_spike
vdd vdd 0 1.2
vb vb 0 0
vin inp 0 dc 0 ac 1 sin(0 6m 1k)
cload out 0 1p

* DFT CHECK, 1 % SECOND AND 0.5 % THIRD HARMONIC
bcheck check 0 v = sin(2 * pi * 1e3 * time) + 0.01 * cos(4 * pi * 1e3 * time) + 0.005 * sin(6 * pi * 1e3 * time + 1)

.control
* amplitude of harmonic k of 1 kHz, over whole cycles of a uniform grid
define harmonic(wave, t, k) 2 * sqrt(mean(wave * cos(2 * pi * 1e3 * k * t)) ^ 2 + mean(wave * sin(2 * pi * 1e3 * k * t)) ^ 2)
set fl_list = ( )
set thd_list = ( )

foreach vbias 0 0.02 0.04 0.06 0.08 0.10
  echo vb = $vbias
  alter vb dc = $vbias

* F_L AND GAIN
  ac dec 50 1m 10Meg
  let corner_db = vecmax(vdb(out)) - 3
  meas ac fl_hz when vdb(out) = $&corner_db rise = 1
  meas ac gain_1k find vm(out) at = 1e3
  set fl_list = ( $fl_list $&fl_hz )

* 50 CYCLES FROM THE OPERATING POINT, 102.5 mVpp OUT
  let amplitude = 0.05125 / gain_1k
  alter @vin[sin] = [ 0 $&amplitude 1e3 ]
  tran 2.5u 50m 0 2.5u
  linearize v(out) v(check)

* THD OVER THE LAST 10 CYCLES
* The final grid point is left out, so that the 4000 points span exactly 10 periods.
  let last = length(time) - 2
  let first = last - 3999
  let window = time[first, last]
  let wave = v(out)[first, last]
  let v1 = harmonic(wave, window, 1)
  let vout_pp_mv = 2000 * v1
  let thd_pct = 100 * sqrt(harmonic(wave, window, 2) ^ 2 + harmonic(wave, window, 3) ^ 2) / v1
  let settle_uv = 1e6 * vecmax(abs(wave[0, 399] - wave[3600, 3999]))
  print vout_pp_mv thd_pct settle_uv
  set thd_list = ( $thd_list $&thd_pct )
end

* DFT CHECK
let wave = v(check)[first, last]
let check_thd_pct = 100 * sqrt(harmonic(wave, window, 2) ^ 2 + harmonic(wave, window, 3) ^ 2) / harmonic(wave, window, 1)
print check_thd_pct

* THD AGAINST F_L
compose fl_all values $fl_list
compose thd_all values $thd_list
let pct_per_khz = 1000 * thd_all / fl_all
print pct_per_khz
let loglog_slope = ln(thd_all[5] / thd_all[0]) / ln(fl_all[5] / fl_all[0])
print loglog_slope

* F_L AT 1 % THD, LOG-LOG BETWEEN NEIGHBOURS
let fl_1pct_hz = 0
let k = 0
while k < 5
  if thd_all[k] < 1 & thd_all[k + 1] >= 1
    let fl_1pct_hz = fl_all[k] * (fl_all[k + 1] / fl_all[k]) ^ (ln(1 / thd_all[k]) / ln(thd_all[k + 1] / thd_all[k]))
  end
  let k = k + 1
end
print fl_1pct_hz
.endc
.end
