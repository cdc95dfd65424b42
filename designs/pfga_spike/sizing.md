# pfga_spike sizes

Sizing step 2 sets the width of MN1, step 3 sets the lengths of MN2, MN3 and MP2 and V_B, and
step 4 sets C_IN, C_F and the f_L ceiling that step 3 meets. The other sizes are starting sizes,
until the noise sweep sets the inverter. The sizes themselves are in sizing.tcl.

| device | kind | W (um) | L (um) | role |
|---|---|---|---|---|
| MN1 | nfet_01v8_lvt | 1.5 | 8.0 | inverter |
| MP1 | pfet_01v8_lvt | 3.36 | 8.0 | inverter, long for THD (below) |
| MN2 | nfet_01v8_lvt, own p-well in deep n-well | 0.42 | 8.0 | buffer, body on source |
| MP2 | pfet_01v8_lvt | 0.42 | 20.0 | buffer, long against cross-conduction (design review R1) |
| MN3 | nfet_01v8_lvt | 0.42 | 8.0 | R_C in weak inversion, gate at V_B |
| C_IN | 10 units of cap_mim_m3_1, 10 um x 10 um | | | 2.06 pF |
| C_F | 1 unit | | | 206 fF |

V_B is 0.01 V, and step 3 meets an f_L ceiling of 53 Hz at every hot corner.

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
no longer stands out. The gate area of the inverter grows to 39 um2, and the noise sweep will
revisit it.

## Capacitors

C_IN/C_F is 10, drawn from one 10 um x 10 um unit so that the ratio holds against edge and
process spread. A unit is 2 fF/um2 on the drawn size grown by 0.15 um, or 206 fF. Step 4 keeps one
unit of C_F, the smallest count that holds the junction currents at node in to a tenth of MN3's
current at every corner below 85 C.

The midband gain is C_IN/C_F reduced by the finite inverter gain and by the gate capacitance at
`in`, so it lies a little under 20 dB. The upper corner is roughly gm C_F / (2 pi C_IN C_L). At
ss_m20, where the inverter draws about 0.08 uA, this gives some tens of kHz, well above 7 kHz.
With C_F doubled, as the planted fault cf_doubled does, doc/runs/cf_doubled_gain.tcl gives a gain
of 13.37 to 13.58 dB at schematic level over the eleven corners, against 18.89 to 19.25 dB as
designed, so the fault takes the gain at least 2.4 dB below the 16 dB limit at every corner.

## Lower corner

With A large, f_L is close to g_m2 / (2 pi C_F), where g_m2 = I_MN3 / (n U_T). So f_L follows
MN3's current, which spreads over about 2500 times between the hot and the cold corners at one
V_B. Step 3 sizes it at the hot corners against the ceiling that step 4 finds from THD, 53 Hz, and
f_L at the cold corners falls to about 0.013 Hz. The check tables of step 3 show what is left open
at this C_F: at fs_85 MP2 carries more current than MN3, and so do the junctions at node in. A
larger C_F lets MN3 carry more current for the same f_L, and step 4's count scan shows both
shares falling with it. With MN2 and MN3 alike, V_B must then rise and Vout with it, and
doc/runs/thd_larger_cf.tcl (8 and 16 units of C_F, V_B near 0.10 and 0.13 V) gives a worst case
THD of 1.05 % and 1.53 % at f_L near 50 Hz, past the 1 % row. So step 4 keeps one unit.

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

## Figures after extraction

The signoff run of the guard-ring change on the extracted layout, with parasitics "rc", gave over the
eleven corners and the five capacitor crossings:

| figure | least | greatest | limit |
|---|---|---|---|
| thd.gain_db | 18.68 (fs_85_cap_low) | 19.13 (fs_m20_cap_high) | 16 to 20.5 |
| thd.thd_pct | 0.0100 (tt_m20) | 0.557 (fs_85_cap_low) | 1 |
| thd.vout_pp_mv | 102.39 (ss_85) | 102.52 (ff_85) | at least 100 |
| thd.thd_delta_pct | | 1.2e-9 (fs_85) | 0.05 |
| op.vout_offset_mv | 4.9 (ff_85) | 128.4 (sf_m20) | 150 |
| op.idd_ua | 0.076 (sf_m20) | 0.838 (ff_85) | 5 |
| ac.fl_hz | 0.0135 (ss_m20_cap_high) | 49.4 (ff_85) | 250 |
| ac.fh_hz | 34.5 kHz (sf_m20_cap_high) | 142 kHz (ff_85) | at least 7 kHz |
| ac.fl_pred_ratio | 1.027 (fs_m20) | 1.155 (sf_m20_cap_high) | 1.5 |
| startup.err_mv | 0.003 (ff_85) | 2.05 (ss_m20_cap_high) | 20 |
| startup.t_settle_ms | 6.1 (fs_85_cap_low) | 132958 (ss_m20_cap_high) | 50 (stretch) |
| ac.fl_hz over 20 samples at ff_85 | 44.6 | 52.5 | 250 |
| thd.thd_pct over 20 samples at sf_85 | 0.407 | 0.545 | 1 |
| thd.thd_pct over 20 samples at fs_85 | 0.501 | 0.581 | 1 |
| sigma of op.vout_mv over 40 samples at tt_27 | 4.40 | | 50 (stretch) |

The f_L prediction reads the MIM capacitors at their nominal density, so at the crossings with
the capacitors high it lies up to 15 % off, inside the row's factor of 1.5.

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
| 0.5 | 659.0 | 628.3 | 673.6 | 652.3 | 711.0 | 603.1 | 636.4 | 715.7 | 783.8 | 543.9 | 602.1 | 183.8 |
| 0.75 | 637.1 | 611.9 | 644.6 | 634.3 | 679.8 | 587.5 | 609.5 | 693.2 | 744.1 | 531.8 | 579.2 | 144.1 |
| 1.0 | 622.3 | 600.8 | 624.9 | 621.5 | 657.7 | 577.6 | 592.1 | 678.2 | 717.4 | 523.5 | 563.6 | 117.4 |
| 1.5 | 600.6 | 584.9 | 596.0 | 602.9 | 625.4 | 563.6 | 566.3 | 656.8 | 678.9 | 511.4 | 540.1 | 88.6 |
| 2.0 | 586.3 | 574.4 | 577.0 | 590.5 | 604.0 | 554.5 | 549.6 | 642.9 | 654.0 | 503.3 | 524.5 | 96.7 |
| 3.0 | 567.4 | 560.3 | 551.9 | 573.7 | 575.6 | 542.6 | 527.7 | 624.7 | 621.7 | 492.2 | 503.7 | 107.8 |
| 4.0 | 553.2 | 549.3 | 534.0 | 561.1 | 555.7 | 532.9 | 511.7 | 611.1 | 599.5 | 483.2 | 488.3 | 116.8 |
| 6.0 | 532.7 | 533.0 | 508.1 | 542.5 | 526.8 | 518.7 | 488.6 | 591.5 | 567.8 | 469.7 | 465.7 | 134.3 |
| 8.0 | 519.3 | 522.3 | 491.2 | 530.4 | 508.1 | 509.2 | 473.4 | 578.7 | 547.4 | 460.7 | 450.9 | 149.1 |

V_M in mV, where the inverter curve crosses Vout = Vin:

| W of MN1 (um) | tt_27 | tt_m20 | tt_85 | ff_m20 | ff_85 | ss_m20 | ss_85 | fs_m20 | fs_85 | sf_m20 | sf_85 | |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 609.3 | 578.8 | 648.6 | 602.5 | 670.0 | 554.1 | 624.7 | 662.6 | 731.6 | 495.9 | 565.1 | |
| 0.75 | 587.8 | 562.7 | 620.1 | 584.7 | 639.8 | 538.8 | 598.0 | 640.8 | 696.4 | 483.9 | 542.6 | |
| 1.0 | 573.2 | 551.8 | 600.7 | 572.2 | 618.4 | 529.0 | 580.7 | 626.3 | 672.6 | 475.7 | 527.2 | |
| 1.5 | 551.8 | 536.2 | 572.2 | 553.9 | 587.1 | 515.3 | 555.1 | 605.5 | 638.2 | 463.9 | 504.1 | |
| 2.0 | 537.8 | 525.8 | 553.5 | 541.6 | 566.2 | 506.3 | 538.4 | 591.9 | 615.7 | 455.9 | 488.8 | |
| 3.0 | 519.2 | 512.0 | 528.7 | 525.2 | 538.5 | 494.5 | 516.7 | 574.2 | 586.5 | 445.0 | 468.4 | |
| 4.0 | 505.3 | 501.2 | 511.1 | 512.8 | 519.2 | 485.1 | 500.7 | 560.9 | 566.2 | 436.2 | 453.2 | |
| 6.0 | 485.1 | 485.1 | 485.5 | 494.5 | 491.0 | 471.0 | 477.8 | 541.7 | 537.2 | 422.8 | 430.9 | |
| 8.0 | 471.9 | 474.5 | 468.8 | 482.5 | 472.7 | 461.7 | 462.7 | 529.2 | 518.4 | 413.9 | 416.4 | |

Vout falls with the width at every corner. Averaged over the corners, a doubling of the width lowers Vout by 38.1 mV from 1.0 to 2.0 um, 34.6 mV from 2.0 to 4.0 um, 35.3 mV from 4.0 to 8.0 um.

The width taken is 1.5 um. The planted fault nmos_half_width halves W/L of MN1 by doubling its length. That moves Vout by the shift below, against the margin left to the 150 mV bias limit at that corner.

| corner | Vout (mV) | shift at 2L (mV) | margin (mV) | caught |
|---|---|---|---|---|
| tt_27 | 600.6 | +29.9 | 149.4 | no |
| tt_m20 | 584.9 | +21.3 | 134.9 | no |
| tt_85 | 596.0 | +41.0 | 146.0 | no |
| ff_m20 | 602.9 | +27.4 | 147.1 | no |
| ff_85 | 625.4 | +49.4 | 124.6 | no |
| ss_m20 | 563.6 | +16.6 | 113.6 | no |
| ss_85 | 566.3 | +33.4 | 116.3 | no |
| fs_m20 | 656.8 | +28.3 | 93.2 | no |
| fs_85 | 678.9 | +54.3 | 71.1 | no |
| sf_m20 | 511.4 | +16.6 | 61.4 | no |
| sf_85 | 540.1 | +33.5 | 90.1 | no |

The doubled length leaves the bias row at 0 of 11 corners at schematic level.

With V_B = 0 MN3 is off and the buffer alone sets the point, as in Figure 4b of the PFGA paper.
The point and its offsets from VDD/2 (Section 4) are below, or the solver's reason where it
refused the curves:

| corner | Vin (mV) | Vout (mV) | input offset (mV) | output offset (mV) |
|---|---|---|---|---|
| tt_27 | 551.8 | 551.3 | 48.2 | 48.7 |
| tt_m20 | 536.2 | 535.2 | 63.8 | 64.8 |
| tt_85 | 572.2 | 572.2 | 27.8 | 27.8 |
| ff_m20 | 553.9 | 553.5 | 46.1 | 46.5 |
| ff_85 | 587.1 | 592.9 | 12.9 | 7.1 |
| ss_m20 | 515.3 | 513.9 | 84.7 | 86.1 |
| ss_85 | 555.1 | 554.4 | 44.9 | 45.6 |
| fs_m20 | 605.4 | 625.5 | 5.4 | 25.5 |
| fs_85 | 638.0 | 669.5 | 38.0 | 69.5 |
| sf_m20 | 463.9 | 461.7 | 136.1 | 138.3 |
| sf_85 | 504.2 | 503.1 | 95.8 | 96.9 |

## Step 3: MN3, MN2, MP2 and V_B

Written by `fesgate size specs/spike.tcl`. Each candidate takes MN2 and MN3 at one length and width 0.42 um, so that Vout - Vin keeps close to V_B, with MP2 at one of its lengths. At the hot corners (tt_85, ff_85, ss_85, fs_85, sf_85) V_B is stepped from 0 to 0.2 V by 10 mV with an .op and an .ac of the schematic top cell at each step, and the highest V_B is kept at which f_L meets the ceiling of 48.2 Hz at every hot corner. Step 4 sets the ceiling from THD, with 3 sigma of MN3's and MN2's mismatch and the capacitors at their low corner, and the two steps repeat until it settles. Each candidate is then run at its V_B at every corner. MN3 must stay in weak inversion, with gm/ID at least 0.8 of the step 1 value at V_GS - V_th = -0.1 V for its length. MP2's channel current and the junction currents at node in (drain of MN3, drain of MN2 to its p-well, source of MP2 and MN2's p-well to the deep n-well, at 3 times the card of record) must each be at most 0.1 of MN3's current. For each length of MN2 and MN3 the shortest MP2 that passes the first two checks is kept, and of those the highest V_B is taken.

| MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst hot f_L (Hz) | least gm/ID share | worst MP2 share | worst junction share |
|---|---|---|---|---|---|---|
| 0.5 | 2.0 | none | 290.9 at V_B = 0 | | | |
| 0.5 | 4.0 | none | 205.7 at V_B = 0 | | | |
| 0.5 | 8.0 | none | 181.3 at V_B = 0 | | | |
| 0.5 | 20.0 | none | 181.3 at V_B = 0 | | | |
| 1.0 | 2.0 | none | 228.0 at V_B = 0 | | | |
| 1.0 | 4.0 | none | 154.7 at V_B = 0 | | | |
| 1.0 | 8.0 | none | 122.5 at V_B = 0 | | | |
| 1.0 | 20.0 | none | 113.6 at V_B = 0 | | | |
| 2.0 | 2.0 | none | 161.3 at V_B = 0 | | | |
| 2.0 | 4.0 | none | 106.8 at V_B = 0 | | | |
| 2.0 | 8.0 | none | 81.3 at V_B = 0 | | | |
| 2.0 | 20.0 | none | 65.5 at V_B = 0 | | | |
| 4.0 | 2.0 | none | 119.2 at V_B = 0 | | | |
| 4.0 | 4.0 | none | 78.1 at V_B = 0 | | | |
| 4.0 | 8.0 | none | 59.7 at V_B = 0 | | | |
| 4.0 | 20.0 | 0.000 | 47.8 (ff_85) | 1.13 (ff_85) | 3.48 (fs_85) | 3.3 (fs_85) |
| 8.0 | 2.0 | none | 90.8 at V_B = 0 | | | |
| 8.0 | 4.0 | none | 61.6 at V_B = 0 | | | |
| 8.0 | 8.0 | 0.020 | 48.1 (ff_85) | 1.12 (ff_85) | 5.98 (fs_85) | 5.23 (fs_85) |
| 8.0 | 20.0 | 0.050 | 48.1 (sf_85) | 1.12 (ff_85) | 1.37 (fs_85) | 2.13 (fs_85) | taken

The candidate taken has MN2 and MN3 at 0.42/8.0 um, MP2 at 0.42/20.0 um and V_B = 0.050 V. The check on MP2's channel current misses: it is 1.37 of MN3's current at fs_85 against 0.1. The check on the junction current at node in misses: it is 2.13 of MN3's current at fs_85 against 0.1. No MP2 in the kit's lvt range, up to 20.0 um long, passes the MP2 check with the present C_F. A larger C_F lets MN3 carry more current for the same f_L, which helps both checks. Step 4 chooses C_F, and its count scan shows the shares at each count.

Step 2 then ran again at this V_B. With the sizes in sizing.tcl, at every corner:

| corner | Vout (mV) | I_MN3 (A) | gm/ID of MN3 (1/V) | step 1 gm/ID (1/V) | MP2 share | junction share | f_L .ac (Hz) | f_L predicted (Hz) | ratio | f_H (kHz) | gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 600.6 | 1.72e-13 | 30.4 | 26.3 | 0.000517 | 0.0148 | 1.795 | 1.909 | 1.064 | 88.2 | 18.96 |
| tt_m20 | 584.9 | 7.72e-15 | 36.1 | 30.0 | 3.16e-05 | 0.000473 | 0.09657 | 0.1026 | 1.062 | 64.0 | 18.98 |
| tt_85 | 596.0 | 2.58e-12 | 25.3 | 22.5 | 0.0112 | 0.717 | 23.82 | 25.42 | 1.067 | 108.8 | 18.88 |
| ff_m20 | 602.9 | 2.17e-14 | 36.1 | 30.0 | 0.000439 | 0.000167 | 0.2745 | 0.2883 | 1.050 | 99.0 | 19.06 |
| ff_85 | 625.4 | 5.53e-12 | 25.2 | 22.6 | 0.056 | 0.409 | 46.35 | 48.94 | 1.056 | 134.2 | 18.89 |
| ss_m20 | 563.6 | 2.67e-15 | 36.1 | 30.0 | 2.18e-06 | 0.00137 | 0.03303 | 0.03544 | 1.073 | 33.5 | 18.87 |
| ss_85 | 566.3 | 1.18e-12 | 25.4 | 22.5 | 0.00193 | 1.12 | 21.1 | 22.8 | 1.081 | 83.4 | 18.83 |
| fs_m20 | 656.7 | 2.26e-15 | 36.2 | 30.0 | 0.0583 | 0.00159 | 0.03101 | 0.03335 | 1.075 | 98.7 | 18.84 |
| fs_85 | 678.9 | 1.09e-12 | 25.4 | 22.5 | 1.37 | 2.13 | 25.57 | 27.79 | 1.087 | 132.8 | 18.54 |
| sf_m20 | 511.4 | 2.62e-14 | 36.1 | 30.0 | 1.84e-08 | 0.000142 | 0.3317 | 0.3475 | 1.048 | 32.7 | 19.07 |
| sf_85 | 540.1 | 6.1e-12 | 25.2 | 22.5 | 4.49e-05 | 0.361 | 47.98 | 50.51 | 1.053 | 84.5 | 19.07 |

The current budget of node in at the same points, with MN2's p-well junction tied to out at 3 times the card of record. Currents are in A, and the p-well junction's is positive into in. The junctions of MN3's drain, MN2's drain to its own p-well and MP2's source are drawn by the device models, and the p-well junction is added in every deck. Conductances are in S: gm of MN2, whose source is in, gds of MN3, gm + gds of MP2, and the p-well junction's own conductance. At the hot corners the p-well junction sees only Vout - Vin in reverse and saturates once that passes a few U_T, so its current counts as well as its conductance.

| corner | Vout - Vin (mV) | MN3 | MN2 | MP2 channel | MN3 drain | MN2 drain | MP2 source | p-well | p-well share | gm MN2 | gds MN3 | MP2 | p-well |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 49.0 | 1.72e-13 | 1.71e-13 | 8.87e-17 | 6.68e-16 | 6.69e-16 | 1.02e-16 | 1.1e-15 | 0.00642 | 5.19e-12 | 4.42e-14 | 2.63e-15 | 8.26e-15 |
| tt_m20 | 48.9 | 7.72e-15 | 7.71e-15 | 2.44e-19 | 1.23e-18 | 1.35e-18 | 7.64e-19 | 3.1e-19 | 4.01e-05 | 2.79e-13 | 2.3e-15 | 8.58e-18 | 2.58e-18 |
| tt_85 | 23.9 | 2.58e-12 | 1.35e-12 | 2.88e-14 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.21e-12 | 0.47 | 3.42e-11 | 5.67e-13 | 7.1e-13 | 3.47e-11 |
| ff_m20 | 49.3 | 2.17e-14 | 2.17e-14 | 9.53e-18 | 1.24e-18 | 1.34e-18 | 7.47e-19 | 3.11e-19 | 1.43e-05 | 7.85e-13 | 6.44e-15 | 3.35e-16 | 2.56e-18 |
| ff_85 | 38.6 | 5.53e-12 | 4.16e-12 | 3.1e-13 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.62e-12 | 0.294 | 1.05e-10 | 1.21e-12 | 7.52e-12 | 2.23e-11 |
| ss_m20 | 48.5 | 2.67e-15 | 2.66e-15 | 5.82e-21 | 1.2e-18 | 1.37e-18 | 7.85e-19 | 3.09e-19 | 0.000115 | 9.63e-14 | 8.03e-16 | 2.05e-19 | 2.61e-18 |
| ss_85 | 11.3 | 1.18e-12 | 4.48e-13 | 2.27e-15 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 6.81e-13 | 0.579 | 1.14e-11 | 2.6e-13 | 5.64e-14 | 5.06e-11 |
| fs_m20 | 51.5 | 2.26e-15 | 2.38e-15 | 1.32e-16 | 1.29e-18 | 1.28e-18 | 6.95e-19 | 3.16e-19 | 0.00014 | 8.62e-14 | 6.6e-16 | 4.6e-15 | 2.42e-18 |
| fs_85 | 41.0 | 1.09e-12 | 8.5e-13 | 1.49e-12 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.68e-12 | 1.54 | 2.16e-11 | 2.35e-13 | 3.51e-11 | 2.07e-11 |
| sf_m20 | 47.8 | 2.62e-14 | 2.62e-14 | 4.82e-22 | 1.15e-18 | 1.43e-18 | 8.37e-19 | 3.07e-19 | 1.17e-05 | 9.48e-13 | 8.02e-15 | 1.71e-20 | 2.66e-18 |
| sf_85 | 36.1 | 6.1e-12 | 4.49e-12 | 2.74e-16 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.57e-12 | 0.257 | 1.13e-10 | 1.37e-12 | 6.83e-15 | 2.4e-11 |

From the kit's mismatch parameters, the threshold of MN3 at 0.42/8.0 um has a sigma of 2.98 mV, so 3 sigma is 8.9 mV. At sf_85, the worst hot corner, MN3 runs at gm/ID = 25.2 1/V, and a threshold 3 sigma low raises its current and f_L 1.25 times, from 48.0 Hz to 60.1 Hz. MN2 has the same size, and 3 sigma of its threshold moves Vout by 8.9 mV without changing f_L. Step 4 holds THD at 3 sigma of both.

## Step 4: C_IN and the f_L ceiling

Written by `fesgate size specs/spike.tcl`. THD is Equation 1 of the PFGA paper (Section 6) up to the third harmonic, from the fundamental and harmonics of a transient at 1000 Hz over 10 whole cycles after 20 cycles of settling, as in the thd testbench. The sweep below is the study of Table 3 of the paper, at sf_85, the hot corner of the worst case below. C_IN and C_F are ideal capacitors at the ratio of 10, the devices and V_B are those of sizing.tcl, and the source amplitude is fixed at 5.713 mV, the one that gives about 102.5 mVpp out in the design.

| C_IN (pF) | C_F (fF) | f_L (Hz) | fundamental (mVpp) | second (uV) | third (uV) | THD (%) |
|---|---|---|---|---|---|---|
| 0.01 | 1 | 831.1 | 3.33 | 4.16 | 0.04 | 0.250 |
| 0.02 | 2 | 796.5 | 6.51 | 15.34 | 0.25 | 0.471 |
| 0.05 | 5 | 719.3 | 15.19 | 75.34 | 2.86 | 0.993 |
| 0.1 | 10 | 612.1 | 27.17 | 205.36 | 14.14 | 1.515 |
| 0.2 | 20 | 474.7 | 44.44 | 415.05 | 48.47 | 1.881 |
| 0.5 | 50 | 283.5 | 70.33 | 575.91 | 116.58 | 1.671 |
| 1 | 100 | 169.3 | 86.15 | 484.75 | 129.97 | 1.165 |
| 2 | 200 | 93.8 | 96.46 | 320.80 | 102.24 | 0.698 |
| 5 | 500 | 39.93 | 103.55 | 152.66 | 54.55 | 0.313 |
| 10 | 1000 | 20.49 | 106.04 | 84.81 | 30.14 | 0.170 |
| 20 | 2000 | 10.38 | 107.26 | 57.52 | 18.18 | 0.112 |

THD rises to 1.88 % at C_IN = 0.2 pF, where f_L is 475 Hz, and falls beyond it, as f_L moves below the tone and the feedback's low-pass removes the buffer's current from node in.

With the design's own capacitors (20 and 2 MIM units of 10.0 x 10.0 um) at the same corner and amplitude, f_L is 48.1 Hz and THD against the tone is:

| tone (Hz) | fundamental (mVpp) | THD (%) |
|---|---|---|
| 10 | 20.98 | 3.669 |
| 20 | 39.32 | 5.425 |
| 50 | 72.26 | 5.070 |
| 100 | 90.75 | 3.284 |
| 200 | 99.07 | 1.801 |
| 300 | 101.00 | 1.224 |
| 500 | 102.05 | 0.743 |
| 1000 | 102.50 | 0.373 |

The THD peak lies at 20 Hz, below the band's lower edge of 300 Hz.

At the test level, with the source set for about 102.5 mVpp out as in the thd testbench, THD of the design's sizes at the hot corners and at V_B near its own is, as THD (%) at f_L (Hz):

| corner | V_B = 0.030 V | V_B = 0.040 V | V_B = 0.050 V | V_B = 0.060 V | V_B = 0.070 V |
|---|---|---|---|---|---|
| tt_85 | 0.194 at 26.8 | 0.142 at 25.0 | 0.089 at 23.9 | 0.094 at 24.2 | 0.187 at 27.4 |
| ff_85 | 0.163 at 40.2 | 0.224 at 42.0 | 0.344 at 46.6 | 0.515 at 55.2 | 0.739 at 68.7 |
| ss_85 | 0.282 at 24.5 | 0.255 at 23.1 | 0.221 at 21.2 | 0.177 at 19.1 | 0.121 at 16.9 |
| fs_85 | 0.413 at 27.6 | 0.412 at 26.7 | 0.413 at 25.6 | 0.419 at 24.5 | 0.433 at 23.6 |
| sf_85 | 0.136 at 39.3 | 0.223 at 42.0 | 0.373 at 48.1 | 0.574 at 59.1 | 0.829 at 75.5 |

Each hot corner is then run with the MIM capacitors at the kit's nominal and low corners, and each of those with MN3's threshold 3 sigma low (8.93 mV, as a higher gate) and MN2's 3 sigma high or low (8.93 mV, a source in series with its gate). With the capacitors low MN3's threshold is also taken 3 sigma high, with MN2's either way. The worst of the 40 cases at each V_B:

| V_B (V) | worst case THD (%) | case | worst hot f_L, nominal (Hz) | meets 0.8 % |
|---|---|---|---|---|
| 0.030 | 0.433 | fs_85, capacitors low, MN3 high and MN2 high | 40.2 | yes |
| 0.040 | 0.430 | fs_85, capacitors low, MN3 high and MN2 high | 42.0 | yes |
| 0.050 | 0.632 | sf_85, capacitors low, MN3 low and MN2 high | 48.1 | yes |
| 0.060 | 0.914 | sf_85, capacitors low, MN3 low and MN2 high | 59.1 | no |
| 0.070 | 1.269 | sf_85, capacitors low, MN3 low and MN2 high | 75.5 | no |

The highest V_B whose worst case meets 0.8 of the THD limit is 0.050 V, and its worst hot f_L gives the ceiling of 48.2 Hz.

Each pass runs step 3 at the ceiling and C_F it is given, then step 4 on the sizes taken. Step 4 takes the f_L ceiling from the THD search above, and it then runs every count of C_F units at the highest V_B that meets that ceiling at every hot corner and takes the smallest count at which MN3 stays in weak inversion, the junction currents at node in are at most 0.1 of MN3's at every corner below 85 C, and f_H stays above 7000 Hz at every corner. The loop ends when step 4 gives back the ceiling and the count that step 3 used, or after 3 passes.

| pass | ceiling used (Hz) | C_F units used | MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst case THD (%) | ceiling found (Hz) | C_F units found | V_B found (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 48.2 | 2 | 8.0 | 20.0 | 0.050 | 0.632 | 48.2 | 2 | 0.050 |

The loop settled. The count scan of the last pass, at its ceiling of 48.2 Hz:

| C_F units | C_IN (pF) | V_B (V) | worst hot f_L (Hz) | worst MP2 share | worst junction share | worst junction share below the hot corners | least f_H (kHz) | passes |
|---|---|---|---|---|---|---|---|---|
| 1 | 2.06 | none | 79.2 at V_B = 0 | | | | | no |
| 2 | 4.12 | 0.050 | 48.1 (sf_85) | 1.37 (fs_85) | 2.13 (fs_85) | 0.0148 (tt_27) | 32.6 (sf_m20) | yes, taken |
| 3 | 6.18 | 0.060 | 39.9 (sf_85) | 0.966 (fs_85) | 1.71 (fs_85) | 0.0112 (tt_27) | 28.5 (sf_m20) | yes |
| 4 | 8.24 | 0.070 | 38.7 (sf_85) | 0.657 (fs_85) | 1.38 (fs_85) | 0.00843 (tt_27) | 25.6 (sf_m20) | yes |
| 6 | 12.36 | 0.090 | 44.7 (sf_85) | 0.264 (fs_85) | 0.9 (fs_85) | 0.00469 (tt_27) | 21.1 (sf_m20) | yes |
| 8 | 16.48 | 0.100 | 44.1 (sf_85) | 0.155 (fs_85) | 0.723 (fs_85) | 0.00348 (tt_27) | 17.9 (sf_m20) | yes |
| 12 | 24.73 | 0.110 | 38.4 (sf_85) | 0.0881 (fs_85) | 0.576 (fs_85) | 0.00258 (tt_27) | 13.8 (sf_m20) | yes |
| 16 | 32.97 | 0.120 | 37.5 (sf_85) | 0.0496 (fs_85) | 0.455 (fs_85) | 0.00191 (tt_27) | 11.0 (sf_m20) | yes |

## The p-well junction at node in

Written by `fesgate size specs/spike.tcl`. MN2's isolated p-well is node in, and its junction to the deep n-well leaks into it. The card of record is the kit's generic isolated p-well card with rs = 0 (models/pw2dn.spice), and the sizing holds every row with its js and jsw at 3 times. The 20 V pfet's drain card (models/pw2dn_pfet_20v0.spice), with 150 times the js and an eg of 0.65 eV, is the pessimistic bound. The island is predicted from MN2's size with the geometry that layout/core.tcl draws, as a tap ring of (L + 1.6) by (W + 1.43) um and a p-well 0.62 um past it on every side.

Each option below takes the highest V_B at which f_L meets the ceiling of 48.2 Hz at every hot corner with the junction at 3 times the card of record, and is then run at that V_B at every corner with each card. Bias is the worst |Vout - VDD/2|, f_L the worst at the hot corners, f_H the least and gain the range of the .ac peak, all over every corner at nominal capacitors. THD is the worst at the hot corners with the capacitors low, with no mismatch and with MN3's and MN2's thresholds 3 sigma in both directions. The margin is the least distance to a limit as a fraction of that limit, or of the gain window for the gain. MIM area counts the drawn plates.

| option | tie | MN2 W/L (um) | C_F units | MIM area (um2) | V_B (V) | card | bias (mV) | THD (%) | f_L (Hz) | f_H (kHz) | gain (dB) | p-well current at tt_85 (A) | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vdd_same_u2 | vdd | 0.42/8.0 | 2 | 2266 | 0.050 | g1 | 94.7 | not run | 48.4 | 31.0 | 19.08 to 19.40 | 7.89e-13 |  |
| vdd_same_u2 | vdd | 0.42/8.0 | 2 | 2266 | 0.050 | g3 | 288.8 | 0.697 | 34.9 | 31.0 | 19.16 to 19.40 | 2.37e-12 | -0.925 |
| vdd_same_u2 | vdd | 0.42/8.0 | 2 | 2266 | 0.050 | b20v0 | 349.5 | not run | 46.9 | 31.9 | 18.91 to 19.40 | 6.38e-12 |  |
| vdd_same_u4 | vdd | 0.42/8.0 | 4 | 4533 | 0.070 | g1 | 106.7 | not run | 42.8 | 25.4 | 19.12 to 19.48 | 7.89e-13 |  |
| vdd_same_u4 | vdd | 0.42/8.0 | 4 | 4533 | 0.070 | g3 | 248.2 | 0.682 | 35.6 | 25.4 | 19.21 to 19.48 | 2.37e-12 | -0.655 |
| vdd_same_u4 | vdd | 0.42/8.0 | 4 | 4533 | 0.070 | b20v0 | 342.7 | not run | 21.1 | 25.4 | 19.10 to 19.48 | 6.38e-12 |  |
| vdd_l2p0_u2 | vdd | 0.42/2.0 | 2 | 2266 | 0.040 | g1 | 127.3 | not run | 50.5 | 31.7 | 19.23 to 19.50 | 3.93e-13 |  |
| vdd_l2p0_u2 | vdd | 0.42/2.0 | 2 | 2266 | 0.040 | g3 | 233.5 | 0.657 | 45.6 | 31.7 | 19.25 to 19.50 | 1.18e-12 | -0.557 |
| vdd_l2p0_u2 | vdd | 0.42/2.0 | 2 | 2266 | 0.040 | b20v0 | 314.0 | not run | 36.5 | 31.7 | 19.25 to 19.49 | 3.13e-12 |  |
| vdd_l2p0_u4 | vdd | 0.42/2.0 | 4 | 4533 | 0.070 | g1 | 97.8 | not run | 45.8 | 25.3 | 19.25 to 19.53 | 3.93e-13 |  |
| vdd_l2p0_u4 | vdd | 0.42/2.0 | 4 | 4533 | 0.070 | g3 | 97.8 | 0.791 | 42.0 | 25.3 | 19.27 to 19.53 | 1.18e-12 | 0.209 |
| vdd_l2p0_u4 | vdd | 0.42/2.0 | 4 | 4533 | 0.070 | b20v0 | 288.5 | not run | 33.5 | 25.3 | 19.32 to 19.53 | 3.13e-12 |  |
| out_same_u2 | out | 0.42/8.0 | 2 | 2266 | 0.050 | g1 | 97.0 | 0.854 | 50.5 | 32.6 | 18.50 to 19.07 | 5.48e-13 | 0.146 |
| out_same_u2 | out | 0.42/8.0 | 2 | 2266 | 0.050 | g3 | 88.6 | 0.632 | 48.1 | 32.6 | 18.54 to 19.07 | 1.21e-12 | 0.317 | taken
| out_same_u2 | out | 0.42/8.0 | 2 | 2266 | 0.050 | b20v0 | 89.2 | 0.953 | 62.1 | 32.0 | 18.77 to 19.04 | 1.63e-12 | 0.047 |
| out_same_u4 | out | 0.42/8.0 | 4 | 4533 | 0.070 | g1 | 108.2 | not run | 43.1 | 25.6 | 18.83 to 19.31 | 6.68e-13 |  |
| out_same_u4 | out | 0.42/8.0 | 4 | 4533 | 0.070 | g3 | 88.6 | 0.656 | 38.7 | 25.6 | 18.89 to 19.31 | 1.8e-12 | 0.264 |
| out_same_u4 | out | 0.42/8.0 | 4 | 4533 | 0.070 | b20v0 | 72.1 | not run | 33.8 | 25.6 | 19.05 to 19.29 | 3e-12 |  |
| out_l2p0_u2 | out | 0.42/2.0 | 2 | 2266 | none | | | | 58.8 at V_B = 0 | | | | |
| out_l2p0_u4 | out | 0.42/2.0 | 4 | 4533 | 0.060 | g1 | 107.7 | not run | 38.1 | 25.4 | 19.10 to 19.44 | 1.4e-13 |  |
| out_l2p0_u4 | out | 0.42/2.0 | 4 | 4533 | 0.060 | g3 | 107.7 | 0.576 | 40.0 | 25.4 | 19.12 to 19.44 | 3.55e-13 | 0.235 |
| out_l2p0_u4 | out | 0.42/2.0 | 4 | 4533 | 0.060 | b20v0 | 107.8 | not run | 47.2 | 25.4 | 19.19 to 19.42 | 6.55e-13 |  |

The cards are g1 (the card of record), g3 (3 times its js and jsw) and b20v0 (the pfet_20v0 card). The p-well current is positive into node in. THD, and with it the margin, is run at the other cards for the option taken only.

The option taken is out_same_u2: the deep n-well tied to out, MN2 at 0.42/8.0 um and 2 units of C_F, with a margin of 0.317 at 3 times the card of record.

Its rows against the leakage of the card of record, at the same V_B:

| js and jsw (x) | bias (mV) | THD (%) | f_L (Hz) | f_H (kHz) | gain (dB) |
|---|---|---|---|---|---|
| 1 | 97.0 (fs_85) | 0.854 (sf_85, MN3 high, MN2 high) | 50.5 (sf_85) | 32.6 | 18.50 to 19.07 |
| 3 | 88.6 (sf_m20) | 0.632 (sf_85, MN3 high, MN2 high) | 48.1 (sf_85) | 32.6 | 18.54 to 19.07 |
| 5 | 88.6 (sf_m20) | 0.539 (ss_85, MN3 low, MN2 low) | 50.4 (sf_85) | 32.6 | 18.56 to 19.07 |
| 10 | 88.6 (sf_m20) | 1.175 (ss_85, MN3 low, MN2 low) | 76.1 (ss_85) | 32.6 | 18.58 to 19.07 |
| 30 | 89.8 (sf_85) | 3.685 (ss_85, MN3 low, MN2 low) | 236.7 (ss_85) | 32.6 | 18.60 to 19.07 |
| 100 | 94.1 (sf_85) | 11.194 (ss_85, MN3 low, MN2 high) | 791.3 (tt_85) | 32.6 | 18.59 to 19.07 |

| row | first fails at (x) |
|---|---|
| bias | beyond 100 |
| thd | 10 |
| f_low | 100 |
| f_high | beyond 100 |
| gain | beyond 100 |
