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

Written by `fesgate size specs/spike.tcl`. MN1 is swept with MP1 fixed, on the schematic netlist pfga_core.spice with the sizes and V_B = 0.010 V that step 3 takes. Step 2 runs once before step 3 and once after it, and this is the second run. Each corner takes two ngspice processes, one for the inverter curves of every width and one for the buffer curves at V_B and at V_B = 0. The buffer curve is where the current into a forced node in crosses zero, and the bias point is solved from the two curves. The smallest width whose worst offset over the corners lies within 5 mV of the least one seen is taken.

Vout in mV at the solved bias point:

| W of MN1 (um) | tt_27 | tt_m20 | tt_85 | ff_m20 | ff_85 | ss_m20 | ss_85 | fs_m20 | fs_85 | sf_m20 | sf_85 | worst offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 619.6 | 588.5 | 659.9 | 612.8 | 692.5 | 563.3 | 630.8 | 691.0 | 799.7 | 504.1 | 573.6 | 199.7 |
| 0.75 | 597.7 | 572.0 | 630.6 | 594.7 | 660.5 | 547.7 | 603.5 | 667.4 | 760.7 | 492.0 | 550.7 | 160.7 |
| 1.0 | 582.8 | 561.0 | 610.6 | 581.9 | 637.9 | 537.8 | 585.8 | 651.7 | 734.4 | 483.7 | 535.1 | 134.4 |
| 1.5 | 561.1 | 545.1 | 581.4 | 563.3 | 604.9 | 523.8 | 559.7 | 629.3 | 696.3 | 471.6 | 511.6 | 128.4 |
| 2.0 | 546.8 | 534.6 | 562.1 | 550.8 | 583.0 | 514.7 | 542.8 | 614.7 | 671.6 | 463.5 | 496.0 | 136.5 |
| 3.0 | 527.9 | 520.5 | 536.8 | 534.1 | 554.0 | 502.7 | 520.6 | 595.7 | 639.3 | 452.4 | 475.2 | 147.6 |
| 4.0 | 513.7 | 509.5 | 518.7 | 521.5 | 533.7 | 493.1 | 504.3 | 581.5 | 617.1 | 443.5 | 459.7 | 156.5 |
| 6.0 | 493.2 | 493.2 | 492.5 | 502.9 | 504.3 | 478.8 | 480.9 | 561.0 | 585.3 | 429.9 | 437.1 | 170.1 |
| 8.0 | 479.7 | 482.4 | 475.4 | 490.7 | 485.2 | 469.3 | 465.5 | 547.8 | 564.7 | 420.8 | 422.3 | 179.2 |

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

Vout falls with the width at every corner. Averaged over the corners, a doubling of the width lowers Vout by 38.4 mV from 1.0 to 2.0 um, 34.9 mV from 2.0 to 4.0 um, 35.7 mV from 4.0 to 8.0 um.

The width taken is 1.5 um. The planted fault nmos_half_width halves W/L of MN1 by doubling its length. That moves Vout by the shift below, against the margin left to the 150 mV bias limit at that corner.

| corner | Vout (mV) | shift at 2L (mV) | margin (mV) | caught |
|---|---|---|---|---|
| tt_27 | 561.1 | +29.9 | 111.1 | no |
| tt_m20 | 545.1 | +21.3 | 95.1 | no |
| tt_85 | 581.4 | +41.5 | 131.4 | no |
| ff_m20 | 563.3 | +27.5 | 113.3 | no |
| ff_85 | 604.9 | +50.6 | 145.1 | no |
| ss_m20 | 523.8 | +16.6 | 73.8 | no |
| ss_85 | 559.7 | +33.8 | 109.7 | no |
| fs_m20 | 629.3 | +29.6 | 120.7 | no |
| fs_85 | 696.3 | +53.7 | 53.7 | yes |
| sf_m20 | 471.6 | +16.6 | 21.6 | no |
| sf_85 | 511.6 | +33.5 | 61.6 | no |

The doubled length leaves the bias row at 1 of 11 corners at schematic level.

With V_B = 0 MN3 is off and the buffer alone sets the point, as in Figure 4b of the PFGA paper.
The point and its offsets from VDD/2 (Section 4) are below, or the solver's reason where it
refused the curves:

| corner | Vin (mV) | Vout (mV) | input offset (mV) | output offset (mV) |
|---|---|---|---|---|
| tt_27 | 551.8 | 551.3 | 48.2 | 48.7 |
| tt_m20 | 536.2 | 535.2 | 63.8 | 64.8 |
| tt_85 | 572.2 | 571.9 | 27.8 | 28.1 |
| ff_m20 | 553.9 | 553.5 | 46.1 | 46.5 |
| ff_85 | 587.0 | 598.6 | 13.0 | 1.4 |
| ss_m20 | 515.3 | 513.9 | 84.7 | 86.1 |
| ss_85 | 555.1 | 548.5 | 44.9 | 51.5 |
| fs_m20 | 605.4 | 625.5 | 5.4 | 25.5 |
| fs_85 | 637.8 | 694.8 | 37.8 | 94.8 |
| sf_m20 | 463.9 | 461.7 | 136.1 | 138.3 |
| sf_85 | 504.2 | 501.4 | 95.8 | 98.6 |

## Step 3: MN3, MN2, MP2 and V_B

Written by `fesgate size specs/spike.tcl`. Each candidate takes MN2 and MN3 at one length and width 0.42 um, so that Vout - Vin keeps close to V_B, with MP2 at one of its lengths. At the hot corners (tt_85, ff_85, ss_85, fs_85, sf_85) V_B is stepped from 0 to 0.2 V by 10 mV with an .op and an .ac of the schematic top cell at each step, and the highest V_B is kept at which f_L meets the ceiling of 53 Hz at every hot corner. Step 4 sets the ceiling from THD, with 3 sigma of MN3's and MN2's mismatch and the capacitors at their low corner, and the two steps repeat until it settles. Each candidate is then run at its V_B at every corner. MN3 must stay in weak inversion, with gm/ID at least 0.8 of the step 1 value at V_GS - V_th = -0.1 V for its length. MP2's channel current and the junction currents at node in (drain of MN3, drain of MN2 to its p-well, source of MP2) must each be at most 0.1 of MN3's current. For each length of MN2 and MN3 the shortest MP2 that passes the first two checks is kept, and of those the highest V_B is taken.

| MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst hot f_L (Hz) | least gm/ID share | worst MP2 share | worst junction share |
|---|---|---|---|---|---|---|
| 0.5 | 2.0 | none | 579.3 at V_B = 0 | | | |
| 0.5 | 4.0 | none | 403.0 at V_B = 0 | | | |
| 0.5 | 8.0 | none | 343.2 at V_B = 0 | | | |
| 0.5 | 20.0 | none | 343.1 at V_B = 0 | | | |
| 1.0 | 2.0 | none | 454.2 at V_B = 0 | | | |
| 1.0 | 4.0 | none | 302.2 at V_B = 0 | | | |
| 1.0 | 8.0 | none | 233.4 at V_B = 0 | | | |
| 1.0 | 20.0 | none | 204.2 at V_B = 0 | | | |
| 2.0 | 2.0 | none | 320.6 at V_B = 0 | | | |
| 2.0 | 4.0 | none | 205.2 at V_B = 0 | | | |
| 2.0 | 8.0 | none | 149.8 at V_B = 0 | | | |
| 2.0 | 20.0 | none | 111.5 at V_B = 0 | | | |
| 4.0 | 2.0 | none | 235.6 at V_B = 0 | | | |
| 4.0 | 4.0 | none | 147.3 at V_B = 0 | | | |
| 4.0 | 8.0 | none | 103.1 at V_B = 0 | | | |
| 4.0 | 20.0 | none | 71.5 at V_B = 0 | | | |
| 8.0 | 2.0 | none | 175.5 at V_B = 0 | | | |
| 8.0 | 4.0 | none | 108.9 at V_B = 0 | | | |
| 8.0 | 8.0 | none | 73.8 at V_B = 0 | | | |
| 8.0 | 20.0 | 0.010 | 52.9 (ff_85) | 1.12 (ff_85) | 2.51 (fs_85) | 1.63 (fs_85) | taken

The candidate taken has MN2 and MN3 at 0.42/8.0 um, MP2 at 0.42/20.0 um and V_B = 0.010 V. The check on MP2's channel current misses: it is 2.51 of MN3's current at fs_85 against 0.1. The check on the junction current at node in misses: it is 1.63 of MN3's current at fs_85 against 0.1. No MP2 in the kit's lvt range, up to 20.0 um long, passes the MP2 check with the present C_F. A larger C_F lets MN3 carry more current for the same f_L, which helps both checks. Step 4 chooses C_F, and its count scan shows the shares at each count.

Step 2 then ran again at this V_B. With the sizes in sizing.tcl, at every corner:

| corner | Vout (mV) | I_MN3 (A) | gm/ID of MN3 (1/V) | step 1 gm/ID (1/V) | MP2 share | junction share | f_L .ac (Hz) | f_L predicted (Hz) | ratio | f_H (kHz) | gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 561.1 | 5.08e-14 | 30.5 | 26.3 | 0.00566 | 0.0283 | 1.115 | 1.148 | 1.030 | 96.4 | 19.25 |
| tt_m20 | 545.1 | 1.82e-15 | 36.2 | 30.0 | 0.000548 | 0.00184 | 0.04697 | 0.04838 | 1.030 | 70.3 | 19.25 |
| tt_85 | 581.4 | 9.35e-13 | 25.4 | 22.5 | 0.0443 | 0.682 | 17.46 | 17.98 | 1.030 | 118.5 | 19.20 |
| ff_m20 | 563.3 | 5.12e-15 | 36.1 | 30.0 | 0.00754 | 0.000649 | 0.134 | 0.138 | 1.030 | 109.0 | 19.25 |
| ff_85 | 604.9 | 2.01e-12 | 25.4 | 22.6 | 0.254 | 0.317 | 52.68 | 54.46 | 1.034 | 146.8 | 19.11 |
| ss_m20 | 523.9 | 6.3e-16 | 36.2 | 30.0 | 3.78e-05 | 0.00534 | 0.01619 | 0.01667 | 1.030 | 36.8 | 19.23 |
| ss_85 | 559.7 | 4.25e-13 | 25.5 | 22.5 | 0.0063 | 1.5 | 6.931 | 7.144 | 1.031 | 90.3 | 19.25 |
| fs_m20 | 629.3 | 5.33e-16 | 36.2 | 30.0 | 0.65 | 0.00615 | 0.03123 | 0.03214 | 1.029 | 106.9 | 19.23 |
| fs_85 | 696.3 | 3.92e-13 | 25.5 | 22.5 | 2.51 | 1.63 | 39.29 | 40.8 | 1.038 | 144.1 | 18.90 |
| sf_m20 | 471.6 | 6.19e-15 | 36.1 | 30.0 | 3.22e-07 | 0.000552 | 0.1591 | 0.1639 | 1.030 | 36.4 | 19.22 |
| sf_85 | 511.6 | 2.22e-12 | 25.3 | 22.5 | 0.000252 | 0.287 | 39.25 | 40.49 | 1.032 | 93.3 | 19.24 |

From the kit's mismatch parameters, the threshold of MN3 at 0.42/8.0 um has a sigma of 2.98 mV, so 3 sigma is 8.9 mV. At ff_85, the worst hot corner, MN3 runs at gm/ID = 25.4 1/V, and a threshold 3 sigma low raises its current and f_L 1.25 times, from 52.7 Hz to 66.1 Hz. MN2 has the same size, and 3 sigma of its threshold moves Vout by 8.9 mV without changing f_L. Step 4 holds THD at 3 sigma of both.

## Step 4: C_IN and the f_L ceiling

Written by `fesgate size specs/spike.tcl`. THD is Equation 1 of the PFGA paper (Section 6) up to the third harmonic, from the fundamental and harmonics of a transient at 1000 Hz over 10 whole cycles after 20 cycles of settling, as in the thd testbench. The sweep below is the study of Table 3 of the paper, at sf_85, the hot corner of the worst case below. C_IN and C_F are ideal capacitors at the ratio of 10, the devices and V_B are those of sizing.tcl, and the source amplitude is fixed at 5.594 mV, the one that gives about 102.5 mVpp out in the design.

| C_IN (pF) | C_F (fF) | f_L (Hz) | fundamental (mVpp) | second (uV) | third (uV) | THD (%) |
|---|---|---|---|---|---|---|
| 0.01 | 1 | 951.3 | 8.89 | 54.84 | 0.92 | 1.234 |
| 0.02 | 2 | 856.3 | 16.76 | 176.94 | 5.35 | 2.112 |
| 0.05 | 5 | 656.2 | 35.36 | 602.92 | 34.85 | 3.416 |
| 0.1 | 10 | 473.2 | 54.91 | 1018.48 | 84.31 | 3.723 |
| 0.2 | 20 | 303 | 74.05 | 1132.31 | 119.80 | 3.075 |
| 0.5 | 50 | 146.1 | 91.47 | 784.34 | 99.52 | 1.729 |
| 1 | 100 | 77.99 | 98.58 | 475.10 | 64.45 | 0.973 |
| 2 | 200 | 40.45 | 102.38 | 263.18 | 36.69 | 0.519 |
| 5 | 500 | 16.59 | 104.68 | 132.02 | 19.20 | 0.255 |
| 10 | 1000 | 8.365 | 105.42 | 96.15 | 23.02 | 0.188 |
| 20 | 2000 | 4.199 | 105.81 | 69.93 | 22.91 | 0.139 |

THD rises to 3.72 % at C_IN = 0.1 pF, where f_L is 473 Hz, and falls beyond it, as f_L moves below the tone and the feedback's low-pass removes the buffer's current from node in.

With the design's own capacitors (10 and 1 MIM units of 10.0 x 10.0 um) at the same corner and amplitude, f_L is 39.3 Hz and THD against the tone is:

| tone (Hz) | fundamental (mVpp) | THD (%) |
|---|---|---|
| 10 | 25.91 | 7.230 |
| 20 | 48.66 | 10.067 |
| 50 | 83.25 | 8.042 |
| 100 | 96.58 | 4.722 |
| 200 | 100.98 | 2.471 |
| 300 | 101.86 | 1.662 |
| 500 | 102.31 | 1.002 |
| 1000 | 102.50 | 0.505 |

The THD peak lies at 20 Hz, below the band's lower edge of 300 Hz.

At the test level, with the source set for about 102.5 mVpp out as in the thd testbench, THD of the design's sizes at the hot corners and at V_B near its own is, as THD (%) at f_L (Hz):

| corner | V_B = 0.000 V | V_B = 0.010 V | V_B = 0.020 V | V_B = 0.030 V |
|---|---|---|---|---|
| tt_85 | 0.199 at 14.2 | 0.240 at 17.6 | 0.292 at 22.1 | 0.364 at 28.2 |
| ff_85 | 0.397 at 47.8 | 0.492 at 52.9 | 0.617 at 60.3 | 0.779 at 71.0 |
| ss_85 | 0.148 at 5.2 | 0.169 at 7.0 | 0.190 at 9.2 | 0.215 at 12.0 |
| fs_85 | 0.542 at 39.1 | 0.553 at 39.3 | 0.569 at 39.7 | 0.590 at 40.5 |
| sf_85 | 0.397 at 30.4 | 0.505 at 39.3 | 0.649 at 50.8 | 0.836 at 65.7 |

Each hot corner is then run with the MIM capacitors at the kit's nominal and low corners, and each of those with MN3's threshold 3 sigma low (8.93 mV, as a higher gate) and MN2's 3 sigma high or low (8.93 mV, a source in series with its gate). The worst of the 30 cases at each V_B:

| V_B (V) | worst case THD (%) | case | worst hot f_L, nominal (Hz) | meets 0.8 % |
|---|---|---|---|---|
| 0.000 | 0.595 | fs_85, capacitors low, MN3 low and MN2 high | 47.8 | yes |
| 0.010 | 0.719 | sf_85, capacitors low, MN3 low and MN2 high | 52.9 | yes |
| 0.020 | 0.927 | sf_85, capacitors low, MN3 low and MN2 high | 60.3 | no |
| 0.030 | 1.193 | sf_85, capacitors low, MN3 low and MN2 high | 71.0 | no |

The highest V_B whose worst case meets 0.8 of the THD limit is 0.010 V, and its worst hot f_L gives the ceiling of 53 Hz.

Each pass runs step 3 at the ceiling and C_F it is given, then step 4 on the sizes taken. Step 4 takes the f_L ceiling from the THD search above, and it then runs every count of C_F units at the highest V_B that meets that ceiling at every hot corner and takes the smallest count at which MN3 stays in weak inversion, the junction currents at node in are at most 0.1 of MN3's at every corner below 85 C, and f_H stays above 7000 Hz at every corner. The loop ends when step 4 gives back the ceiling and the count that step 3 used, or after 3 passes.

| pass | ceiling used (Hz) | C_F units used | MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst case THD (%) | ceiling found (Hz) | C_F units found | V_B found (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 53 | 1 | 8.0 | 20.0 | 0.010 | 0.719 | 53 | 1 | 0.010 |

The loop settled. The count scan of the last pass, at its ceiling of 53 Hz:

| C_F units | C_IN (pF) | V_B (V) | worst hot f_L (Hz) | worst MP2 share | worst junction share | worst junction share below the hot corners | least f_H (kHz) | passes |
|---|---|---|---|---|---|---|---|---|
| 1 | 2.06 | 0.010 | 52.9 (ff_85) | 2.51 (fs_85) | 1.63 (fs_85) | 0.0283 (tt_27) | 36.2 (sf_m20) | yes, taken |
| 2 | 4.12 | 0.040 | 43.7 (ff_85) | 0.974 (fs_85) | 0.757 (fs_85) | 0.0114 (tt_27) | 31.9 (sf_m20) | yes |
| 3 | 6.18 | 0.060 | 48 (sf_85) | 0.475 (fs_85) | 0.456 (fs_85) | 0.00618 (tt_27) | 28.2 (sf_m20) | yes |
| 4 | 8.24 | 0.070 | 46.4 (sf_85) | 0.321 (fs_85) | 0.354 (fs_85) | 0.00456 (tt_27) | 25.4 (sf_m20) | yes |
| 6 | 12.36 | 0.090 | 50.9 (sf_85) | 0.137 (fs_85) | 0.213 (fs_85) | 0.00249 (tt_27) | 21.0 (sf_m20) | yes |
| 8 | 16.48 | 0.100 | 49 (sf_85) | 0.0869 (fs_85) | 0.165 (fs_85) | 0.00184 (tt_27) | 17.0 (sf_m20) | yes |
| 12 | 24.73 | 0.110 | 41.9 (sf_85) | 0.0544 (fs_85) | 0.128 (fs_85) | 0.00136 (tt_27) | 13.8 (sf_m20) | yes |
| 16 | 32.97 | 0.130 | 51.1 (sf_85) | 0.0208 (fs_85) | 0.0776 (fs_85) | 0.00074 (tt_27) | 11.2 (sf_m20) | yes |
