# pfga_spike sizes

Sizing step 2 sets the width of MN1, and step 3 sets the lengths of MN2, MN3 and MP2 and V_B. The
other sizes are starting sizes from the hand calculation below, until step 4 sets the capacitors
and the noise sweep the inverter. The sizes themselves are in sizing.tcl.

| device | kind | W (um) | L (um) | role |
|---|---|---|---|---|
| MN1 | nfet_01v8_lvt | 0.5 | 1.0 | inverter |
| MP1 | pfet_01v8_lvt | 0.42 | 1.0 | inverter |
| MN2 | nfet_01v8_lvt, own p-well in deep n-well | 0.42 | 8.0 | buffer, body on source |
| MP2 | pfet_01v8_lvt | 0.42 | 20.0 | buffer, long against cross-conduction (design review R1) |
| MN3 | nfet_01v8_lvt | 0.42 | 8.0 | R_C in weak inversion, gate at V_B |
| C_IN | 10 units of cap_mim_m3_1, 10 um x 10 um | | | 2.06 pF |
| C_F | 1 unit | | | 206 fF |

V_B is 0.02 V.

## Bias

MN2 and MN3 have the same size and carry the same current, and MN2 has no body effect, so
Vout - Vin is close to V_B. The inverter holds Vin near its switching point V_M, so Vout is close to
V_M + V_B. Where the two devices differ, Vout - Vin is close to V_B + n U_T ln((W/L)_MN3 / (W/L)_MN2),
and a weaker MN3 alone would pull Vout below Vin and turn MP2 on. Step 3 therefore sizes the two
together.

The starting sizes came from a hand calculation for V_B = 0.12 V, where V_M must sit near 0.48 V.
At Vin = 0.48 V the threshold voltages of the kit's models at tt_27 are 0.487 V for MN1 and
-0.416 V for MP1 (one .op of the two devices). MP1 is in strong inversion with 0.30 V of overdrive.
With a mobility-capacitance product of about 50 uA/V2,

    I_P = 0.5 * 50 uA/V2 * (0.42 / 1.0) * 0.304^2 = 0.97 uA

MN1 sits 7 mV below its threshold, so we take the weak-inversion form with n = 1.3 and a product of
about 250 uA/V2,

    I_N = 2 n 250 uA/V2 U_T^2 (3.0 / 1.0) exp(-0.007 / (n U_T)) = 1.30 uA * 0.81 = 1.06 uA

The two currents agree within 10 %, so V_M is close to 0.48 V with MN1 at 3.0/1.0 and MP1 at
0.42/1.0. Step 3 lowers V_B to 0.02 V, and step 2 then narrows MN1 to 0.5 um to raise V_M by about
as much.

Note that in the kit's model sections fs pairs a slow nfet with a fast pfet, and sf the reverse.
In the step 1 tables at 85 C and |V_GS| = 0.6 V, L = 1 um, the nfet carries 1.66 uA/um at fs
against 3.65 uA/um at sf, and the pfet 3.50 uA/um against 0.65 uA/um. V_M is therefore highest
at fs, and so is Vout. The spread of V_M between fs and sf, about 200 mV, is what sets the worst
bias offset, and no width of MN1 narrows it.

## Capacitors

C_IN/C_F is 10, drawn from one 10 um x 10 um unit so that the ratio holds against edge and
process spread. A unit is 2 fF/um2 on the drawn size grown by 0.15 um, or 206 fF.

The midband gain is C_IN/C_F reduced by the finite inverter gain and by the gate capacitance at
`in`, so it lies a little under 20 dB. The upper corner is roughly gm C_F / (2 pi C_IN C_L). At
ss_m20, where the inverter draws about 0.1 uA, this gives about 50 kHz, well above 7 kHz.

## Lower corner

With A large, f_L is close to g_m2 / (2 pi C_F), where g_m2 = I_MN3 / (n U_T). So f_L follows
MN3's current, which spreads over about 2500 times between the hot and the cold corners at one
V_B. Step 3 sizes it at the hot corners against a ceiling of 60 Hz, which THD at 1 kHz sets, and
f_L at the cold corners falls to about 0.02 Hz. The check tables of step 3 show what is left open
at this C_F: at fs_85 MP2 carries more current than MN3, and so do the junctions at node in. A
larger C_F lets MN3 carry more current for the same f_L, and step 4 will choose it.

## Figures after extraction

The signoff run of this change on the extracted layout, with parasitics "rc", gave over the
eleven corners:

| figure | least | greatest | limit |
|---|---|---|---|
| op.vout_offset_mv | 2.1 (ff_85) | 118.5 (sf_m20) | 150 |
| op.idd_ua | 0.091 (ss_m20) | 1.61 (ff_85) | 5 |
| ac.fl_hz | 0.0197 (ss_m20) | 48.8 (ff_85) | 250 |
| ac.fh_hz | 50.0 kHz (ss_m20) | 353 kHz (ff_85) | at least 7 kHz |
| ac.gain_ac_db | 17.07 (fs_85) | 18.16 (ss_85) | |
| ac.fl_pred_ratio | 1.020 (fs_m20) | 1.023 (sf_85) | 1.5 |
| startup.err_mv | 0.004 (sf_85) | 1.20 (ss_m20) | 20 |
| startup.t_settle_ms | 8.0 (fs_85) | 92842 (ss_m20) | 50 (stretch) |
| sigma of op.vout_mv over 40 samples at tt_27 | 7.93 | | 50 (stretch) |

## Step 1: operating point and gm/ID per corner

Written by `fesgate size specs/spike.tcl`. Each device kind at every length in sizing.tcl and every length that step 3 tries is swept at W = 1 um and V_DS = VDD/2, one ngspice process a corner. The full tables are in build/pfga_spike/size/gmid.csv. V_th is the model's at V_GS = VDD/2, and the other columns are read at V_GS - V_th = -0.1, 0 and 0.2 V.

| corner | device | L (um) | V_th (V) | gm/ID at -0.1 V (1/V) | I_D/W at -0.1 V (A/um) | gm/ID at +0.0 V (1/V) | I_D/W at +0.0 V (A/um) | gm/ID at +0.2 V (1/V) | I_D/W at +0.2 V (A/um) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | nfet | 0.50 | 0.531 | 24.1 | 6.92e-08 | 20.4 | 6.54e-07 | 8.9 | 1.12e-05 |
| tt_27 | nfet | 1.00 | 0.494 | 25.2 | 2.92e-08 | 20.9 | 2.97e-07 | 9.0 | 5.32e-06 |
| tt_27 | nfet | 2.00 | 0.466 | 26.4 | 1.35e-08 | 21.1 | 1.47e-07 | 8.9 | 2.58e-06 |
| tt_27 | nfet | 4.00 | 0.445 | 26.3 | 5.06e-09 | 22.0 | 5.74e-08 | 9.2 | 1.16e-06 |
| tt_27 | nfet | 8.00 | 0.438 | 26.3 | 2.48e-09 | 22.0 | 2.82e-08 | 9.2 | 5.75e-07 |
| tt_27 | pfet | 1.00 | 0.381 | 19.0 | 1.23e-08 | 16.1 | 7.12e-08 | 8.9 | 8.43e-07 |
| tt_27 | pfet | 2.00 | 0.411 | 19.3 | 5.5e-09 | 16.5 | 3.32e-08 | 9.1 | 4.18e-07 |
| tt_27 | pfet | 20.00 | 0.422 | 19.7 | 4.56e-10 | 17.0 | 2.88e-09 | 9.2 | 3.85e-08 |
| tt_27 | pfet | 4.00 | 0.407 | 19.6 | 2.37e-09 | 16.8 | 1.47e-08 | 9.2 | 1.92e-07 |
| tt_27 | pfet | 8.00 | 0.422 | 19.7 | 1.15e-09 | 17.0 | 7.24e-09 | 9.2 | 9.66e-08 |
| tt_m20 | nfet | 0.50 | 0.573 | 27.4 | 6.77e-08 | 21.8 | 8.04e-07 | 8.7 | 1.45e-05 |
| tt_m20 | nfet | 1.00 | 0.536 | 28.7 | 2.83e-08 | 22.3 | 3.65e-07 | 8.8 | 6.9e-06 |
| tt_m20 | nfet | 2.00 | 0.508 | 29.6 | 1.24e-08 | 22.5 | 1.68e-07 | 8.9 | 3.27e-06 |
| tt_m20 | nfet | 4.00 | 0.485 | 30.0 | 4.71e-09 | 23.6 | 6.95e-08 | 9.1 | 1.5e-06 |
| tt_m20 | nfet | 8.00 | 0.478 | 30.0 | 2.31e-09 | 23.6 | 3.42e-08 | 9.1 | 7.45e-07 |
| tt_m20 | pfet | 1.00 | 0.476 | 20.3 | 1.06e-08 | 17.7 | 7.13e-08 | 9.2 | 1.02e-06 |
| tt_m20 | pfet | 2.00 | 0.503 | 20.7 | 4.65e-09 | 18.2 | 3.28e-08 | 9.4 | 5.05e-07 |
| tt_m20 | pfet | 20.00 | 0.518 | 21.1 | 3.88e-10 | 18.8 | 2.9e-09 | 9.6 | 4.79e-08 |
| tt_m20 | pfet | 4.00 | 0.499 | 21.0 | 1.97e-09 | 18.6 | 1.44e-08 | 9.5 | 2.33e-07 |
| tt_m20 | pfet | 8.00 | 0.518 | 21.1 | 9.76e-10 | 18.8 | 7.28e-09 | 9.6 | 1.2e-07 |
| tt_85 | nfet | 0.50 | 0.480 | 20.8 | 6.89e-08 | 18.7 | 5.01e-07 | 9.3 | 8.23e-06 |
| tt_85 | nfet | 1.00 | 0.443 | 21.7 | 2.94e-08 | 19.1 | 2.28e-07 | 9.3 | 3.91e-06 |
| tt_85 | nfet | 2.00 | 0.415 | 22.9 | 1.41e-08 | 19.5 | 1.19e-07 | 9.0 | 1.97e-06 |
| tt_85 | nfet | 4.00 | 0.396 | 22.5 | 5.32e-09 | 20.0 | 4.5e-08 | 9.5 | 8.58e-07 |
| tt_85 | nfet | 8.00 | 0.389 | 22.5 | 2.61e-09 | 20.0 | 2.21e-08 | 9.5 | 4.25e-07 |
| tt_85 | pfet | 1.00 | 0.263 | 17.5 | 1.3e-08 | 15.0 | 6.61e-08 | 8.6 | 6.88e-07 |
| tt_85 | pfet | 2.00 | 0.298 | 17.8 | 5.9e-09 | 15.3 | 3.12e-08 | 8.8 | 3.42e-07 |
| tt_85 | pfet | 20.00 | 0.303 | 18.1 | 4.83e-10 | 15.7 | 2.64e-09 | 9.0 | 3.05e-08 |
| tt_85 | pfet | 4.00 | 0.294 | 18.0 | 2.57e-09 | 15.6 | 1.39e-08 | 8.9 | 1.57e-07 |
| tt_85 | pfet | 8.00 | 0.303 | 18.1 | 1.21e-09 | 15.7 | 6.64e-09 | 8.9 | 7.65e-08 |
| ff_m20 | nfet | 0.50 | 0.545 | 27.4 | 7.13e-08 | 21.9 | 8.49e-07 | 8.8 | 1.54e-05 |
| ff_m20 | nfet | 1.00 | 0.511 | 28.7 | 2.98e-08 | 22.3 | 3.85e-07 | 8.9 | 7.32e-06 |
| ff_m20 | nfet | 2.00 | 0.485 | 29.6 | 1.32e-08 | 22.6 | 1.78e-07 | 8.9 | 3.46e-06 |
| ff_m20 | nfet | 4.00 | 0.464 | 30.0 | 4.99e-09 | 23.6 | 7.37e-08 | 9.1 | 1.59e-06 |
| ff_m20 | nfet | 8.00 | 0.457 | 30.0 | 2.45e-09 | 23.6 | 3.62e-08 | 9.2 | 7.89e-07 |
| ff_m20 | pfet | 1.00 | 0.379 | 20.3 | 9.87e-09 | 17.6 | 6.59e-08 | 9.2 | 9.37e-07 |
| ff_m20 | pfet | 2.00 | 0.406 | 20.7 | 4.16e-09 | 18.3 | 2.93e-08 | 9.4 | 4.53e-07 |
| ff_m20 | pfet | 20.00 | 0.425 | 21.1 | 3.5e-10 | 18.8 | 2.61e-09 | 9.6 | 4.32e-08 |
| ff_m20 | pfet | 4.00 | 0.405 | 21.0 | 1.76e-09 | 18.6 | 1.29e-08 | 9.6 | 2.08e-07 |
| ff_m20 | pfet | 8.00 | 0.425 | 21.1 | 8.79e-10 | 18.8 | 6.56e-09 | 9.6 | 1.08e-07 |
| ff_85 | nfet | 0.50 | 0.451 | 20.8 | 7.28e-08 | 18.7 | 5.28e-07 | 9.3 | 8.76e-06 |
| ff_85 | nfet | 1.00 | 0.418 | 21.7 | 3.11e-08 | 19.1 | 2.41e-07 | 9.3 | 4.15e-06 |
| ff_85 | nfet | 2.00 | 0.392 | 22.9 | 1.49e-08 | 19.5 | 1.26e-07 | 9.0 | 2.08e-06 |
| ff_85 | nfet | 4.00 | 0.374 | 22.6 | 5.66e-09 | 20.0 | 4.8e-08 | 9.5 | 9.12e-07 |
| ff_85 | nfet | 8.00 | 0.368 | 22.6 | 2.78e-09 | 20.0 | 2.36e-08 | 9.5 | 4.51e-07 |
| ff_85 | pfet | 1.00 | 0.165 | 17.5 | 1.22e-08 | 15.0 | 6.2e-08 | 8.7 | 6.46e-07 |
| ff_85 | pfet | 2.00 | 0.201 | 17.8 | 5.42e-09 | 15.4 | 2.86e-08 | 8.8 | 3.15e-07 |
| ff_85 | pfet | 20.00 | 0.211 | 18.1 | 4.45e-10 | 15.7 | 2.43e-09 | 9.0 | 2.81e-08 |
| ff_85 | pfet | 4.00 | 0.200 | 18.0 | 2.35e-09 | 15.6 | 1.27e-08 | 8.9 | 1.44e-07 |
| ff_85 | pfet | 8.00 | 0.210 | 18.1 | 1.12e-09 | 15.7 | 6.11e-09 | 9.0 | 7.07e-08 |
| ss_m20 | nfet | 0.50 | 0.602 | 27.4 | 6.42e-08 | 21.8 | 7.58e-07 | 8.7 | 1.36e-05 |
| ss_m20 | nfet | 1.00 | 0.561 | 28.7 | 2.64e-08 | 22.3 | 3.42e-07 | 8.8 | 6.47e-06 |
| ss_m20 | nfet | 2.00 | 0.531 | 29.6 | 1.17e-08 | 22.5 | 1.58e-07 | 8.9 | 3.07e-06 |
| ss_m20 | nfet | 4.00 | 0.506 | 30.0 | 4.41e-09 | 23.6 | 6.52e-08 | 9.1 | 1.41e-06 |
| ss_m20 | nfet | 8.00 | 0.499 | 30.0 | 2.16e-09 | 23.6 | 3.21e-08 | 9.1 | 7.01e-07 |
| ss_m20 | pfet | 1.00 | 0.573 | 20.4 | 1.14e-08 | 17.8 | 7.67e-08 | 9.2 | 1.1e-06 |
| ss_m20 | pfet | 2.00 | 0.599 | 20.7 | 5.17e-09 | 18.2 | 3.64e-08 | 9.3 | 5.56e-07 |
| ss_m20 | pfet | 20.00 | 0.611 | 21.1 | 4.29e-10 | 18.8 | 3.2e-09 | 9.5 | 5.26e-08 |
| ss_m20 | pfet | 4.00 | 0.593 | 20.9 | 2.22e-09 | 18.6 | 1.62e-08 | 9.5 | 2.58e-07 |
| ss_m20 | pfet | 8.00 | 0.612 | 21.1 | 1.08e-09 | 18.8 | 8.06e-09 | 9.5 | 1.32e-07 |
| ss_85 | nfet | 0.50 | 0.508 | 20.8 | 6.53e-08 | 18.6 | 4.75e-07 | 9.2 | 7.72e-06 |
| ss_85 | nfet | 1.00 | 0.467 | 21.7 | 2.77e-08 | 19.1 | 2.15e-07 | 9.3 | 3.68e-06 |
| ss_85 | nfet | 2.00 | 0.437 | 22.9 | 1.33e-08 | 19.5 | 1.12e-07 | 9.0 | 1.86e-06 |
| ss_85 | nfet | 4.00 | 0.417 | 22.5 | 4.97e-09 | 20.0 | 4.2e-08 | 9.5 | 8.04e-07 |
| ss_85 | nfet | 8.00 | 0.410 | 22.5 | 2.45e-09 | 20.0 | 2.07e-08 | 9.5 | 3.99e-07 |
| ss_85 | pfet | 1.00 | 0.359 | 17.6 | 1.37e-08 | 15.0 | 7.03e-08 | 8.6 | 7.29e-07 |
| ss_85 | pfet | 2.00 | 0.394 | 17.8 | 6.41e-09 | 15.3 | 3.38e-08 | 8.8 | 3.69e-07 |
| ss_85 | pfet | 20.00 | 0.395 | 18.1 | 5.22e-10 | 15.7 | 2.85e-09 | 8.9 | 3.28e-08 |
| ss_85 | pfet | 4.00 | 0.388 | 17.9 | 2.79e-09 | 15.6 | 1.5e-08 | 8.9 | 1.7e-07 |
| ss_85 | pfet | 8.00 | 0.396 | 18.1 | 1.31e-09 | 15.7 | 7.16e-09 | 8.9 | 8.23e-08 |
| fs_m20 | nfet | 0.50 | 0.615 | 27.4 | 6.87e-08 | 21.8 | 8.14e-07 | 8.7 | 1.46e-05 |
| fs_m20 | nfet | 1.00 | 0.571 | 28.7 | 2.83e-08 | 22.3 | 3.66e-07 | 8.8 | 6.9e-06 |
| fs_m20 | nfet | 2.00 | 0.540 | 29.6 | 1.24e-08 | 22.5 | 1.68e-07 | 8.9 | 3.25e-06 |
| fs_m20 | nfet | 4.00 | 0.516 | 30.0 | 4.71e-09 | 23.6 | 6.95e-08 | 9.1 | 1.5e-06 |
| fs_m20 | nfet | 8.00 | 0.508 | 30.0 | 2.31e-09 | 23.6 | 3.42e-08 | 9.1 | 7.43e-07 |
| fs_m20 | pfet | 1.00 | 0.303 | 20.3 | 8.01e-09 | 17.7 | 5.37e-08 | 9.2 | 7.69e-07 |
| fs_m20 | pfet | 2.00 | 0.335 | 20.7 | 3.54e-09 | 18.2 | 2.49e-08 | 9.4 | 3.85e-07 |
| fs_m20 | pfet | 20.00 | 0.356 | 21.1 | 2.98e-10 | 18.8 | 2.22e-09 | 9.6 | 3.67e-08 |
| fs_m20 | pfet | 4.00 | 0.334 | 21.0 | 1.5e-09 | 18.6 | 1.09e-08 | 9.6 | 1.76e-07 |
| fs_m20 | pfet | 8.00 | 0.355 | 21.1 | 7.48e-10 | 18.8 | 5.58e-09 | 9.6 | 9.21e-08 |
| fs_85 | nfet | 0.50 | 0.521 | 20.8 | 6.97e-08 | 18.6 | 5.06e-07 | 9.2 | 8.27e-06 |
| fs_85 | nfet | 1.00 | 0.478 | 21.7 | 2.95e-08 | 19.1 | 2.29e-07 | 9.3 | 3.91e-06 |
| fs_85 | nfet | 2.00 | 0.447 | 22.9 | 1.4e-08 | 19.5 | 1.19e-07 | 9.0 | 1.96e-06 |
| fs_85 | nfet | 4.00 | 0.426 | 22.5 | 5.3e-09 | 20.0 | 4.48e-08 | 9.5 | 8.53e-07 |
| fs_85 | nfet | 8.00 | 0.419 | 22.5 | 2.61e-09 | 20.0 | 2.21e-08 | 9.5 | 4.23e-07 |
| fs_85 | pfet | 1.00 | 0.089 | 17.5 | 9.84e-09 | 15.0 | 5.23e-08 | 8.7 | 5.44e-07 |
| fs_85 | pfet | 2.00 | 0.130 | 17.8 | 4.7e-09 | 15.3 | 2.48e-08 | 8.8 | 2.73e-07 |
| fs_85 | pfet | 20.00 | 0.141 | 18.0 | 3.86e-10 | 15.7 | 2.11e-09 | 9.0 | 2.44e-08 |
| fs_85 | pfet | 4.00 | 0.130 | 17.9 | 2.04e-09 | 15.6 | 1.1e-08 | 8.9 | 1.25e-07 |
| fs_85 | pfet | 8.00 | 0.140 | 18.1 | 9.68e-10 | 15.7 | 5.3e-09 | 9.0 | 6.12e-08 |
| sf_m20 | nfet | 0.50 | 0.532 | 27.4 | 6.64e-08 | 21.9 | 7.9e-07 | 8.8 | 1.44e-05 |
| sf_m20 | nfet | 1.00 | 0.501 | 28.7 | 2.78e-08 | 22.3 | 3.61e-07 | 8.9 | 6.88e-06 |
| sf_m20 | nfet | 2.00 | 0.476 | 29.6 | 1.24e-08 | 22.6 | 1.68e-07 | 8.9 | 3.27e-06 |
| sf_m20 | nfet | 4.00 | 0.454 | 30.0 | 4.69e-09 | 23.6 | 6.93e-08 | 9.1 | 1.51e-06 |
| sf_m20 | nfet | 8.00 | 0.448 | 30.0 | 2.3e-09 | 23.6 | 3.41e-08 | 9.2 | 7.46e-07 |
| sf_m20 | pfet | 1.00 | 0.643 | 20.3 | 1.39e-08 | 17.7 | 9.29e-08 | 9.1 | 1.31e-06 |
| sf_m20 | pfet | 2.00 | 0.664 | 20.7 | 6.01e-09 | 18.2 | 4.23e-08 | 9.3 | 6.39e-07 |
| sf_m20 | pfet | 20.00 | 0.674 | 21.1 | 4.99e-10 | 18.8 | 3.71e-09 | 9.4 | 6.02e-08 |
| sf_m20 | pfet | 4.00 | 0.657 | 20.9 | 2.57e-09 | 18.6 | 1.87e-08 | 9.4 | 2.97e-07 |
| sf_m20 | pfet | 8.00 | 0.675 | 21.1 | 1.26e-09 | 18.8 | 9.35e-09 | 9.4 | 1.51e-07 |
| sf_85 | nfet | 0.50 | 0.438 | 20.8 | 6.82e-08 | 18.7 | 4.96e-07 | 9.3 | 8.17e-06 |
| sf_85 | nfet | 1.00 | 0.407 | 21.7 | 2.93e-08 | 19.1 | 2.28e-07 | 9.3 | 3.91e-06 |
| sf_85 | nfet | 2.00 | 0.383 | 22.9 | 1.41e-08 | 19.5 | 1.19e-07 | 9.0 | 1.98e-06 |
| sf_85 | nfet | 4.00 | 0.365 | 22.5 | 5.33e-09 | 20.0 | 4.51e-08 | 9.5 | 8.62e-07 |
| sf_85 | nfet | 8.00 | 0.359 | 22.5 | 2.62e-09 | 20.0 | 2.22e-08 | 9.5 | 4.27e-07 |
| sf_85 | pfet | 1.00 | 0.429 | 17.5 | 1.62e-08 | 15.0 | 8.26e-08 | 8.6 | 8.52e-07 |
| sf_85 | pfet | 2.00 | 0.459 | 17.8 | 7.31e-09 | 15.3 | 3.86e-08 | 8.7 | 4.2e-07 |
| sf_85 | pfet | 20.00 | 0.459 | 18.1 | 5.95e-10 | 15.7 | 3.25e-09 | 8.9 | 3.73e-08 |
| sf_85 | pfet | 4.00 | 0.452 | 17.9 | 3.19e-09 | 15.6 | 1.72e-08 | 8.8 | 1.93e-07 |
| sf_85 | pfet | 8.00 | 0.460 | 18.1 | 1.5e-09 | 15.7 | 8.17e-09 | 8.9 | 9.36e-08 |

## Step 2: width of MN1

Written by `fesgate size specs/spike.tcl`. MN1 is swept with MP1 fixed, on the schematic netlist pfga_core.spice with the sizes and V_B = 0.020 V that step 3 takes. Step 2 runs once before step 3 and once after it, and this is the second run. Each corner takes two ngspice processes, one for the inverter curves of every width and one for the buffer curves at V_B and at V_B = 0. The buffer curve is where the current into a forced node in crosses zero, and the bias point is solved from the two curves. The smallest width whose worst offset over the corners lies within 5 mV of the least one seen is taken.

Vout in mV at the solved bias point:

| W of MN1 (um) | tt_27 | tt_m20 | tt_85 | ff_m20 | ff_85 | ss_m20 | ss_85 | fs_m20 | fs_85 | sf_m20 | sf_85 | worst offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 577.7 | 571.2 | 585.6 | 587.5 | 601.9 | 545.1 | 565.5 | 663.8 | 701.9 | 481.5 | 503.9 | 118.5 |
| 0.75 | 565.4 | 562.4 | 568.5 | 577.5 | 583.1 | 537.6 | 550.4 | 647.7 | 675.6 | 478.1 | 493.8 | 121.9 |
| 1.0 | 556.7 | 556.0 | 556.8 | 569.1 | 569.1 | 532.9 | 540.9 | 637.0 | 658.7 | 474.7 | 486.0 | 125.3 |
| 1.5 | 537.2 | 539.8 | 533.1 | 551.4 | 543.7 | 518.1 | 519.0 | 615.4 | 628.5 | 462.3 | 466.8 | 137.7 |
| 2.0 | 524.5 | 529.2 | 517.6 | 539.7 | 526.9 | 508.7 | 504.7 | 601.7 | 609.2 | 454.1 | 454.0 | 146.0 |
| 3.0 | 507.6 | 515.2 | 497.2 | 524.1 | 504.5 | 496.4 | 486.1 | 583.9 | 584.2 | 443.0 | 436.6 | 163.4 |
| 4.0 | 494.4 | 504.4 | 481.0 | 512.1 | 486.8 | 487.2 | 471.2 | 570.7 | 564.8 | 434.4 | 422.6 | 177.4 |
| 6.0 | 478.9 | 491.0 | 462.8 | 497.2 | 467.3 | 475.5 | 454.3 | 554.4 | 543.3 | 423.4 | 406.5 | 193.5 |
| 8.0 | 469.1 | 482.4 | 451.4 | 487.7 | 455.1 | 468.0 | 443.8 | 544.1 | 530.1 | 416.3 | 396.3 | 203.7 |

V_M in mV, where the inverter curve crosses Vout = Vin:

| W of MN1 (um) | tt_27 | tt_m20 | tt_85 | ff_m20 | ff_85 | ss_m20 | ss_85 | fs_m20 | fs_85 | sf_m20 | sf_85 | |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 558.6 | 552.3 | 567.1 | 568.2 | 577.6 | 526.6 | 550.2 | 633.5 | 642.5 | 464.0 | 486.8 | |
| 0.75 | 546.5 | 543.7 | 550.4 | 558.4 | 559.6 | 519.2 | 535.3 | 618.4 | 618.4 | 460.7 | 476.9 | |
| 1.0 | 538.0 | 537.3 | 538.9 | 550.1 | 546.1 | 514.7 | 526.0 | 608.4 | 602.9 | 457.3 | 469.2 | |
| 1.5 | 518.8 | 521.3 | 515.7 | 532.7 | 521.5 | 500.1 | 504.4 | 587.9 | 575.3 | 445.1 | 450.4 | |
| 2.0 | 506.3 | 510.9 | 500.5 | 521.2 | 505.3 | 490.8 | 490.4 | 574.9 | 557.5 | 437.0 | 437.7 | |
| 3.0 | 489.7 | 497.1 | 480.5 | 505.8 | 483.7 | 478.7 | 472.1 | 558.1 | 534.6 | 426.1 | 420.7 | |
| 4.0 | 476.8 | 486.5 | 464.6 | 494.0 | 466.6 | 469.6 | 457.6 | 545.5 | 516.8 | 417.6 | 406.8 | |
| 6.0 | 461.5 | 473.3 | 446.8 | 479.3 | 447.7 | 458.1 | 441.0 | 530.0 | 497.0 | 406.8 | 391.1 | |
| 8.0 | 451.8 | 464.8 | 435.6 | 470.0 | 435.8 | 450.7 | 430.6 | 520.1 | 484.8 | 399.8 | 381.0 | |

Vout falls with the width at every corner. Averaged over the corners, a doubling of the width lowers Vout by 33.4 mV from 1.0 to 2.0 um, 31.0 mV from 2.0 to 4.0 um, 25.9 mV from 4.0 to 8.0 um.

The width taken is 0.5 um. The planted fault nmos_half_width halves W/L of MN1 by doubling its length, since half the width would lie below the kit's lvt minimum of 0.42 um. That moves Vout by the shift below, against the margin left to the 150 mV bias limit at that corner.

| corner | Vout (mV) | shift at 2L (mV) | margin (mV) | caught |
|---|---|---|---|---|
| tt_27 | 577.7 | +22.3 | 127.7 | no |
| tt_m20 | 571.2 | +14.2 | 121.2 | no |
| tt_85 | 585.6 | +33.1 | 135.6 | no |
| ff_m20 | 587.5 | +21.4 | 137.5 | no |
| ff_85 | 601.9 | +42.0 | 148.1 | no |
| ss_m20 | 545.1 | +9.6 | 95.1 | no |
| ss_85 | 565.5 | +25.5 | 115.5 | no |
| fs_m20 | 663.8 | +19.0 | 86.2 | no |
| fs_85 | 701.9 | +41.6 | 48.1 | no |
| sf_m20 | 481.5 | +12.5 | 31.5 | no |
| sf_85 | 503.9 | +27.6 | 53.9 | no |

The doubled length leaves the bias row at 0 of 11 corners at schematic level.

With V_B = 0 MN3 is off and the buffer alone sets the point, as in Figure 4b of the PFGA paper.
The point and its offsets from VDD/2 (Section 4) are below, or the solver's reason where it
refused the curves:

| corner | Vin (mV) | Vout (mV) | input offset (mV) | output offset (mV) |
|---|---|---|---|---|
| tt_27 | 558.6 | 558.2 | 41.4 | 41.8 |
| tt_m20 | 552.3 | 551.5 | 47.7 | 48.5 |
| tt_85 | 567.1 | 566.6 | 32.9 | 33.4 |
| ff_m20 | 568.2 | 568.2 | 31.8 | 31.8 |
| ff_85 | 577.4 | 588.4 | 22.6 | 11.6 |
| ss_m20 | 526.6 | 525.4 | 73.4 | 74.6 |
| ss_85 | 550.3 | 543.5 | 49.7 | 56.5 |
| fs_m20 | 633.2 | 655.7 | 33.2 | 55.7 |
| fs_85 | 641.1 | 698.5 | 41.1 | 98.5 |
| sf_m20 | 464.0 | 461.8 | 136.0 | 138.2 |
| sf_85 | 486.8 | 483.7 | 113.2 | 116.3 |

## Step 3: MN3, MN2, MP2 and V_B

Written by `fesgate size specs/spike.tcl`. Each candidate takes MN2 and MN3 at one length and width 0.42 um, so that Vout - Vin keeps close to V_B, with MP2 at one of its lengths. At the hot corners (tt_85, ff_85, ss_85, fs_85, sf_85) V_B is stepped from 0 to 0.2 V by 10 mV with an .op and an .ac of the schematic top cell at each step, and the highest V_B is kept at which f_L meets the ceiling of 60 Hz at every hot corner. The ceiling stands until step 4 feeds back its own. It comes from THD at 1 kHz and about 102 mVpp out, which in the runs doc/runs/thd_against_fl.sp and thd_against_fl_ff.sp grew in proportion to f_L and reached 1 % at f_L = 78 Hz at sf_85 and 75 Hz at ff_85. The ceiling leaves room for 3 sigma of MN3's mismatch, given below. Each candidate is then run at its V_B at every corner. MN3 must stay in weak inversion, with gm/ID at least 0.8 of the step 1 value at V_GS - V_th = -0.1 V for its length. MP2's channel current and the junction currents at node in (drain of MN3, drain of MN2 to its p-well, source of MP2) must each be at most 0.1 of MN3's current. For each length of MN2 and MN3 the shortest MP2 that passes the first two checks is kept, and of those the highest V_B is taken.

| MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst hot f_L (Hz) | least gm/ID share | worst MP2 share | worst junction share |
|---|---|---|---|---|---|---|
| 0.5 | 2.0 | none | 507.0 at V_B = 0 | | | |
| 0.5 | 4.0 | none | 358.4 at V_B = 0 | | | |
| 0.5 | 8.0 | none | 313.7 at V_B = 0 | | | |
| 0.5 | 20.0 | none | 313.7 at V_B = 0 | | | |
| 1.0 | 2.0 | none | 395.7 at V_B = 0 | | | |
| 1.0 | 4.0 | none | 266.6 at V_B = 0 | | | |
| 1.0 | 8.0 | none | 206.4 at V_B = 0 | | | |
| 1.0 | 20.0 | none | 188.0 at V_B = 0 | | | |
| 2.0 | 2.0 | none | 281.3 at V_B = 0 | | | |
| 2.0 | 4.0 | none | 180.8 at V_B = 0 | | | |
| 2.0 | 8.0 | none | 132.2 at V_B = 0 | | | |
| 2.0 | 20.0 | none | 98.7 at V_B = 0 | | | |
| 4.0 | 2.0 | none | 204.4 at V_B = 0 | | | |
| 4.0 | 4.0 | none | 128.4 at V_B = 0 | | | |
| 4.0 | 8.0 | none | 91.0 at V_B = 0 | | | |
| 4.0 | 20.0 | none | 62.9 at V_B = 0 | | | |
| 8.0 | 2.0 | none | 152.1 at V_B = 0 | | | |
| 8.0 | 4.0 | none | 94.3 at V_B = 0 | | | |
| 8.0 | 8.0 | none | 64.6 at V_B = 0 | | | |
| 8.0 | 20.0 | 0.020 | 53.6 (ff_85) | 1.12 (ff_85) | 1.87 (fs_85) | 1.26 (fs_85) | taken

The candidate taken has MN2 and MN3 at 0.42/8.0 um, MP2 at 0.42/20.0 um and V_B = 0.020 V. The check on MP2's channel current misses: it is 1.87 of MN3's current at fs_85 against 0.1. The check on the junction current at node in misses: it is 1.26 of MN3's current at fs_85 against 0.1. No MP2 in the kit's lvt range, up to 20.0 um long, passes the MP2 check with the present C_F. A larger C_F lets MN3 carry more current for the same f_L, which helps both checks, and it is step 4's choice.

Step 2 then ran again at this V_B. With the sizes in sizing.tcl, at every corner:

| corner | Vout (mV) | I_MN3 (A) | gm/ID of MN3 (1/V) | step 1 gm/ID (1/V) | MP2 share | junction share | f_L .ac (Hz) | f_L predicted (Hz) | ratio | f_H (kHz) | gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 577.7 | 6.9e-14 | 30.4 | 26.3 | 0.00324 | 0.0208 | 1.395 | 1.428 | 1.024 | 192.2 | 18.49 |
| tt_m20 | 571.2 | 2.62e-15 | 36.1 | 30.0 | 0.000304 | 0.00127 | 0.06268 | 0.06415 | 1.023 | 134.9 | 18.50 |
| tt_85 | 585.6 | 1.2e-12 | 25.4 | 22.5 | 0.0262 | 0.529 | 20.13 | 20.63 | 1.024 | 247.9 | 18.35 |
| ff_m20 | 587.6 | 7.38e-15 | 36.1 | 30.0 | 0.00413 | 0.000449 | 0.177 | 0.1811 | 1.023 | 252.1 | 18.46 |
| ff_85 | 601.9 | 2.58e-12 | 25.3 | 22.6 | 0.158 | 0.247 | 53.27 | 54.59 | 1.025 | 356.2 | 18.04 |
| ss_m20 | 545.1 | 9.07e-16 | 36.2 | 30.0 | 2.02e-05 | 0.0037 | 0.02154 | 0.02204 | 1.023 | 50.4 | 18.45 |
| ss_85 | 565.5 | 5.48e-13 | 25.4 | 22.5 | 0.00361 | 1.16 | 8.475 | 8.687 | 1.025 | 154.7 | 18.52 |
| fs_m20 | 663.9 | 7.71e-16 | 36.2 | 30.0 | 0.443 | 0.00421 | 0.03434 | 0.03512 | 1.023 | 223.3 | 18.44 |
| fs_85 | 701.9 | 5.06e-13 | 25.5 | 22.5 | 1.87 | 1.26 | 34.51 | 35.37 | 1.025 | 334.9 | 17.41 |
| sf_m20 | 481.5 | 8.88e-15 | 36.1 | 30.0 | 1.57e-07 | 0.000385 | 0.2096 | 0.2144 | 1.023 | 60.1 | 18.38 |
| sf_85 | 503.9 | 2.85e-12 | 25.3 | 22.5 | 0.000138 | 0.224 | 46.75 | 47.95 | 1.026 | 178.6 | 18.48 |

From the kit's mismatch parameters, the threshold of MN3 at 0.42/8.0 um has a sigma of 2.98 mV, so 3 sigma is 8.9 mV. At ff_85, the worst hot corner, MN3 runs at gm/ID = 25.3 1/V, and a threshold 3 sigma low raises its current and f_L 1.25 times, from 53.3 Hz to 66.8 Hz. MN2 has the same size, and 3 sigma of its threshold moves Vout by 8.9 mV without changing f_L. Step 4 will hold THD at 3 sigma.
