* pfga_lfp THD and gain at 100 Hz with the source set for 102.5 mVpp out
* Written by fesgate views from the spec and sizing.tcl.
vss vss 0 0
vdd vdd vss {vdd}
vb vb vss 0.050
vinp inp vss dc 0 sin(0 1e-3 100)
xdut inp out vb vdd vss pfga_lfp
cload out vss 1p
* MN2's p-well junction, which the extraction leaves out, as `fesgate views` estimated it from sizing.tcl
.include "$ROOT/build/pfga_lfp/pfga_lfp_pw2dn.spice"

.control
define harmonic(wave, t, f) 2 * sqrt(mean(wave * cos(2 * pi * f * t)) ^ 2 + mean(wave * sin(2 * pi * f * t)) ^ 2)

* Ground moves to the level of node in, as in the op testbench, before every transient
op
let shift = -v(xdut.in)
alter vss dc = shift

* The first pass measures the gain at a small amplitude, and each later one scales the source
* by the output it gave, until the fundamental lies within 100 to 105 mVpp.
set amplitude = 1e-3
foreach pass 0 1 2
  alter @vinp[sin] = [ 0 $amplitude 100 ]
  tran 2.5e-05 0.299975 0.2 2.5e-05
  linearize v(out) v(inp) v(vss)
  let wave = v(out) - v(vss)
  let source = v(inp) - v(vss)
  let level = 2000 * harmonic(wave, time, 100)
  echo "pass $pass: source $amplitude V, fundamental $&level mVpp"
  let within = level >= 100 & level <= 105
  if $pass > 0 & within
    break
  end
  let scaled = $amplitude * 102.5 / level
  set amplitude = "$&scaled"
end

* Equation 1 up to the third harmonic and Equation 2 of the PFGA paper, Section 6
let v1 = harmonic(wave, time, 100)
let vout_pp_mv = 2000 * v1
let gain_db = 20 * log10(v1 / harmonic(source, time, 100))
let thd_pct = 100 * sqrt(harmonic(wave, time, 200) ^ 2 + harmonic(wave, time, 300) ^ 2) / v1
print gain_db
print vout_pp_mv
print thd_pct
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt wave source
.endc
.end
