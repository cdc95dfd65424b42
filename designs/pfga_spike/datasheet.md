# pfga_spike

pfga_spike is a pseudo-floating-gate amplifier (PFGA) for one recording channel, on the sky130A process kit at a supply of 1.2 V. It passes the band from 300 Hz to 7000 Hz with a midband gain of 16 to 20.5 dB, set by a ratio C_IN/C_F of 10, and drives a load of 1 pF. Its figures below come from the signoff run of signoff/pfga_spike.toml, spec check (layout netlist). This datasheet and its plots are written by `fesgate datasheet` from that run and from sizing.md, and its drawings by xschem from the committed schematics.

## Pins

| pin | direction | function |
|---|---|---|
| inp | in | signal input, coupled to the inverter's gate through C_IN |
| out | out | amplifier output, biased near VDD/2 |
| vb | in | gate bias of MN3, which sets the feedback conductance and f_L (V_B = 0.050 V in the testbenches) |
| vdd | inout | supply, 1.2 V |
| vss | inout | ground |

## Specification

Least and greatest run over every corner and sample of a row, and typical is its value at tt_27. The margin is the distance from the worst value to the limit in the row's unit, to the nearer side of a two-sided limit, and it is negative where the limit is missed. Worst at names the first corner, in the order of the signoff run, whose margin lies within a thousandth of the row's largest limit or value of the worst margin, since two runs differ by that much.

| row | description | limit | least | typical | greatest | unit | worst at | margin | status |
|---|---|---|---|---|---|---|---|---|---|
| gain | midband gain at 1 kHz as the fundamental ratio Vout(f1)/Vs(f1), the PFGA paper, Section 6, Equation 2 | 16 to 20.5 | 18.31 | 18.80 | 19.00 | dB | sf_m20_cap_high | 1.499 | met |
| f_low | lower -3 dB frequency from .ac | at most 250 | 0.02588 | 1.682 | 52.98 | Hz | sf_85_cap_low | 197.0 | met |
| f_high | upper -3 dB frequency from .ac | at least 7000 | 1.269e+05 | 3.427e+05 | 5.087e+05 | Hz | sf_m20_cap_high | 1.199e+05 | met |
| thd | THD up to the third harmonic at 1 kHz, coherent FFT, the PFGA paper, Section 6, Equation 1 | at most 1 | 0.01013 | 0.09280 | 0.6048 | % | sf_85_cap_low | 0.3952 | met |
| thd_level | test condition of the thd row, the output fundamental at least 100 mVpp | at least 100 | 102.3 | 102.4 | 102.5 | mV | fs_85_leak3 | 2.291 | met |
| thd_agreement | THD by Equation 1 against an independent numpy coherent FFT of the same waveform, difference in percentage points | at most 0.05 | 4.902e-11 | 1.790e-10 | 1.268e-09 | % | tt_27 | 0.05000 | met |
| bias | \|Vout - VDD/2\| at the settled bias point | at most 150 | 0.04838 | 2.607 | 96.61 | mV | fs_85 | 53.39 | met |
| supply_current | current drawn from VDD at the bias point | at most 5 | 0.3470 | 1.624 | 3.796 | uA | ff_85 | 1.204 | met |
| startup_match | worst distance, over the starts Vin=0 Vout=VDD and Vin=VDD Vout=0, between the settled transient and the bias point solved from the two VTCs | at most 20 | 0.01174 | 0.7874 | 1.347 | mV | fs_m20 | 18.65 | met |
| f_low_prediction | max(predicted/simulated, simulated/predicted) for f_L, predicted from DC runs, simulated by .ac | at most 1.5 | 1.028 | 1.067 | 1.204 | x | fs_m20_cap_high | 0.2964 | met |
| noise | input-referred noise integrated from 300 Hz to 7 kHz | at most 10 | 3.222 | 3.589 | 5.032 | uVrms | ff_85_leak3 | 4.968 | met (stretch) |
| area | 0.04 mm2 | at most 40000 | 8165 |  | 8165 | um2 | the bounding box of pfga_spike | 3.184e+04 | met (stretch) |
| startup_time | worst time, over both rail starts, after which the output stays within 20 mV of the solved bias point | at most 50 | 6.737 | 612.6 | 5.810e+04 | ms | ss_m20_cap_high | -5.805e+04 | missed (stretch) |
| bias_spread | 3-sigma spread of Vout over 40 mismatch samples at most 150 mV, so sigma at most 50 mV | at most 50 | 4.766 |  | 4.766 | mV | tt_27, sigma of 40 samples | 45.23 | met (stretch) |
| f_low_mismatch | the f_low row over 20 mismatch samples at the worst hot corner | at most 250 | 41.69 |  | 48.01 | Hz | ff_85 sample 13 | 202.0 | met |
| thd_mismatch | the thd row over 20 mismatch samples at each of the two worst hot corners | at most 1 | 0.2687 |  | 0.5815 | % | sf_85 sample 13 | 0.4185 | met |
| bias_mismatch | the bias row over 40 mismatch samples at each of the two corners where it is worst | at most 150 | 82.17 |  | 102.6 | mV | fs_85 sample 27 | 47.42 | met |
| nef | noise efficiency factor, V_rms sqrt(2 I_DD / (pi U_T 4kT BW)) with BW = 6700 Hz, from the run of the noise row | none | 1.211 | 2.154 | 3.868 | x |  |  | measured (stretch) |
| model_vout | closed-loop Vout of the model against the extracted netlist, two .op with ground moved to node in | at most 10 | 3.465e-04 | 0.03560 | 0.1454 | mV | fs_85_leak3 | 9.855 | met |
| model_gain | midband .ac gain of the model against the extracted netlist | at most 0.5 | 0.03000 | 0.03510 | 0.03980 | dB | sf_85_cap_low | 0.4602 | met |
| model_fl | f_L of the model over the extracted netlist's, less one | at most 10 | 0.007012 | 0.4229 | 0.7985 | % | ss_m20 | 9.201 | met |
| model_fh | f_H of the model over the extracted netlist's, less one | at most 10 | 0.9300 | 1.602 | 1.978 | % | ff_85 | 8.022 | met |
| model_thd | THD at 1 kHz and about 102.5 mVpp out, the larger of model over netlist and netlist over model | at most 1.3 | 1.001 | 1.012 | 1.136 | x | tt_m20 | 0.1635 | met |

## Schematics

### pfga_core

![pfga_core](plots/pfga_core.svg)

The schematic designs/pfga_spike/pfga_core.sch, exported by xschem with --svg.

### pfga_spike

![pfga_spike](plots/pfga_spike.svg)

The schematic designs/pfga_spike/pfga_spike.sch, exported by xschem with --svg.

## Plots

### Gain against frequency

![Gain against frequency](plots/gain.svg)

The gain of the .ac sweep at the coldest slow, the typical and the hottest fast corner. The dashed lines mark the band from 300 to 7000 Hz. Source: signoff run of signoff/pfga_spike.toml, spec check, bench ac at ss_m20, tt_27, ff_85.

### THD against C_IN

![THD against C_IN](plots/thd_cin.svg)

THD up to the third harmonic at a fixed source amplitude, with C_IN and C_F ideal at the ratio of 10, from the study of sizing step 4. Source: sizing step 4 of fesgate size specs/spike.tcl, at sf_85 (designs/pfga_spike/sizing.md).

### THD against the tone

![THD against the tone](plots/thd_tone.svg)

THD with the design's own capacitors at the corner and amplitude of the C_IN sweep, from the same study. Source: sizing step 4 of fesgate size specs/spike.tcl, at sf_85 (designs/pfga_spike/sizing.md).

### Input-referred noise density

![Input-referred noise density](plots/noise.svg)

The density of the .noise run, referred to the input source, over the band it integrates. Source: signoff run of signoff/pfga_spike.toml, spec check, bench noise at tt_27.

### Output bias

![Output bias](plots/vout.svg)

Vout of the op bench at every corner, inside the window of 150 mV around VDD/2 that row bias sets. Source: signoff run of signoff/pfga_spike.toml, spec check, bench op at every corner of row bias.

### Monte Carlo of the output bias

![Monte Carlo of the output bias](plots/bias_mc.svg)

The offset of Vout from VDD/2 over the mismatch samples of row bias_mismatch, in bins of 2.000 mV. The dashed line is its limit of 150 mV. Source: signoff run of signoff/pfga_spike.toml, spec check, bench op at fs_85 and sf_m20 (row bias_mismatch).
