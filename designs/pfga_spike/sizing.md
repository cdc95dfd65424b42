# pfga_spike sizes

Sizing step 2 sets the width of MN1, step 3 sets the lengths of MN2, MN3 and MP2 and V_B, and
step 4 sets C_IN, C_F and the f_L ceiling that step 3 meets. The junction study ties the deep
n-well of MN2 and may move MN2 and the units, and the noise sweep sets MP1 and the inverter's
length. The sizes themselves are in sizing.tcl.

| device | kind | W (um) | L (um) | role |
|---|---|---|---|---|
| MN1 | nfet_01v8_lvt | 6.0 | 8.0 | inverter |
| MP1 | pfet_01v8_lvt | 16.8 | 8.0 | inverter, sized for noise (below) |
| MN2 | nfet_01v8_lvt, own p-well in deep n-well | 0.42 | 8.0 | buffer, body on source |
| MP2 | pfet_01v8_lvt | 0.42 | 20.0 | buffer, long against cross-conduction (design review R1) |
| MN3 | nfet_01v8_lvt | 0.42 | 8.0 | R_C in weak inversion, gate at V_B |
| C_IN | 20 units of cap_mim_m3_1, 10 um x 10 um | | | 4.12 pF |
| C_F | 2 units | | | 412 fF |

V_B is 0.050 V, and step 3 meets an f_L ceiling of 48.2 Hz at every hot corner. The deep n-well
around MN2's p-well is tied to out.

## Bias

MN2 and MN3 have the same size and carry the same current, and MN2 has no body effect, so
Vout - Vin is close to V_B. The inverter holds Vin near its switching point V_M, so Vout is close to
V_M + V_B. Where the two devices differ, Vout - Vin is close to V_B + n U_T ln((W/L)_MN3 / (W/L)_MN2),
and a weaker MN3 alone would pull Vout below Vin and turn MP2 on. Step 3 therefore sizes the two
together.

The first inverter came from a hand calculation for V_B = 0.12 V, where V_M must sit near 0.48 V.
At Vin = 0.48 V the threshold voltages of the kit's models at tt_27 are 0.487 V for MN1 and
-0.416 V for MP1 (one .op of the two devices). MP1 is in strong inversion with 0.30 V of overdrive.
With a mobility-capacitance product of about 50 uA/V2,

    I_P = 0.5 * 50 uA/V2 * (0.42 / 1.0) * 0.304^2 = 0.97 uA

MN1 sits 7 mV below its threshold, so we take the weak-inversion form with n = 1.3 and a product of
about 250 uA/V2,

    I_N = 2 n 250 uA/V2 U_T^2 (3.0 / 1.0) exp(-0.007 / (n U_T)) = 1.30 uA * 0.81 = 1.06 uA

The two currents agree within 10 %, so V_M is close to 0.48 V with MN1 at 3.0/1.0 and MP1 at
0.42/1.0. Both devices are now 8 um long with MP1 at the same W/L, and at V_B = 0.01 V step 2
takes MN1 at 1.5/8.0.

Note that in the kit's model sections fs pairs a slow nfet with a fast pfet, and sf the reverse.
In the step 1 table at 85 C, |V_GS| = 0.6 V and L = 8 um, the nfet carries 0.35 uA/um at fs
against 0.61 uA/um at sf, and the pfet 0.33 uA/um against 0.052 uA/um. V_M is therefore highest
at fs, and so is Vout. The spread of V_M between fs and sf, about 200 mV, is what sets the worst
bias offset, and no width of MN1 narrows it.

## Inverter length

At L = 1 um the inverter itself set THD at fs_85, where Vout sits about 100 mV above VDD/2 and
the output swing reaches the bend of the inverter curve. A longer inverter has more gain, so the
swing at node in and the distortion fall. doc/runs/thd_inverter_length.tcl gives, at V_B = 0.02 V
and about 102.5 mVpp out on the schematic, with MN1 at the width step 2 takes for each length:

| inverter L (um) | MN1 W (um) | ff_85 THD (%) | fs_85 THD (%) | sf_85 THD (%) |
|---|---|---|---|---|
| 1.0 | 0.5 | 0.686 at f_L 53.6 Hz | 1.474 at f_L 34.7 Hz | 0.601 at f_L 47.0 Hz |
| 4.0 | 1.0 | 0.638 at f_L 59.2 Hz | 0.816 at f_L 38.6 Hz | 0.646 at f_L 50.4 Hz |
| 8.0 | 1.5 | 0.617 at f_L 60.3 Hz | 0.569 at f_L 39.7 Hz | 0.649 at f_L 50.8 Hz |

At 8 um THD at ff_85 and sf_85 follows f_L, as the PFGA paper's Section 6 describes, and fs_85
no longer stands out. The gate area of the inverter grew to 39 um2 there. The noise sweep (section
"The inverter for noise") then took MP1 at 16.8/8.0 um, and step 2 MN1 at 6.0/8.0 um, 182 um2 of
gate in all.

## Capacitors

C_IN/C_F is 10, drawn from one 10 um x 10 um unit so that the ratio holds against edge and
process spread. A unit is 2 fF/um2 on the drawn size grown by 0.15 um, or 206 fF. Step 4 took one
unit of C_F, the smallest count that held the junction currents at node in to a tenth of MN3's
current at every corner below 85 C, and the junction study then took two units with twenty of
C_IN.

The midband gain is C_IN/C_F reduced by the finite inverter gain and by the gate capacitance at
`in`, so it lies a little under 20 dB. The upper corner is roughly gm C_F / (2 pi C_IN C_L). At
ss_m20, where the inverter draws about 0.08 uA, this gives some tens of kHz, well above 7 kHz.
With C_F doubled, as the planted fault cf_doubled does, doc/runs/cf_doubled_gain.tcl gives a gain
of 13.37 to 13.58 dB at schematic level over the eleven corners, against 18.89 to 19.25 dB as
designed, so the fault takes the gain at least 2.4 dB below the 16 dB limit at every corner.

## Lower corner

With A large, f_L is close to g_m2 / (2 pi C_F), where g_m2 = I_MN3 / (n U_T). So f_L follows
MN3's current, which spreads over about 2500 times between the hot and the cold corners at one
V_B. Step 3 sizes it at the hot corners against the ceiling that step 4 finds from THD, 48.2 Hz,
and f_L at the cold corners falls to a few hundredths of a hertz. The check tables of step 3 show what is left open
at this C_F: at fs_85 MP2 carries more current than MN3, and so do the junctions at node in. A
larger C_F lets MN3 carry more current for the same f_L, and step 4's count scan shows both
shares falling with it. With MN2 and MN3 alike, V_B must then rise and Vout with it, and
doc/runs/thd_larger_cf.tcl (8 and 16 units of C_F, V_B near 0.10 and 0.13 V) gives a worst case
THD of 1.05 % and 1.53 % at f_L near 50 Hz, past the 1 % row. So step 4 kept one unit, and
the junction study later took two for the p-well junction's current.

## Wiring between in and out

Any capacitance from in to out adds to C_F and lowers the gain. Magic's extraction of the layout
of the guard-ring change, in its signoff run and in doc/runs/in_out_coupling.tcl, gives 14.2 fF from in to
out. The script extracts every cell of the GDS alone, which splits the figure in three parts:

| part | in to out (fF) | cell extracted alone |
|---|---|---|
| the C_F unit itself, met4 over its met3 bottom plate | 9.5 | the kit generator's unit |
| gate to drain, source or body of the devices, 3.0 fF of it from MN2's gate over its own p-well | 3.5 | each generated MOS device |
| wiring of pfga_core and the top cell | 1.2 | the rest of pfga_core (4.3 fF) and pfga_spike |

Every unit of C_IN carries the same 9.5 fF between its plates, so that part scales both
capacitors alike and leaves the ratio at 10. The wiring left is 0.6 % of C_F. Before that change
the buses of in and out lay side by side above and below the device row, and the same extraction
gave 23.0 fF in all and 13.0 fF in pfga_core alone. A bus of vb or vdd now lies between them, which
took 8.7 fF out of pfga_core and raised the midband gain by about 0.3 dB.

## Noise

The noise testbench runs .noise of the top cell, referred to the input source and integrated from
300 Hz to 7 kHz, at the bias point of the op testbench, with MN2's p-well junction from the layout's
include. The junction is a diode, so its shot noise is part of the run. On the layout of the
junction change (MN1 1.5/8.0 um, MP1 3.36/8.0 um) the testbench gave 6.69 uVrms at tt_27 and at
most 8.27 uVrms at fs_85_cap_low, with an NEF of 1.87 at tt_27. The density there still fell with
frequency across the band, as flicker noise does.

A wider inverter lowers the flicker noise at the gate and, with more current, its thermal floor,
but its gate capacitance divides the signal at node in by C_IN / (C_IN + C_F + C_G). The noise
sweep (section "The inverter for noise") took MP1 at 16.8/8.0 um, and the signoff run of the noise
change gave 3.59 uVrms at tt_27 and 4.95 uVrms at worst (ff_85), with an NEF of 2.15 at tt_27.

The current into node in adds shot noise sqrt(2 q I) / (2 pi f C_IN) at the input, which falls
as 1/f. tests/noise.test holds the p-well junction's own term at 300 Hz at fs_85 to this within
2 %. With the deep n-well tied to out the junction saturates at its reverse current, so the card
counts more than the tie. doc/runs/noise_junction_cards.tcl gives on the schematic:

| corner | card of record, tied to out | card of record, tied to vdd | pfet_20v0 card, tied to out | pfet_20v0 card, tied to vdd |
|---|---|---|---|---|
| tt_27 | 3.58 uVrms | 3.58 uVrms | 3.59 uVrms | 3.59 uVrms |
| ff_85 | 5.00 uVrms | 5.01 uVrms | 5.25 uVrms | 5.65 uVrms |
| fs_85 | 4.70 uVrms | 4.71 uVrms | 5.05 uVrms | 5.59 uVrms |
| sf_85 | 4.62 uVrms | 4.63 uVrms | 4.85 uVrms | 5.28 uVrms |

At 85 C the card of record puts 0.58 to 0.66 pA into in tied to out, and the pfet_20v0 card 2.9
to 3.2 pA, or 6.4 pA tied to vdd.

## Figures after extraction

The signoff run of the noise change on the extracted layout, with parasitics "rc" and MN2's p-well
junction in every testbench, gave over the eleven corners and the five capacitor crossings:

| figure | least | greatest | limit |
|---|---|---|---|
| thd.gain_db | 18.31 (fs_85_cap_low) | 19.00 (sf_m20_cap_high) | 16 to 20.5 |
| thd.thd_pct | 0.0101 (fs_m20_cap_high) | 0.605 (sf_85_cap_low) | 1 |
| thd.vout_pp_mv | 102.39 (tt_27) | 102.51 (ff_85) | at least 100 |
| thd.thd_delta_pct | | 1.3e-9 (fs_85_cap_low) | 0.05 |
| op.vout_offset_mv | 0.05 (ff_m20) | 96.6 (fs_85_cap_low) | 150 |
| op.idd_ua | 0.347 (sf_m20) | 3.80 (ff_85) | 5 |
| ac.fl_hz | 0.0259 (fs_m20_cap_high) | 53.0 (sf_85_cap_low) | 250 |
| ac.fh_hz | 126.9 kHz (sf_m20_cap_high) | 508.7 kHz (fs_85_cap_low) | at least 7 kHz |
| ac.fl_pred_ratio | 1.028 (fs_85_cap_low) | 1.204 (fs_m20_cap_high) | 1.5 |
| startup.err_mv | 0.013 (sf_85_cap_low) | 0.85 (fs_m20) | 20 |
| noise.vin_rms_uv | 3.22 (ff_m20), 3.59 at tt_27 | 4.95 (ff_85) | 10 (stretch) |
| noise.nef | 1.21 (sf_m20_cap_high), 2.15 at tt_27 | 3.80 (ff_85) | none (stretch) |
| startup.t_settle_ms | 9.2 (sf_85_cap_low) | 60990 (ss_m20_cap_high) | 50 (stretch) |
| ac.fl_hz over 20 samples at ff_85 | 41.7 | 48.0 | 250 |
| thd.thd_pct over 20 samples at sf_85 | 0.479 | 0.582 | 1 |
| thd.thd_pct over 20 samples at fs_85 | 0.269 | 0.311 | 1 |
| op.vout_offset_mv over 40 samples at fs_85 | 92.2 | 102.6 | 150 |
| op.vout_offset_mv over 40 samples at sf_m20 | 82.2 | 102.5 | 150 |
| sigma of op.vout_mv over 40 samples at tt_27 | 4.77 | | 50 (stretch) |

The area of the top cell's bounding box is 8165 um2, against 40000 um2 (stretch). The f_L
prediction reads the MIM capacitors at their nominal density, so at the crossings with the
capacitors high it lies up to 20 % off, inside the row's factor of 1.5.

## Step 1: operating point and gm/ID per corner

Written by `fesgate size specs/spike.tcl`. Each device kind at every length in sizing.tcl and every length that step 3 tries is swept at W = 1 um and V_DS = VDD/2, one ngspice process a corner. The full tables are in build/pfga_spike/size/gmid.csv. V_th is the model's at V_GS = VDD/2, and the other columns are read at V_GS - V_th = -0.1, 0 and 0.2 V.

| corner | device | L (um) | V_th (V) | gm/ID at -0.1 V (1/V) | I_D/W at -0.1 V (A/um) | gm/ID at +0.0 V (1/V) | I_D/W at +0.0 V (A/um) | gm/ID at +0.2 V (1/V) | I_D/W at +0.2 V (A/um) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | nfet | 0.50 | 0.531 | 24.1 | 6.92e-08 | 20.4 | 6.54e-07 | 8.9 | 1.12e-05 |
| tt_27 | nfet | 1.00 | 0.494 | 25.2 | 2.92e-08 | 20.9 | 2.97e-07 | 9.0 | 5.32e-06 |
| tt_27 | nfet | 2.00 | 0.466 | 26.4 | 1.35e-08 | 21.1 | 1.47e-07 | 8.9 | 2.58e-06 |
| tt_27 | nfet | 4.00 | 0.445 | 26.3 | 5.06e-09 | 22.0 | 5.74e-08 | 9.2 | 1.16e-06 |
| tt_27 | nfet | 8.00 | 0.438 | 26.3 | 2.48e-09 | 22.0 | 2.82e-08 | 9.2 | 5.75e-07 |
| tt_27 | pfet | 2.00 | 0.411 | 19.3 | 5.5e-09 | 16.5 | 3.32e-08 | 9.1 | 4.18e-07 |
| tt_27 | pfet | 20.00 | 0.422 | 19.7 | 4.56e-10 | 17.0 | 2.88e-09 | 9.2 | 3.85e-08 |
| tt_27 | pfet | 4.00 | 0.407 | 19.6 | 2.37e-09 | 16.8 | 1.47e-08 | 9.2 | 1.92e-07 |
| tt_27 | pfet | 8.00 | 0.422 | 19.7 | 1.15e-09 | 17.0 | 7.24e-09 | 9.2 | 9.66e-08 |
| tt_m20 | nfet | 0.50 | 0.573 | 27.4 | 6.77e-08 | 21.8 | 8.04e-07 | 8.7 | 1.45e-05 |
| tt_m20 | nfet | 1.00 | 0.536 | 28.7 | 2.83e-08 | 22.3 | 3.65e-07 | 8.8 | 6.9e-06 |
| tt_m20 | nfet | 2.00 | 0.508 | 29.6 | 1.24e-08 | 22.5 | 1.68e-07 | 8.9 | 3.27e-06 |
| tt_m20 | nfet | 4.00 | 0.485 | 30.0 | 4.71e-09 | 23.6 | 6.95e-08 | 9.1 | 1.5e-06 |
| tt_m20 | nfet | 8.00 | 0.478 | 30.0 | 2.31e-09 | 23.6 | 3.42e-08 | 9.1 | 7.45e-07 |
| tt_m20 | pfet | 2.00 | 0.503 | 20.7 | 4.65e-09 | 18.2 | 3.28e-08 | 9.4 | 5.05e-07 |
| tt_m20 | pfet | 20.00 | 0.518 | 21.1 | 3.88e-10 | 18.8 | 2.9e-09 | 9.6 | 4.79e-08 |
| tt_m20 | pfet | 4.00 | 0.499 | 21.0 | 1.97e-09 | 18.6 | 1.44e-08 | 9.5 | 2.33e-07 |
| tt_m20 | pfet | 8.00 | 0.518 | 21.1 | 9.76e-10 | 18.8 | 7.28e-09 | 9.6 | 1.2e-07 |
| tt_85 | nfet | 0.50 | 0.480 | 20.8 | 6.89e-08 | 18.7 | 5.01e-07 | 9.3 | 8.23e-06 |
| tt_85 | nfet | 1.00 | 0.443 | 21.7 | 2.94e-08 | 19.1 | 2.28e-07 | 9.3 | 3.91e-06 |
| tt_85 | nfet | 2.00 | 0.415 | 22.9 | 1.41e-08 | 19.5 | 1.19e-07 | 9.0 | 1.97e-06 |
| tt_85 | nfet | 4.00 | 0.396 | 22.5 | 5.32e-09 | 20.0 | 4.5e-08 | 9.5 | 8.58e-07 |
| tt_85 | nfet | 8.00 | 0.389 | 22.5 | 2.61e-09 | 20.0 | 2.21e-08 | 9.5 | 4.25e-07 |
| tt_85 | pfet | 2.00 | 0.298 | 17.8 | 5.9e-09 | 15.3 | 3.12e-08 | 8.8 | 3.42e-07 |
| tt_85 | pfet | 20.00 | 0.303 | 18.1 | 4.83e-10 | 15.7 | 2.64e-09 | 9.0 | 3.05e-08 |
| tt_85 | pfet | 4.00 | 0.294 | 18.0 | 2.57e-09 | 15.6 | 1.39e-08 | 8.9 | 1.57e-07 |
| tt_85 | pfet | 8.00 | 0.303 | 18.1 | 1.21e-09 | 15.7 | 6.64e-09 | 8.9 | 7.65e-08 |
| ff_m20 | nfet | 0.50 | 0.545 | 27.4 | 7.13e-08 | 21.9 | 8.49e-07 | 8.8 | 1.54e-05 |
| ff_m20 | nfet | 1.00 | 0.511 | 28.7 | 2.98e-08 | 22.3 | 3.85e-07 | 8.9 | 7.32e-06 |
| ff_m20 | nfet | 2.00 | 0.485 | 29.6 | 1.32e-08 | 22.6 | 1.78e-07 | 8.9 | 3.46e-06 |
| ff_m20 | nfet | 4.00 | 0.464 | 30.0 | 4.99e-09 | 23.6 | 7.37e-08 | 9.1 | 1.59e-06 |
| ff_m20 | nfet | 8.00 | 0.457 | 30.0 | 2.45e-09 | 23.6 | 3.62e-08 | 9.2 | 7.89e-07 |
| ff_m20 | pfet | 2.00 | 0.406 | 20.7 | 4.16e-09 | 18.3 | 2.93e-08 | 9.4 | 4.53e-07 |
| ff_m20 | pfet | 20.00 | 0.425 | 21.1 | 3.5e-10 | 18.8 | 2.61e-09 | 9.6 | 4.32e-08 |
| ff_m20 | pfet | 4.00 | 0.405 | 21.0 | 1.76e-09 | 18.6 | 1.29e-08 | 9.6 | 2.08e-07 |
| ff_m20 | pfet | 8.00 | 0.425 | 21.1 | 8.79e-10 | 18.8 | 6.56e-09 | 9.6 | 1.08e-07 |
| ff_85 | nfet | 0.50 | 0.451 | 20.8 | 7.28e-08 | 18.7 | 5.28e-07 | 9.3 | 8.76e-06 |
| ff_85 | nfet | 1.00 | 0.418 | 21.7 | 3.11e-08 | 19.1 | 2.41e-07 | 9.3 | 4.15e-06 |
| ff_85 | nfet | 2.00 | 0.392 | 22.9 | 1.49e-08 | 19.5 | 1.26e-07 | 9.0 | 2.08e-06 |
| ff_85 | nfet | 4.00 | 0.374 | 22.6 | 5.66e-09 | 20.0 | 4.8e-08 | 9.5 | 9.12e-07 |
| ff_85 | nfet | 8.00 | 0.368 | 22.6 | 2.78e-09 | 20.0 | 2.36e-08 | 9.5 | 4.51e-07 |
| ff_85 | pfet | 2.00 | 0.201 | 17.8 | 5.42e-09 | 15.4 | 2.86e-08 | 8.8 | 3.15e-07 |
| ff_85 | pfet | 20.00 | 0.211 | 18.1 | 4.45e-10 | 15.7 | 2.43e-09 | 9.0 | 2.81e-08 |
| ff_85 | pfet | 4.00 | 0.200 | 18.0 | 2.35e-09 | 15.6 | 1.27e-08 | 8.9 | 1.44e-07 |
| ff_85 | pfet | 8.00 | 0.210 | 18.1 | 1.12e-09 | 15.7 | 6.11e-09 | 9.0 | 7.07e-08 |
| ss_m20 | nfet | 0.50 | 0.602 | 27.4 | 6.42e-08 | 21.8 | 7.58e-07 | 8.7 | 1.36e-05 |
| ss_m20 | nfet | 1.00 | 0.561 | 28.7 | 2.64e-08 | 22.3 | 3.42e-07 | 8.8 | 6.47e-06 |
| ss_m20 | nfet | 2.00 | 0.531 | 29.6 | 1.17e-08 | 22.5 | 1.58e-07 | 8.9 | 3.07e-06 |
| ss_m20 | nfet | 4.00 | 0.506 | 30.0 | 4.41e-09 | 23.6 | 6.52e-08 | 9.1 | 1.41e-06 |
| ss_m20 | nfet | 8.00 | 0.499 | 30.0 | 2.16e-09 | 23.6 | 3.21e-08 | 9.1 | 7.01e-07 |
| ss_m20 | pfet | 2.00 | 0.599 | 20.7 | 5.17e-09 | 18.2 | 3.64e-08 | 9.3 | 5.56e-07 |
| ss_m20 | pfet | 20.00 | 0.611 | 21.1 | 4.29e-10 | 18.8 | 3.2e-09 | 9.5 | 5.26e-08 |
| ss_m20 | pfet | 4.00 | 0.593 | 20.9 | 2.22e-09 | 18.6 | 1.62e-08 | 9.5 | 2.58e-07 |
| ss_m20 | pfet | 8.00 | 0.612 | 21.1 | 1.08e-09 | 18.8 | 8.06e-09 | 9.5 | 1.32e-07 |
| ss_85 | nfet | 0.50 | 0.508 | 20.8 | 6.53e-08 | 18.6 | 4.75e-07 | 9.2 | 7.72e-06 |
| ss_85 | nfet | 1.00 | 0.467 | 21.7 | 2.77e-08 | 19.1 | 2.15e-07 | 9.3 | 3.68e-06 |
| ss_85 | nfet | 2.00 | 0.437 | 22.9 | 1.33e-08 | 19.5 | 1.12e-07 | 9.0 | 1.86e-06 |
| ss_85 | nfet | 4.00 | 0.417 | 22.5 | 4.97e-09 | 20.0 | 4.2e-08 | 9.5 | 8.04e-07 |
| ss_85 | nfet | 8.00 | 0.410 | 22.5 | 2.45e-09 | 20.0 | 2.07e-08 | 9.5 | 3.99e-07 |
| ss_85 | pfet | 2.00 | 0.394 | 17.8 | 6.41e-09 | 15.3 | 3.38e-08 | 8.8 | 3.69e-07 |
| ss_85 | pfet | 20.00 | 0.395 | 18.1 | 5.22e-10 | 15.7 | 2.85e-09 | 8.9 | 3.28e-08 |
| ss_85 | pfet | 4.00 | 0.388 | 17.9 | 2.79e-09 | 15.6 | 1.5e-08 | 8.9 | 1.7e-07 |
| ss_85 | pfet | 8.00 | 0.396 | 18.1 | 1.31e-09 | 15.7 | 7.16e-09 | 8.9 | 8.23e-08 |
| fs_m20 | nfet | 0.50 | 0.615 | 27.4 | 6.87e-08 | 21.8 | 8.14e-07 | 8.7 | 1.46e-05 |
| fs_m20 | nfet | 1.00 | 0.571 | 28.7 | 2.83e-08 | 22.3 | 3.66e-07 | 8.8 | 6.9e-06 |
| fs_m20 | nfet | 2.00 | 0.540 | 29.6 | 1.24e-08 | 22.5 | 1.68e-07 | 8.9 | 3.25e-06 |
| fs_m20 | nfet | 4.00 | 0.516 | 30.0 | 4.71e-09 | 23.6 | 6.95e-08 | 9.1 | 1.5e-06 |
| fs_m20 | nfet | 8.00 | 0.508 | 30.0 | 2.31e-09 | 23.6 | 3.42e-08 | 9.1 | 7.43e-07 |
| fs_m20 | pfet | 2.00 | 0.335 | 20.7 | 3.54e-09 | 18.2 | 2.49e-08 | 9.4 | 3.85e-07 |
| fs_m20 | pfet | 20.00 | 0.356 | 21.1 | 2.98e-10 | 18.8 | 2.22e-09 | 9.6 | 3.67e-08 |
| fs_m20 | pfet | 4.00 | 0.334 | 21.0 | 1.5e-09 | 18.6 | 1.09e-08 | 9.6 | 1.76e-07 |
| fs_m20 | pfet | 8.00 | 0.355 | 21.1 | 7.48e-10 | 18.8 | 5.58e-09 | 9.6 | 9.21e-08 |
| fs_85 | nfet | 0.50 | 0.521 | 20.8 | 6.97e-08 | 18.6 | 5.06e-07 | 9.2 | 8.27e-06 |
| fs_85 | nfet | 1.00 | 0.478 | 21.7 | 2.95e-08 | 19.1 | 2.29e-07 | 9.3 | 3.91e-06 |
| fs_85 | nfet | 2.00 | 0.447 | 22.9 | 1.4e-08 | 19.5 | 1.19e-07 | 9.0 | 1.96e-06 |
| fs_85 | nfet | 4.00 | 0.426 | 22.5 | 5.3e-09 | 20.0 | 4.48e-08 | 9.5 | 8.53e-07 |
| fs_85 | nfet | 8.00 | 0.419 | 22.5 | 2.61e-09 | 20.0 | 2.21e-08 | 9.5 | 4.23e-07 |
| fs_85 | pfet | 2.00 | 0.130 | 17.8 | 4.7e-09 | 15.3 | 2.48e-08 | 8.8 | 2.73e-07 |
| fs_85 | pfet | 20.00 | 0.141 | 18.0 | 3.86e-10 | 15.7 | 2.11e-09 | 9.0 | 2.44e-08 |
| fs_85 | pfet | 4.00 | 0.130 | 17.9 | 2.04e-09 | 15.6 | 1.1e-08 | 8.9 | 1.25e-07 |
| fs_85 | pfet | 8.00 | 0.140 | 18.1 | 9.68e-10 | 15.7 | 5.3e-09 | 9.0 | 6.12e-08 |
| sf_m20 | nfet | 0.50 | 0.532 | 27.4 | 6.64e-08 | 21.9 | 7.9e-07 | 8.8 | 1.44e-05 |
| sf_m20 | nfet | 1.00 | 0.501 | 28.7 | 2.78e-08 | 22.3 | 3.61e-07 | 8.9 | 6.88e-06 |
| sf_m20 | nfet | 2.00 | 0.476 | 29.6 | 1.24e-08 | 22.6 | 1.68e-07 | 8.9 | 3.27e-06 |
| sf_m20 | nfet | 4.00 | 0.454 | 30.0 | 4.69e-09 | 23.6 | 6.93e-08 | 9.1 | 1.51e-06 |
| sf_m20 | nfet | 8.00 | 0.448 | 30.0 | 2.3e-09 | 23.6 | 3.41e-08 | 9.2 | 7.46e-07 |
| sf_m20 | pfet | 2.00 | 0.664 | 20.7 | 6.01e-09 | 18.2 | 4.23e-08 | 9.3 | 6.39e-07 |
| sf_m20 | pfet | 20.00 | 0.674 | 21.1 | 4.99e-10 | 18.8 | 3.71e-09 | 9.4 | 6.02e-08 |
| sf_m20 | pfet | 4.00 | 0.657 | 20.9 | 2.57e-09 | 18.6 | 1.87e-08 | 9.4 | 2.97e-07 |
| sf_m20 | pfet | 8.00 | 0.675 | 21.1 | 1.26e-09 | 18.8 | 9.35e-09 | 9.4 | 1.51e-07 |
| sf_85 | nfet | 0.50 | 0.438 | 20.8 | 6.82e-08 | 18.7 | 4.96e-07 | 9.3 | 8.17e-06 |
| sf_85 | nfet | 1.00 | 0.407 | 21.7 | 2.93e-08 | 19.1 | 2.28e-07 | 9.3 | 3.91e-06 |
| sf_85 | nfet | 2.00 | 0.383 | 22.9 | 1.41e-08 | 19.5 | 1.19e-07 | 9.0 | 1.98e-06 |
| sf_85 | nfet | 4.00 | 0.365 | 22.5 | 5.33e-09 | 20.0 | 4.51e-08 | 9.5 | 8.62e-07 |
| sf_85 | nfet | 8.00 | 0.359 | 22.5 | 2.62e-09 | 20.0 | 2.22e-08 | 9.5 | 4.27e-07 |
| sf_85 | pfet | 2.00 | 0.459 | 17.8 | 7.31e-09 | 15.3 | 3.86e-08 | 8.7 | 4.2e-07 |
| sf_85 | pfet | 20.00 | 0.459 | 18.1 | 5.95e-10 | 15.7 | 3.25e-09 | 8.9 | 3.73e-08 |
| sf_85 | pfet | 4.00 | 0.452 | 17.9 | 3.19e-09 | 15.6 | 1.72e-08 | 8.8 | 1.93e-07 |
| sf_85 | pfet | 8.00 | 0.460 | 18.1 | 1.5e-09 | 15.7 | 8.17e-09 | 8.9 | 9.36e-08 |

## Step 2: width of MN1

Written by `fesgate size specs/spike.tcl`. MN1 is swept with MP1 fixed, on the schematic netlist pfga_core.spice with the sizes and V_B = 0.050 V that step 3 takes. Step 2 runs once before step 3 and once after it, and this is the second run. Each corner takes two ngspice processes, one for the inverter curves of every width and one for the buffer curves at V_B and at V_B = 0. The buffer curve is where the current into a forced node in crosses zero, and the bias point is solved from the two curves. The smallest width whose worst offset over the corners lies within 5 mV of the least one seen is taken.

Vout in mV at the solved bias point:

| W of MN1 (um) | tt_27 | tt_m20 | tt_85 | ff_m20 | ff_85 | ss_m20 | ss_85 | fs_m20 | fs_85 | sf_m20 | sf_85 | worst offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 725.8 | 675.8 | 765.0 | 712.8 | 821.8 | 641.8 | 711.6 | 778.0 | 906.4 | 582.9 | 678.1 | 306.4 |
| 0.75 | 704.8 | 659.7 | 737.9 | 695.4 | 792.5 | 626.0 | 686.1 | 756.8 | 869.7 | 570.3 | 656.0 | 269.7 |
| 1.0 | 690.3 | 648.7 | 718.8 | 682.8 | 770.9 | 616.0 | 669.2 | 742.2 | 843.7 | 561.7 | 640.5 | 243.7 |
| 1.5 | 668.4 | 632.6 | 689.9 | 663.8 | 737.9 | 601.8 | 643.6 | 720.5 | 804.2 | 549.2 | 617.0 | 204.2 |
| 2.0 | 653.5 | 621.8 | 670.0 | 650.7 | 714.9 | 592.6 | 626.4 | 705.9 | 777.2 | 540.9 | 600.9 | 177.2 |
| 3.0 | 633.4 | 607.2 | 642.8 | 632.8 | 683.1 | 580.4 | 603.3 | 686.3 | 740.5 | 529.6 | 578.9 | 140.5 |
| 4.0 | 618.8 | 596.2 | 623.7 | 619.4 | 661.1 | 571.0 | 586.9 | 671.7 | 715.3 | 520.8 | 563.0 | 115.3 |
| 6.0 | 597.3 | 579.9 | 595.4 | 600.0 | 628.2 | 557.0 | 562.6 | 651.0 | 678.5 | 507.4 | 539.3 | 92.6 |
| 8.0 | 582.8 | 569.0 | 576.1 | 587.1 | 606.0 | 547.7 | 546.0 | 637.2 | 653.6 | 498.5 | 523.2 | 101.5 |
| 12.0 | 564.9 | 555.8 | 552.1 | 571.0 | 578.1 | 536.8 | 525.8 | 620.3 | 622.8 | 488.0 | 503.3 | 112.0 |
| 16.0 | 552.7 | 546.7 | 535.9 | 560.0 | 559.3 | 529.1 | 511.9 | 608.8 | 602.2 | 480.6 | 489.7 | 119.4 |

V_M in mV, where the inverter curve crosses Vout = Vin:

| W of MN1 (um) | tt_27 | tt_m20 | tt_85 | ff_m20 | ff_85 | ss_m20 | ss_85 | fs_m20 | fs_85 | sf_m20 | sf_85 | |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 675.0 | 625.5 | 738.4 | 661.9 | 776.5 | 592.2 | 699.4 | 722.8 | 839.3 | 534.2 | 639.8 | |
| 0.75 | 654.3 | 609.7 | 711.8 | 644.9 | 748.5 | 576.6 | 674.1 | 702.4 | 807.1 | 521.8 | 618.1 | |
| 1.0 | 640.0 | 598.9 | 693.1 | 632.4 | 727.6 | 566.8 | 657.3 | 688.3 | 784.3 | 513.4 | 602.9 | |
| 1.5 | 618.5 | 583.0 | 664.6 | 613.7 | 695.9 | 552.8 | 631.8 | 667.3 | 749.5 | 501.1 | 579.7 | |
| 2.0 | 603.9 | 572.4 | 645.1 | 600.9 | 673.7 | 543.7 | 614.8 | 653.1 | 725.7 | 492.9 | 563.9 | |
| 3.0 | 584.1 | 558.1 | 618.3 | 583.3 | 643.0 | 531.8 | 591.8 | 634.1 | 693.2 | 481.8 | 542.3 | |
| 4.0 | 569.7 | 547.3 | 599.5 | 570.1 | 621.6 | 522.5 | 575.5 | 619.9 | 670.7 | 473.0 | 526.6 | |
| 6.0 | 548.5 | 531.2 | 571.5 | 551.0 | 589.8 | 508.7 | 551.3 | 599.7 | 637.7 | 459.9 | 503.3 | |
| 8.0 | 534.3 | 520.4 | 552.5 | 538.2 | 568.1 | 499.5 | 534.8 | 586.3 | 615.3 | 451.1 | 487.5 | |
| 12.0 | 516.7 | 507.5 | 528.9 | 522.5 | 541.0 | 488.8 | 514.7 | 569.8 | 587.4 | 440.8 | 467.9 | |
| 16.0 | 504.7 | 498.5 | 512.9 | 511.6 | 522.6 | 481.3 | 501.0 | 558.5 | 568.6 | 433.5 | 454.5 | |

Vout falls with the width at every corner. Averaged over the corners, a doubling of the width lowers Vout by 39.1 mV from 1.0 to 2.0 um, 37.0 mV from 2.0 to 4.0 um, 38.3 mV from 4.0 to 8.0 um.

The width taken is 6.0 um. The planted fault nmos_half_width halves W/L of MN1 by doubling its length. That moves Vout by the shift below, against the margin left to the 150 mV bias limit at that corner.

| corner | Vout (mV) | shift at 2L (mV) | margin (mV) | caught |
|---|---|---|---|---|
| tt_27 | 597.3 | +30.3 | 147.3 | no |
| tt_m20 | 579.9 | +21.4 | 129.9 | no |
| tt_85 | 595.4 | +41.8 | 145.4 | no |
| ff_m20 | 600.0 | +27.4 | 150.0 | no |
| ff_85 | 628.2 | +50.3 | 121.8 | no |
| ss_m20 | 557.0 | +16.9 | 107.0 | no |
| ss_85 | 562.6 | +34.3 | 112.6 | no |
| fs_m20 | 651.0 | +28.4 | 99.0 | no |
| fs_85 | 678.5 | +55.4 | 71.5 | no |
| sf_m20 | 507.4 | +16.8 | 57.4 | no |
| sf_85 | 539.3 | +34.2 | 89.3 | no |

The doubled length leaves the bias row at 0 of 11 corners at schematic level.

With V_B = 0 MN3 is off and the buffer alone sets the point, as in Figure 4b of the PFGA paper.
The point and its offsets from VDD/2 (Section 4) are below, or the solver's reason where it
refused the curves:

| corner | Vin (mV) | Vout (mV) | input offset (mV) | output offset (mV) |
|---|---|---|---|---|
| tt_27 | 548.5 | 547.9 | 51.5 | 52.1 |
| tt_m20 | 531.2 | 530.1 | 68.8 | 69.9 |
| tt_85 | 571.5 | 571.4 | 28.5 | 28.6 |
| ff_m20 | 551.0 | 550.6 | 49.0 | 49.4 |
| ff_85 | 589.7 | 595.6 | 10.3 | 4.4 |
| ss_m20 | 508.7 | 507.2 | 91.3 | 92.8 |
| ss_85 | 551.3 | 550.7 | 48.7 | 49.3 |
| fs_m20 | 599.6 | 619.2 | 0.4 | 19.2 |
| fs_85 | 637.6 | 669.1 | 37.6 | 69.1 |
| sf_m20 | 459.9 | 457.6 | 140.1 | 142.4 |
| sf_85 | 503.3 | 502.3 | 96.7 | 97.7 |

## Step 3: MN3, MN2, MP2 and V_B

Written by `fesgate size specs/spike.tcl`. Each candidate takes MN2 and MN3 at one length and width 0.42 um, so that Vout - Vin keeps close to V_B, with MP2 at one of its lengths. At the hot corners (tt_85, ff_85, ss_85, fs_85, sf_85) V_B is stepped from 0 to 0.2 V by 10 mV with an .op and an .ac of the schematic top cell at each step, and the highest V_B is kept at which f_L meets the ceiling of 48.2 Hz at every hot corner. Step 4 sets the ceiling from THD, with 3 sigma of MN3's and MN2's mismatch and the capacitors at their low corner, and the two steps repeat until it settles. Each candidate is then run at its V_B at every corner. MN3 must stay in weak inversion, with gm/ID at least 0.8 of the step 1 value at V_GS - V_th = -0.1 V for its length. MP2's channel current and the junction currents at node in (drain of MN3, drain of MN2 to its p-well, source of MP2 and MN2's p-well to the deep n-well, at 3 times the card of record) must each be at most 0.1 of MN3's current. For each length of MN2 and MN3 the shortest MP2 that passes the first two checks is kept, and of those the highest V_B is taken.

| MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst hot f_L (Hz) | least gm/ID share | worst MP2 share | worst junction share |
|---|---|---|---|---|---|---|
| 0.5 | 2.0 | none | 293.8 at V_B = 0 | | | |
| 0.5 | 4.0 | none | 207.5 at V_B = 0 | | | |
| 0.5 | 8.0 | none | 181.5 at V_B = 0 | | | |
| 0.5 | 20.0 | none | 181.4 at V_B = 0 | | | |
| 1.0 | 2.0 | none | 230.4 at V_B = 0 | | | |
| 1.0 | 4.0 | none | 155.9 at V_B = 0 | | | |
| 1.0 | 8.0 | none | 123.2 at V_B = 0 | | | |
| 1.0 | 20.0 | none | 113.6 at V_B = 0 | | | |
| 2.0 | 2.0 | none | 163.3 at V_B = 0 | | | |
| 2.0 | 4.0 | none | 107.8 at V_B = 0 | | | |
| 2.0 | 8.0 | none | 81.9 at V_B = 0 | | | |
| 2.0 | 20.0 | none | 65.5 at V_B = 0 | | | |
| 4.0 | 2.0 | none | 120.4 at V_B = 0 | | | |
| 4.0 | 4.0 | none | 78.8 at V_B = 0 | | | |
| 4.0 | 8.0 | none | 60.1 at V_B = 0 | | | |
| 4.0 | 20.0 | 0.000 | 48.0 (ff_85) | 1.13 (ff_85) | 3.48 (fs_85) | 3.3 (fs_85) |
| 8.0 | 2.0 | none | 91.8 at V_B = 0 | | | |
| 8.0 | 4.0 | none | 62.0 at V_B = 0 | | | |
| 8.0 | 8.0 | none | 49.5 at V_B = 0 | | | |
| 8.0 | 20.0 | 0.050 | 48.2 (sf_85) | 1.12 (ff_85) | 1.37 (fs_85) | 2.13 (fs_85) | taken

The candidate taken has MN2 and MN3 at 0.42/8.0 um, MP2 at 0.42/20.0 um and V_B = 0.050 V. The check on MP2's channel current misses: it is 1.37 of MN3's current at fs_85 against 0.1. The check on the junction current at node in misses: it is 2.13 of MN3's current at fs_85 against 0.1. No MP2 in the kit's lvt range, up to 20.0 um long, passes the MP2 check with the present C_F. A larger C_F lets MN3 carry more current for the same f_L, which helps both checks. Step 4 chooses C_F, and its count scan shows the shares at each count.

Step 2 then ran again at this V_B. With the sizes in sizing.tcl, at every corner:

| corner | Vout (mV) | I_MN3 (A) | gm/ID of MN3 (1/V) | step 1 gm/ID (1/V) | MP2 share | junction share | f_L .ac (Hz) | f_L predicted (Hz) | ratio | f_H (kHz) | gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 597.3 | 1.72e-13 | 30.4 | 26.3 | 0.000506 | 0.0148 | 1.795 | 1.926 | 1.073 | 357.1 | 18.98 |
| tt_m20 | 579.8 | 7.71e-15 | 36.1 | 30.0 | 3.04e-05 | 0.000475 | 0.09659 | 0.1035 | 1.071 | 263.5 | 19.01 |
| tt_85 | 595.3 | 2.58e-12 | 25.3 | 22.5 | 0.0111 | 0.717 | 23.86 | 25.63 | 1.074 | 432.1 | 18.91 |
| ff_m20 | 600.0 | 2.17e-14 | 36.1 | 30.0 | 0.000429 | 0.000168 | 0.2747 | 0.2912 | 1.060 | 392.9 | 19.09 |
| ff_85 | 628.3 | 5.53e-12 | 25.2 | 22.6 | 0.0568 | 0.409 | 46.58 | 49.54 | 1.064 | 515.2 | 18.94 |
| ss_m20 | 556.9 | 2.67e-15 | 36.1 | 30.0 | 2.07e-06 | 0.00138 | 0.03304 | 0.03571 | 1.081 | 143.6 | 18.90 |
| ss_85 | 562.6 | 1.18e-12 | 25.4 | 22.5 | 0.00189 | 1.12 | 21.12 | 22.98 | 1.088 | 344.4 | 18.84 |
| fs_m20 | 650.9 | 2.26e-15 | 36.2 | 30.0 | 0.0558 | 0.00159 | 0.0309 | 0.03351 | 1.085 | 399.4 | 18.87 |
| fs_85 | 678.5 | 1.09e-12 | 25.4 | 22.5 | 1.37 | 2.13 | 25.76 | 28.2 | 1.095 | 516.8 | 18.63 |
| sf_m20 | 507.4 | 2.62e-14 | 36.1 | 30.0 | 1.78e-08 | 0.000142 | 0.332 | 0.3505 | 1.056 | 135.9 | 19.10 |
| sf_85 | 539.3 | 6.1e-12 | 25.2 | 22.5 | 4.47e-05 | 0.361 | 48 | 50.91 | 1.061 | 342.0 | 19.08 |

The current budget of node in at the same points, with MN2's p-well junction tied to out at 3 times the card of record. Currents are in A, and the p-well junction's is positive into in. The junctions of MN3's drain, MN2's drain to its own p-well and MP2's source are drawn by the device models, and the p-well junction is added in every deck. Conductances are in S: gm of MN2, whose source is in, gds of MN3, gm + gds of MP2, and the p-well junction's own conductance. At the hot corners the p-well junction sees only Vout - Vin in reverse and saturates once that passes a few U_T, so its current counts as well as its conductance.

| corner | Vout - Vin (mV) | MN3 | MN2 | MP2 channel | MN3 drain | MN2 drain | MP2 source | p-well | p-well share | gm MN2 | gds MN3 | MP2 | p-well |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 48.9 | 1.72e-13 | 1.7e-13 | 8.68e-17 | 6.68e-16 | 6.69e-16 | 1.02e-16 | 1.1e-15 | 0.00642 | 5.18e-12 | 4.42e-14 | 2.57e-15 | 8.27e-15 |
| tt_m20 | 48.9 | 7.71e-15 | 7.7e-15 | 2.35e-19 | 1.22e-18 | 1.36e-18 | 7.69e-19 | 3.1e-19 | 4.02e-05 | 2.78e-13 | 2.3e-15 | 8.25e-18 | 2.59e-18 |
| tt_85 | 23.9 | 2.58e-12 | 1.35e-12 | 2.87e-14 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.21e-12 | 0.47 | 3.42e-11 | 5.67e-13 | 7.08e-13 | 3.47e-11 |
| ff_m20 | 49.2 | 2.17e-14 | 2.17e-14 | 9.32e-18 | 1.24e-18 | 1.34e-18 | 7.49e-19 | 3.11e-19 | 1.43e-05 | 7.85e-13 | 6.44e-15 | 3.28e-16 | 2.57e-18 |
| ff_85 | 38.6 | 5.53e-12 | 4.17e-12 | 3.14e-13 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.63e-12 | 0.294 | 1.05e-10 | 1.21e-12 | 7.62e-12 | 2.23e-11 |
| ss_m20 | 48.4 | 2.67e-15 | 2.66e-15 | 5.52e-21 | 1.2e-18 | 1.38e-18 | 7.92e-19 | 3.09e-19 | 0.000116 | 9.61e-14 | 8.03e-16 | 1.95e-19 | 2.62e-18 |
| ss_85 | 11.3 | 1.18e-12 | 4.49e-13 | 2.22e-15 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 6.8e-13 | 0.578 | 1.14e-11 | 2.6e-13 | 5.51e-14 | 5.07e-11 |
| fs_m20 | 51.4 | 2.26e-15 | 2.38e-15 | 1.26e-16 | 1.29e-18 | 1.29e-18 | 7.01e-19 | 3.16e-19 | 0.00014 | 8.6e-14 | 6.6e-16 | 4.41e-15 | 2.42e-18 |
| fs_85 | 41.0 | 1.09e-12 | 8.49e-13 | 1.49e-12 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.68e-12 | 1.54 | 2.16e-11 | 2.35e-13 | 3.51e-11 | 2.08e-11 |
| sf_m20 | 47.7 | 2.62e-14 | 2.62e-14 | 4.67e-22 | 1.15e-18 | 1.43e-18 | 8.4e-19 | 3.07e-19 | 1.17e-05 | 9.47e-13 | 8.03e-15 | 1.65e-20 | 2.67e-18 |
| sf_85 | 36.1 | 6.1e-12 | 4.48e-12 | 2.73e-16 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.57e-12 | 0.257 | 1.13e-10 | 1.37e-12 | 6.8e-15 | 2.4e-11 |

From the kit's mismatch parameters, the threshold of MN3 at 0.42/8.0 um has a sigma of 2.98 mV, so 3 sigma is 8.9 mV. At sf_85, the worst hot corner, MN3 runs at gm/ID = 25.2 1/V, and a threshold 3 sigma low raises its current and f_L 1.25 times, from 48.0 Hz to 60.1 Hz. MN2 has the same size, and 3 sigma of its threshold moves Vout by 8.9 mV without changing f_L. Step 4 holds THD at 3 sigma of both.

## Step 4: C_IN and the f_L ceiling

Written by `fesgate size specs/spike.tcl`. THD is Equation 1 of the PFGA paper (Section 6) up to the third harmonic, from the fundamental and harmonics of a transient at 1000 Hz over 10 whole cycles after 20 cycles of settling, as in the thd testbench, but with the solver's step held to 1/100 of a cycle against the testbench's 1/400. On the spike design that moved THD by 1 % of itself or less and took a third of the time. The sweep below is the study of Table 3 of the paper, at sf_85, the hot corner of the worst case below. C_IN and C_F are ideal capacitors at the ratio of 10, the devices and V_B are those of sizing.tcl, and the source amplitude is fixed at 5.709 mV, the one that gives about 102.5 mVpp out in the design.

| C_IN (pF) | C_F (fF) | f_L (Hz) | fundamental (mVpp) | second (uV) | third (uV) | THD (%) |
|---|---|---|---|---|---|---|
| 0.01 | 1 | 721.5 | 3.04 | 3.04 | 0.02 | 0.200 |
| 0.02 | 2 | 698 | 5.95 | 11.28 | 0.17 | 0.379 |
| 0.05 | 5 | 631.4 | 13.92 | 56.41 | 2.01 | 0.811 |
| 0.1 | 10 | 553 | 25.06 | 158.44 | 10.28 | 1.267 |
| 0.2 | 20 | 439 | 41.51 | 336.80 | 37.19 | 1.633 |
| 0.5 | 50 | 271.1 | 67.35 | 509.75 | 99.03 | 1.542 |
| 1 | 100 | 165.2 | 84.11 | 454.47 | 119.09 | 1.117 |
| 2 | 200 | 93.07 | 95.54 | 312.81 | 99.20 | 0.687 |
| 5 | 500 | 40.03 | 103.69 | 153.26 | 55.32 | 0.314 |
| 10 | 1000 | 20.62 | 106.62 | 86.13 | 30.94 | 0.172 |
| 20 | 2000 | 10.46 | 108.10 | 58.56 | 18.07 | 0.113 |

THD rises to 1.63 % at C_IN = 0.2 pF, where f_L is 439 Hz, and falls beyond it, as f_L moves below the tone and the feedback's low-pass removes the buffer's current from node in.

With the design's own capacitors (20 and 2 MIM units of 10.0 x 10.0 um) at the same corner and amplitude, f_L is 48.2 Hz and THD against the tone is:

| tone (Hz) | fundamental (mVpp) | THD (%) |
|---|---|---|
| 10 | 20.98 | 3.677 |
| 20 | 39.34 | 5.434 |
| 50 | 72.27 | 5.078 |
| 100 | 90.75 | 3.288 |
| 200 | 99.05 | 1.802 |
| 300 | 100.97 | 1.224 |
| 500 | 102.01 | 0.743 |
| 1000 | 102.47 | 0.374 |

The THD peak lies at 20 Hz, below the band's lower edge of 300 Hz.

At the test level, with the source set for about 102.5 mVpp out as in the thd testbench, THD of the design's sizes at the hot corners and at V_B near its own is, as THD (%) at f_L (Hz):

| corner | V_B = 0.030 V | V_B = 0.040 V | V_B = 0.050 V | V_B = 0.060 V | V_B = 0.070 V |
|---|---|---|---|---|---|
| tt_85 | 0.199 at 26.8 | 0.146 at 25.0 | 0.091 at 24.0 | 0.090 at 24.3 | 0.182 at 27.4 |
| ff_85 | 0.131 at 40.4 | 0.197 at 42.2 | 0.324 at 46.8 | 0.500 at 55.5 | 0.727 at 69.1 |
| ss_85 | 0.290 at 24.6 | 0.263 at 23.1 | 0.229 at 21.2 | 0.186 at 19.1 | 0.131 at 16.9 |
| fs_85 | 0.302 at 27.8 | 0.294 at 26.9 | 0.286 at 25.8 | 0.281 at 24.7 | 0.283 at 23.7 |
| sf_85 | 0.141 at 39.3 | 0.225 at 42.0 | 0.374 at 48.2 | 0.574 at 59.1 | 0.829 at 75.5 |

Each hot corner is then run with the MIM capacitors at the kit's nominal and low corners, and each of those with MN3's threshold 3 sigma low (8.93 mV, as a higher gate) and MN2's 3 sigma high or low (8.93 mV, a source in series with its gate). With the capacitors low MN3's threshold is also taken 3 sigma high, with MN2's either way. The worst of the 40 cases at each V_B:

| V_B (V) | worst case THD (%) | case | worst hot f_L, nominal (Hz) | meets 0.8 % |
|---|---|---|---|---|
| 0.030 | 0.351 | ss_85, capacitors low, MN3 high and MN2 low | 40.4 | yes |
| 0.040 | 0.410 | sf_85, capacitors low, MN3 low and MN2 high | 42.2 | yes |
| 0.050 | 0.631 | sf_85, capacitors low, MN3 low and MN2 high | 48.2 | yes |
| 0.060 | 0.913 | sf_85, capacitors low, MN3 low and MN2 high | 59.1 | no |
| 0.070 | 1.268 | sf_85, capacitors low, MN3 low and MN2 high | 75.5 | no |

The highest V_B whose worst case meets 0.8 of the THD limit is 0.050 V, and its worst hot f_L gives the ceiling of 48.2 Hz.

Each pass runs step 3 at the ceiling and C_F it is given, then step 4 on the sizes taken. Step 4 takes the f_L ceiling from the THD search above, and it then runs every count of C_F units at the highest V_B that meets that ceiling at every hot corner and takes the smallest count at which MN3 stays in weak inversion, the junction currents at node in are at most 0.1 of MN3's at every corner below 85 C, and f_H stays above 7000 Hz at every corner. The loop ends when step 4 gives back the ceiling and the count that step 3 used, or after 3 passes.

| pass | ceiling used (Hz) | C_F units used | MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst case THD (%) | ceiling found (Hz) | C_F units found | V_B found (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 48.2 | 2 | 8.0 | 20.0 | 0.050 | 0.631 | 48.2 | 2 | 0.050 |

The loop settled. The count scan of the last pass, at its ceiling of 48.2 Hz:

| C_F units | C_IN (pF) | V_B (V) | worst hot f_L (Hz) | worst MP2 share | worst junction share | worst junction share below the hot corners | least f_H (kHz) | passes |
|---|---|---|---|---|---|---|---|---|
| 1 | 2.06 | none | 78.7 at V_B = 0 | | | | | no |
| 2 | 4.12 | 0.050 | 48.2 (sf_85) | 1.37 (fs_85) | 2.13 (fs_85) | 0.0148 (tt_27) | 135.0 (sf_m20) | yes, taken |
| 3 | 6.18 | 0.060 | 40.1 (sf_85) | 0.965 (fs_85) | 1.71 (fs_85) | 0.0112 (tt_27) | 122.0 (sf_m20) | yes |
| 4 | 8.24 | 0.070 | 38.9 (sf_85) | 0.656 (fs_85) | 1.38 (fs_85) | 0.00844 (tt_27) | 110.0 (sf_m20) | yes |
| 6 | 12.36 | 0.090 | 45 (sf_85) | 0.264 (fs_85) | 0.9 (fs_85) | 0.0047 (tt_27) | 92.6 (sf_m20) | yes |
| 8 | 16.48 | 0.100 | 44.5 (sf_85) | 0.155 (fs_85) | 0.723 (fs_85) | 0.00349 (tt_27) | 79.9 (sf_m20) | yes |
| 12 | 24.73 | 0.110 | 38.7 (sf_85) | 0.088 (fs_85) | 0.576 (fs_85) | 0.00258 (tt_27) | 62.0 (sf_m20) | yes |
| 16 | 32.97 | 0.120 | 37.9 (sf_85) | 0.0496 (fs_85) | 0.455 (fs_85) | 0.00191 (tt_27) | 50.7 (sf_m20) | yes |

## The p-well junction at node in

Written by `fesgate size specs/spike.tcl`. MN2's isolated p-well is node in, and its junction to the deep n-well leaks into it. The card of record is the kit's generic isolated p-well card with rs = 0 (models/pw2dn.spice), and the sizing holds every row with its js and jsw at 3 times. The 20 V pfet's drain card (models/pw2dn_pfet_20v0.spice), with 150 times the js and an eg of 0.65 eV, is the pessimistic bound. The island is predicted from MN2's size with the geometry that layout/core.tcl draws, as a tap ring of (L + 1.6) by (W + 1.43) um and a p-well 0.62 um past it on every side.

Each option below takes the highest V_B at which f_L meets the ceiling of 48.2 Hz at every hot corner with the junction at 3 times the card of record, and is then run at that V_B at every corner with each card. Bias is the worst |Vout - VDD/2|, f_L the worst at the hot corners, f_H the least and gain the range of the .ac peak, all over every corner at nominal capacitors. THD is the worst at the hot corners with the capacitors low, with no mismatch and with MN3's and MN2's thresholds 3 sigma in both directions. The margin is the least distance to a limit as a fraction of that limit, or of the gain window for the gain. MIM area counts the drawn plates.

| option | tie | MN2 W/L (um) | C_F units | MIM area (um2) | V_B (V) | card | bias (mV) | THD (%) | f_L (Hz) | f_H (kHz) | gain (dB) | p-well current at tt_85 (A) | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vdd_same_u2 | vdd | 0.42/8.0 | 2 | 2266 | 0.050 | g1 | 94.3 | not run | 48.4 | 132.0 | 19.19 to 19.42 | 7.89e-13 |  |
| vdd_same_u2 | vdd | 0.42/8.0 | 2 | 2266 | 0.050 | g3 | 293.7 | 0.836 | 35.2 | 132.0 | 19.10 to 19.42 | 2.37e-12 | -0.958 |
| vdd_same_u2 | vdd | 0.42/8.0 | 2 | 2266 | 0.050 | b20v0 | 354.4 | not run | 47.1 | 132.0 | 18.52 to 19.42 | 6.38e-12 |  |
| vdd_same_u4 | vdd | 0.42/8.0 | 4 | 4533 | 0.070 | g1 | 106.4 | not run | 43.1 | 109.0 | 19.31 to 19.53 | 7.89e-13 |  |
| vdd_same_u4 | vdd | 0.42/8.0 | 4 | 4533 | 0.070 | g3 | 253.3 | 0.686 | 35.8 | 109.0 | 19.37 to 19.53 | 2.37e-12 | -0.688 |
| vdd_same_u4 | vdd | 0.42/8.0 | 4 | 4533 | 0.070 | b20v0 | 347.6 | not run | 21.3 | 109.0 | 18.92 to 19.53 | 6.38e-12 |  |
| vdd_l2p0_u2 | vdd | 0.42/2.0 | 2 | 2266 | 0.040 | g1 | 131.4 | not run | 50.9 | 131.0 | 19.32 to 19.51 | 3.93e-13 |  |
| vdd_l2p0_u2 | vdd | 0.42/2.0 | 2 | 2266 | 0.040 | g3 | 238.4 | 0.656 | 45.9 | 131.0 | 19.34 to 19.51 | 1.18e-12 | -0.59 |
| vdd_l2p0_u2 | vdd | 0.42/2.0 | 2 | 2266 | 0.040 | b20v0 | 319.0 | not run | 36.7 | 131.0 | 19.04 to 19.51 | 3.13e-12 |  |
| vdd_l2p0_u4 | vdd | 0.42/2.0 | 4 | 4533 | 0.070 | g1 | 101.9 | not run | 46.0 | 109.0 | 19.41 to 19.58 | 3.93e-13 |  |
| vdd_l2p0_u4 | vdd | 0.42/2.0 | 4 | 4533 | 0.070 | g3 | 101.9 | 0.795 | 42.3 | 109.0 | 19.42 to 19.58 | 1.18e-12 | 0.204 |
| vdd_l2p0_u4 | vdd | 0.42/2.0 | 4 | 4533 | 0.070 | b20v0 | 293.4 | not run | 33.9 | 109.0 | 19.35 to 19.58 | 3.13e-12 |  |
| out_same_u2 | out | 0.42/8.0 | 2 | 2266 | 0.050 | g1 | 96.6 | 0.853 | 50.5 | 135.0 | 18.60 to 19.10 | 5.48e-13 | 0.147 |
| out_same_u2 | out | 0.42/8.0 | 2 | 2266 | 0.050 | g3 | 92.6 | 0.631 | 48.2 | 135.0 | 18.63 to 19.10 | 1.21e-12 | 0.311 | taken
| out_same_u2 | out | 0.42/8.0 | 2 | 2266 | 0.050 | b20v0 | 93.2 | 0.964 | 62.2 | 135.0 | 18.85 to 19.07 | 1.63e-12 | 0.036 |
| out_same_u4 | out | 0.42/8.0 | 4 | 4533 | 0.070 | g1 | 107.9 | not run | 43.4 | 110.0 | 19.01 to 19.37 | 6.68e-13 |  |
| out_same_u4 | out | 0.42/8.0 | 4 | 4533 | 0.070 | g3 | 88.2 | 0.659 | 38.9 | 110.0 | 19.05 to 19.36 | 1.8e-12 | 0.252 |
| out_same_u4 | out | 0.42/8.0 | 4 | 4533 | 0.070 | b20v0 | 73.0 | not run | 34.0 | 110.0 | 19.19 to 19.35 | 3e-12 |  |
| out_l2p0_u2 | out | 0.42/2.0 | 2 | 2266 | none | | | | 59.0 at V_B = 0 | | | | |
| out_l2p0_u4 | out | 0.42/2.0 | 4 | 4533 | 0.060 | g1 | 111.7 | not run | 38.5 | 109.0 | 19.26 to 19.49 | 1.39e-13 |  |
| out_l2p0_u4 | out | 0.42/2.0 | 4 | 4533 | 0.060 | g3 | 111.7 | 0.579 | 40.2 | 109.0 | 19.27 to 19.49 | 3.54e-13 | 0.224 |
| out_l2p0_u4 | out | 0.42/2.0 | 4 | 4533 | 0.060 | b20v0 | 111.8 | not run | 47.5 | 109.0 | 19.33 to 19.48 | 6.55e-13 |  |

The cards are g1 (the card of record), g3 (3 times its js and jsw) and b20v0 (the pfet_20v0 card). The p-well current is positive into node in. THD, and with it the margin, is run at the other cards for the option taken only.

The option taken is out_same_u2: the deep n-well tied to out, MN2 at 0.42/8.0 um and 2 units of C_F, with a margin of 0.311 at 3 times the card of record.

Its rows against the leakage of the card of record, at the same V_B:

| js and jsw (x) | bias (mV) | THD (%) | f_L (Hz) | f_H (kHz) | gain (dB) |
|---|---|---|---|---|---|
| 1 | 96.6 (fs_85) | 0.853 (sf_85, MN3 high, MN2 high) | 50.5 (sf_85) | 135.0 | 18.60 to 19.10 |
| 3 | 92.6 (sf_m20) | 0.631 (sf_85, MN3 high, MN2 high) | 48.2 (sf_85) | 135.0 | 18.63 to 19.10 |
| 5 | 92.6 (sf_m20) | 0.546 (ss_85, MN3 low, MN2 low) | 50.5 (sf_85) | 135.0 | 18.64 to 19.10 |
| 10 | 92.6 (sf_m20) | 1.182 (ss_85, MN3 low, MN2 low) | 76.2 (ss_85) | 135.0 | 18.66 to 19.10 |
| 30 | 92.6 (sf_m20) | 3.690 (ss_85, MN3 low, MN2 low) | 237.5 (ss_85) | 135.0 | 18.66 to 19.10 |
| 100 | 94.9 (sf_85) | 11.178 (ss_85, MN3 low, MN2 high) | 797.9 (ss_85) | 135.0 | 18.66 to 19.10 |

| row | first fails at (x) |
|---|---|
| bias | beyond 100 |
| thd | 10 |
| f_low | 100 |
| f_high | beyond 100 |
| gain | beyond 100 |

## The inverter for noise

Written by `fesgate size specs/spike.tcl`. The inverter is self-biased at its switching point, so its current follows from the sizes of MN1 and MP1. Once steps 2 to 4 have settled, MP1 is swept over the lengths 4.0, 8.0, 12.0, 16.0 um and W/L of 0.42, 0.84, 1.26, 1.68, 2.1, 2.52, with MN1 at the same length and 0.3 of MP1's W/L and the rest of the design as it stands. The sweep sets MP1 and the length of both devices, and step 2 sets the width of MN1 for the bias. Each point is run on the schematic at every corner with an .op, an .ac and a .noise referred to the input source from 300 to 7000 Hz, with MN2's p-well junction at 3 times the card of record as in every sizing deck, and the point's levelled THD at fs_85. Each point is drawn by the layout generator for its area. NEF is V_rms sqrt(2 I_DD / (pi U_T 4kT BW)) at tt_27 with BW = 6700 Hz. A point must keep the gain (16 to 20.5 dB, as the .ac peak) and f_H (at least 7000 Hz) at every corner, the supply current at every corner within 0.8 of the supply row's 5 uA, because step 2 then sets the width of MN1, THD at fs_85 within 0.8 of the 1 % limit as in step 4, and the layout within the area row's 40000 um2. Of the points that meet all of these, the one with the lowest noise at tt_27 is taken.

| L (um) | MP1 W/L | MN1 W (um) | MP1 W (um) | gate area (um2) | worst supply (uA) | noise at tt_27 (uVrms) | worst noise (uVrms) | NEF at tt_27 | gain (dB) | least f_H (kHz) | THD at fs_85 (%) | layout (um2) | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4.0 | 0.42 | 0.5 | 1.68 | 9 | 0.734 (ff_85) | 12.17 | 17.46 (fs_85) | 3.12 | 18.15 to 19.02 | 26.9 (ss_m20) | 1.003 | 6250 | thd |
| 4.0 | 0.84 | 1.01 | 3.36 | 17 | 1.423 (ff_85) | 8.37 | 12.06 (fs_85) | 3.03 | 18.24 to 19.03 | 56.0 (ss_m20) | 0.822 | 6323 | thd |
| 4.0 | 1.26 | 1.51 | 5.04 | 26 | 2.110 (ff_85) | 6.78 | 9.83 (fs_85) | 3.00 | 18.38 to 19.04 | 83.0 (sf_m20) | 0.629 | 6456 | none |
| 4.0 | 1.68 | 2.02 | 6.72 | 35 | 2.825 (ff_85) | 5.83 | 8.53 (fs_85) | 2.97 | 18.41 to 19.02 | 107.0 (sf_m20) | 0.564 | 6588 | none |
| 4.0 | 2.10 | 2.52 | 8.4 | 44 | 3.542 (ff_85) | 5.25 | 7.73 (ff_85) | 3.00 | 18.40 to 19.02 | 133.0 (sf_m20) | 0.558 | 6720 | none |
| 4.0 | 2.52 | 3.02 | 10.08 | 52 | 4.263 (ff_85) | 4.83 | 7.19 (ff_85) | 3.03 | 18.40 to 19.02 | 161.0 (sf_m20) | 0.561 | 6852 | supply_current |
| 8.0 | 0.42 | 1.01 | 3.36 | 35 | 0.699 (ff_85) | 7.69 | 9.89 (fs_85) | 1.94 | 18.49 to 19.08 | 26.5 (sf_m20) | 0.531 | 6967 | none |
| 8.0 | 0.84 | 2.02 | 6.72 | 70 | 1.368 (ff_85) | 5.53 | 7.21 (ff_85) | 1.96 | 18.65 to 19.09 | 50.1 (sf_m20) | 0.296 | 7258 | none |
| 8.0 | 1.26 | 3.02 | 10.08 | 105 | 2.061 (ff_85) | 4.64 | 6.25 (ff_85) | 2.03 | 18.64 to 19.08 | 73.9 (sf_m20) | 0.289 | 7549 | none |
| 8.0 | 1.68 | 4.03 | 13.44 | 140 | 2.763 (ff_85) | 4.12 | 5.72 (ff_85) | 2.09 | 18.61 to 19.07 | 99.3 (sf_m20) | 0.301 | 7840 | none |
| 8.0 | 2.10 | 5.04 | 16.8 | 175 | 3.470 (ff_85) | 3.78 | 5.38 (ff_85) | 2.16 | 18.59 to 19.06 | 123.0 (sf_m20) | 0.312 | 8131 | none, taken |
| 8.0 | 2.52 | 6.05 | 20.16 | 210 | 4.234 (fs_85) | 3.56 | 5.15 (ff_85) | 2.25 | 18.61 to 19.10 | 148.0 (sf_m20) | 0.318 | 8422 | supply_current |
| 12.0 | 0.42 | 1.51 | 5.04 | 79 | 0.692 (ff_85) | 6.80 | 8.05 (fs_85) | 1.73 | 18.56 to 19.10 | 26.3 (sf_m20) | 0.435 | 7769 | none |
| 12.0 | 0.84 | 3.02 | 10.08 | 157 | 1.380 (ff_85) | 5.10 | 6.29 (ff_85) | 1.83 | 18.61 to 19.07 | 48.7 (sf_m20) | 0.300 | 8246 | none |
| 12.0 | 1.26 | 4.54 | 15.12 | 236 | 2.085 (fs_85) | 4.38 | 5.64 (ff_85) | 1.94 | 18.56 to 19.05 | 71.0 (sf_m20) | 0.325 | 8723 | none |
| 12.0 | 1.68 | 6.05 | 20.16 | 315 | 2.836 (fs_85) | 4.02 | 5.31 (ff_85) | 2.09 | 18.55 to 19.08 | 94.6 (sf_m20) | 0.344 | 9200 | none |
| 12.0 | 2.10 | 7.56 | 25.2 | 393 | 3.587 (fs_85) | 3.81 | 5.12 (ff_85) | 2.23 | 18.53 to 19.09 | 115.0 (sf_m20) | 0.364 | 9677 | none |
| 12.0 | 2.52 | 9.07 | 30.24 | 472 | 4.308 (fs_85) | 3.67 | 5.01 (ff_85) | 2.35 | 18.47 to 19.06 | 133.0 (sf_m20) | 0.386 | 10154 | supply_current |
| 16.0 | 0.42 | 2.02 | 6.72 | 140 | 0.689 (ff_85) | 6.65 | 8.10 (sf_m20) | 1.68 | 18.62 to 19.08 | 24.6 (sf_m20) | 0.311 | 8598 | none |
| 16.0 | 0.84 | 4.03 | 13.44 | 280 | 1.389 (fs_85) | 5.18 | 6.33 (sf_85) | 1.88 | 18.53 to 19.03 | 46.7 (sf_m20) | 0.335 | 9288 | none |
| 16.0 | 1.26 | 6.05 | 20.16 | 419 | 2.132 (fs_85) | 4.64 | 5.77 (sf_85) | 2.09 | 18.49 to 19.05 | 67.7 (sf_m20) | 0.372 | 9978 | none |
| 16.0 | 1.68 | 8.06 | 26.88 | 559 | 2.877 (fs_85) | 4.41 | 5.54 (ff_85) | 2.31 | 18.43 to 19.05 | 85.7 (sf_m20) | 0.410 | 10667 | none |
| 16.0 | 2.10 | 10.08 | 33.6 | 699 | 3.602 (fs_85) | 4.29 | 5.46 (ff_85) | 2.52 | 18.34 to 19.00 | 101.0 (sf_m20) | 0.450 | 11357 | none |
| 16.0 | 2.52 | 12.1 | 40.32 | 839 | 4.327 (fs_85) | 4.23 | 5.43 (ff_85) | 2.72 | 18.25 to 18.95 | 114.0 (sf_m20) | 0.489 | 12047 | supply_current |

The point taken has MP1 at 16.8/8.0 um, with MN1 at 5.04/8.0 um in the sweep, and 3.78 uVrms at tt_27. Its input-referred density there is 104 nV/rtHz at 300 Hz and 37 nV/rtHz at 7000 Hz, so it still falls across the band as flicker noise does. A longer inverter of the same W/L has less flicker noise but more gate capacitance at node in, which divides the signal by C_IN / (C_IN + C_F + C_G), and a wider one draws more current against the supply row.

The point taken has the MP1 and length of sizing.tcl, so steps 2 to 4 stand as run, with MN1 at 6.0/8.0 um from step 2.
