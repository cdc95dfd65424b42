# pfga_spike starting sizes

These are starting sizes from a short hand calculation. Sizing step 2 below sets the width of MN1,
and steps 3 and 4 will set V_B, MP2 and the capacitors once they are built. The sizes themselves
are in sizing.tcl.

| device | kind | W (um) | L (um) | role |
|---|---|---|---|---|
| MN1 | nfet_01v8_lvt | 3.0 | 1.0 | inverter |
| MP1 | pfet_01v8_lvt | 0.42 | 1.0 | inverter |
| MN2 | nfet_01v8_lvt, own p-well in deep n-well | 0.42 | 0.5 | buffer, body on source |
| MP2 | pfet_01v8_lvt | 0.42 | 2.0 | buffer, long against leakage (design review R1) |
| MN3 | nfet_01v8_lvt | 0.42 | 0.5 | R_C in weak inversion, gate at V_B |
| C_IN | 10 units of cap_mim_m3_1, 10 um x 10 um | | | 2.06 pF |
| C_F | 1 unit | | | 206 fF |

V_B is 0.12 V.

## Bias

MN2 and MN3 have the same size and carry the same current, and MN2 has no body effect, so
Vout - Vin is close to V_B. The inverter holds Vin near its switching point V_M, so Vout is close to
V_M + V_B. For Vout = VDD/2 = 0.6 V we want V_M near 0.48 V.

At Vin = 0.48 V the threshold voltages of the kit's models at tt_27 are 0.487 V for MN1 and
-0.416 V for MP1 (one .op of the two devices). MP1 is in strong inversion with 0.30 V of overdrive.
With a mobility-capacitance product of about 50 uA/V2,

    I_P = 0.5 * 50 uA/V2 * (0.42 / 1.0) * 0.304^2 = 0.97 uA

MN1 sits 7 mV below its threshold, so we take the weak-inversion form with n = 1.3 and a product of
about 250 uA/V2,

    I_N = 2 n 250 uA/V2 U_T^2 (3.0 / 1.0) exp(-0.007 / (n U_T)) = 1.30 uA * 0.81 = 1.06 uA

The two currents agree within 10 %, so V_M is close to 0.48 V with MN1 at 3.0/1.0 and MP1 at
0.42/1.0. The long inverter devices keep the supply current near 1 uA at tt_27.

Note that in the kit's model sections fs pairs a slow nfet with a fast pfet, and sf the reverse.
In the step 1 tables at 85 C and |V_GS| = 0.6 V, L = 1 um, the nfet carries 1.66 uA/um at fs
against 3.65 uA/um at sf, and the pfet 3.50 uA/um against 0.65 uA/um. V_M is therefore highest
at fs, and so is Vout.

## Capacitors

C_IN/C_F is 10, drawn from one 10 um x 10 um unit so that the ratio holds against edge and
process spread. A unit is 2 fF/um2 on the drawn size grown by 0.15 um, or 206 fF.

The midband gain is C_IN/C_F reduced by the finite inverter gain and by the gate capacitance at
`in`, so it lies a little under 20 dB. The upper corner is roughly gm C_F / (2 pi C_IN C_L). At
ss_m20, where the inverter draws about 0.2 uA, gm is about 6 uS and this gives about 90 kHz,
well above 7 kHz.

## Lower corner, not met yet

With A large, f_L is close to g_m2 / (2 pi C_F), where g_m2 = I_MN3 / (n U_T). MN3 carries 0.27 nA at
ff_85 with its gate at 0.12 V (one .op of MN3), so g_m2 is about 6.7 nS and f_L is about 5 kHz,
twenty times the 250 Hz limit. Sizing steps 3 and 4 must lower the MN3 current at the hot corners
by a longer MN3, a lower V_B or a larger C_F. This is the open f_low row in signoff/pending.

## Figures after extraction

The signoff run of these sizes on the extracted layout gave, over the eleven corners:

| figure | least | greatest | limit |
|---|---|---|---|
| op.vout_offset_mv | 1.0 (ff_85) | 75.1 (fs_m20) | 150 |
| op.idd_ua | 0.19 (ss_m20) | 2.46 (ff_85) | 5 |
| sigma of op.vout_mv over 40 samples at tt_27 | 15.9 | | 50 (stretch) |

## Step 1: operating point and gm/ID per corner

Written by `fesgate size specs/spike.tcl`. Each device kind at every length in sizing.tcl is swept at W = 1 um and V_DS = VDD/2, one ngspice process a corner. The full tables are in build/pfga_spike/size/gmid.csv. V_th is the model's at V_GS = VDD/2, and the other columns are read at V_GS - V_th = -0.1, 0 and 0.2 V.

| corner | device | L (um) | V_th (V) | gm/ID at -0.1 V (1/V) | I_D/W at -0.1 V (A/um) | gm/ID at +0.0 V (1/V) | I_D/W at +0.0 V (A/um) | gm/ID at +0.2 V (1/V) | I_D/W at +0.2 V (A/um) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | nfet | 0.50 | 0.531 | 24.1 | 6.92e-08 | 20.4 | 6.54e-07 | 8.9 | 1.12e-05 |
| tt_27 | nfet | 1.00 | 0.494 | 25.2 | 2.92e-08 | 20.9 | 2.97e-07 | 9.0 | 5.32e-06 |
| tt_27 | pfet | 1.00 | 0.381 | 19.0 | 1.23e-08 | 16.1 | 7.12e-08 | 8.9 | 8.43e-07 |
| tt_27 | pfet | 2.00 | 0.411 | 19.3 | 5.5e-09 | 16.5 | 3.32e-08 | 9.1 | 4.18e-07 |
| tt_m20 | nfet | 0.50 | 0.573 | 27.4 | 6.77e-08 | 21.8 | 8.04e-07 | 8.7 | 1.45e-05 |
| tt_m20 | nfet | 1.00 | 0.536 | 28.7 | 2.83e-08 | 22.3 | 3.65e-07 | 8.8 | 6.9e-06 |
| tt_m20 | pfet | 1.00 | 0.476 | 20.3 | 1.06e-08 | 17.7 | 7.13e-08 | 9.2 | 1.02e-06 |
| tt_m20 | pfet | 2.00 | 0.503 | 20.7 | 4.65e-09 | 18.2 | 3.28e-08 | 9.4 | 5.05e-07 |
| tt_85 | nfet | 0.50 | 0.480 | 20.8 | 6.89e-08 | 18.7 | 5.01e-07 | 9.3 | 8.23e-06 |
| tt_85 | nfet | 1.00 | 0.443 | 21.7 | 2.94e-08 | 19.1 | 2.28e-07 | 9.3 | 3.91e-06 |
| tt_85 | pfet | 1.00 | 0.263 | 17.5 | 1.3e-08 | 15.0 | 6.61e-08 | 8.6 | 6.88e-07 |
| tt_85 | pfet | 2.00 | 0.298 | 17.8 | 5.9e-09 | 15.3 | 3.12e-08 | 8.8 | 3.42e-07 |
| ff_m20 | nfet | 0.50 | 0.545 | 27.4 | 7.13e-08 | 21.9 | 8.49e-07 | 8.8 | 1.54e-05 |
| ff_m20 | nfet | 1.00 | 0.511 | 28.7 | 2.98e-08 | 22.3 | 3.85e-07 | 8.9 | 7.32e-06 |
| ff_m20 | pfet | 1.00 | 0.379 | 20.3 | 9.87e-09 | 17.6 | 6.59e-08 | 9.2 | 9.37e-07 |
| ff_m20 | pfet | 2.00 | 0.406 | 20.7 | 4.16e-09 | 18.3 | 2.93e-08 | 9.4 | 4.53e-07 |
| ff_85 | nfet | 0.50 | 0.451 | 20.8 | 7.28e-08 | 18.7 | 5.28e-07 | 9.3 | 8.76e-06 |
| ff_85 | nfet | 1.00 | 0.418 | 21.7 | 3.11e-08 | 19.1 | 2.41e-07 | 9.3 | 4.15e-06 |
| ff_85 | pfet | 1.00 | 0.165 | 17.5 | 1.22e-08 | 15.0 | 6.2e-08 | 8.7 | 6.46e-07 |
| ff_85 | pfet | 2.00 | 0.201 | 17.8 | 5.42e-09 | 15.4 | 2.86e-08 | 8.8 | 3.15e-07 |
| ss_m20 | nfet | 0.50 | 0.602 | 27.4 | 6.42e-08 | 21.8 | 7.58e-07 | 8.7 | 1.36e-05 |
| ss_m20 | nfet | 1.00 | 0.561 | 28.7 | 2.64e-08 | 22.3 | 3.42e-07 | 8.8 | 6.47e-06 |
| ss_m20 | pfet | 1.00 | 0.573 | 20.4 | 1.14e-08 | 17.8 | 7.67e-08 | 9.2 | 1.1e-06 |
| ss_m20 | pfet | 2.00 | 0.599 | 20.7 | 5.17e-09 | 18.2 | 3.64e-08 | 9.3 | 5.56e-07 |
| ss_85 | nfet | 0.50 | 0.508 | 20.8 | 6.53e-08 | 18.6 | 4.75e-07 | 9.2 | 7.72e-06 |
| ss_85 | nfet | 1.00 | 0.467 | 21.7 | 2.77e-08 | 19.1 | 2.15e-07 | 9.3 | 3.68e-06 |
| ss_85 | pfet | 1.00 | 0.359 | 17.6 | 1.37e-08 | 15.0 | 7.03e-08 | 8.6 | 7.29e-07 |
| ss_85 | pfet | 2.00 | 0.394 | 17.8 | 6.41e-09 | 15.3 | 3.38e-08 | 8.8 | 3.69e-07 |
| fs_m20 | nfet | 0.50 | 0.615 | 27.4 | 6.87e-08 | 21.8 | 8.14e-07 | 8.7 | 1.46e-05 |
| fs_m20 | nfet | 1.00 | 0.571 | 28.7 | 2.83e-08 | 22.3 | 3.66e-07 | 8.8 | 6.9e-06 |
| fs_m20 | pfet | 1.00 | 0.303 | 20.3 | 8.01e-09 | 17.7 | 5.37e-08 | 9.2 | 7.69e-07 |
| fs_m20 | pfet | 2.00 | 0.335 | 20.7 | 3.54e-09 | 18.2 | 2.49e-08 | 9.4 | 3.85e-07 |
| fs_85 | nfet | 0.50 | 0.521 | 20.8 | 6.97e-08 | 18.6 | 5.06e-07 | 9.2 | 8.27e-06 |
| fs_85 | nfet | 1.00 | 0.478 | 21.7 | 2.95e-08 | 19.1 | 2.29e-07 | 9.3 | 3.91e-06 |
| fs_85 | pfet | 1.00 | 0.089 | 17.5 | 9.84e-09 | 15.0 | 5.23e-08 | 8.7 | 5.44e-07 |
| fs_85 | pfet | 2.00 | 0.130 | 17.8 | 4.7e-09 | 15.3 | 2.48e-08 | 8.8 | 2.73e-07 |
| sf_m20 | nfet | 0.50 | 0.532 | 27.4 | 6.64e-08 | 21.9 | 7.9e-07 | 8.8 | 1.44e-05 |
| sf_m20 | nfet | 1.00 | 0.501 | 28.7 | 2.78e-08 | 22.3 | 3.61e-07 | 8.9 | 6.88e-06 |
| sf_m20 | pfet | 1.00 | 0.643 | 20.3 | 1.39e-08 | 17.7 | 9.29e-08 | 9.1 | 1.31e-06 |
| sf_m20 | pfet | 2.00 | 0.664 | 20.7 | 6.01e-09 | 18.2 | 4.23e-08 | 9.3 | 6.39e-07 |
| sf_85 | nfet | 0.50 | 0.438 | 20.8 | 6.82e-08 | 18.7 | 4.96e-07 | 9.3 | 8.17e-06 |
| sf_85 | nfet | 1.00 | 0.407 | 21.7 | 2.93e-08 | 19.1 | 2.28e-07 | 9.3 | 3.91e-06 |
| sf_85 | pfet | 1.00 | 0.429 | 17.5 | 1.62e-08 | 15.0 | 8.26e-08 | 8.6 | 8.52e-07 |
| sf_85 | pfet | 2.00 | 0.459 | 17.8 | 7.31e-09 | 15.3 | 3.86e-08 | 8.7 | 4.2e-07 |

## Step 2: width of MN1

Written by `fesgate size specs/spike.tcl`. MN1 is swept with MP1 fixed, on the schematic netlist pfga_core.spice with V_B = 0.12 V. Each corner takes two ngspice processes, one for the inverter curves of every width and one for the buffer curves at V_B and at V_B = 0. The buffer curve is where the current into a forced node in crosses zero, and the bias point is solved from the two curves. The smallest width whose worst offset over the corners lies within 5 mV of the least one seen is taken.

Vout in mV at the solved bias point:

| W of MN1 (um) | tt_27 | tt_m20 | tt_85 | ff_m20 | ff_85 | ss_m20 | ss_85 | fs_m20 | fs_85 | sf_m20 | sf_85 | worst offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 675.7 | 669.3 | 684.1 | 685.6 | 694.5 | 642.1 | 666.5 | 752.4 | 764.9 | 578.7 | 601.8 | 164.9 |
| 0.75 | 663.3 | 660.3 | 666.9 | 675.5 | 676.1 | 634.3 | 651.1 | 736.8 | 740.1 | 575.2 | 591.6 | 140.1 |
| 1.0 | 654.5 | 653.8 | 655.1 | 667.0 | 662.3 | 629.6 | 641.4 | 726.5 | 724.0 | 571.7 | 583.6 | 126.5 |
| 1.5 | 634.8 | 637.5 | 631.4 | 649.3 | 637.2 | 614.5 | 619.0 | 705.5 | 695.4 | 559.3 | 564.3 | 105.5 |
| 2.0 | 622.0 | 626.8 | 615.8 | 637.5 | 620.6 | 604.9 | 604.5 | 692.2 | 677.1 | 551.0 | 551.4 | 92.2 |
| 3.0 | 605.0 | 612.6 | 595.3 | 621.7 | 598.5 | 592.5 | 585.6 | 674.9 | 653.3 | 539.8 | 533.8 | 74.9 |
| 4.0 | 591.7 | 601.8 | 578.9 | 609.6 | 581.0 | 583.1 | 570.5 | 662.0 | 634.8 | 531.1 | 519.6 | 80.4 |
| 6.0 | 576.1 | 588.3 | 560.7 | 594.7 | 561.6 | 571.3 | 553.3 | 646.1 | 614.4 | 520.2 | 503.4 | 96.6 |
| 8.0 | 566.2 | 579.7 | 549.3 | 585.2 | 549.5 | 563.6 | 542.6 | 636.1 | 601.9 | 513.0 | 493.1 | 106.9 |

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

Vout falls with the width at every corner. Averaged over the corners, a doubling of the width lowers Vout by 33.2 mV from 1.0 to 2.0 um, 30.9 mV from 2.0 to 4.0 um, 25.8 mV from 4.0 to 8.0 um.

The width taken is 3.0 um. Halving it, as the planted fault nmos_half_width does, moves Vout by
the shift below, against the margin left to the 150 mV bias limit at that corner.

| corner | Vout (mV) | shift at W/2 (mV) | margin (mV) | caught |
|---|---|---|---|---|
| tt_27 | 605.0 | +29.9 | 145.0 | no |
| tt_m20 | 612.6 | +24.8 | 137.4 | no |
| tt_85 | 595.3 | +36.1 | 145.3 | no |
| ff_m20 | 621.7 | +27.5 | 128.3 | no |
| ff_85 | 598.5 | +38.7 | 148.5 | no |
| ss_m20 | 592.5 | +22.1 | 142.5 | no |
| ss_85 | 585.6 | +33.5 | 135.6 | no |
| fs_m20 | 674.9 | +30.6 | 75.1 | no |
| fs_85 | 653.3 | +42.1 | 96.7 | no |
| sf_m20 | 539.8 | +19.5 | 89.8 | no |
| sf_85 | 533.8 | +30.5 | 83.8 | no |

The halved width leaves the bias row at 0 of 11 corners at schematic level.

With V_B = 0 MN3 is off and the buffer alone sets the point, as in Figure 4b of the PFGA paper.
The point and its offsets from VDD/2 (Section 4) are below, or the solver's reason where it
refused the curves:

| corner | Vin (mV) | Vout (mV) | input offset (mV) | output offset (mV) |
|---|---|---|---|---|
| tt_27 | 489.7 | 487.4 | 110.3 | 112.6 |
| tt_m20 | 497.2 | 489.7 | 102.8 | 110.3 |
| tt_85 | 480.5 | 480.4 | 119.5 | 119.6 |
| ff_m20 | 505.9 | 503.9 | 94.1 | 96.1 |
| ff_85 | 483.5 | 495.1 | 116.5 | 104.9 |
| ss_m20 | 479.4 | 437.1 | 120.6 | 162.9 |
| ss_85 | 472.2 | 466.9 | 127.8 | 133.1 |
| fs_m20 | 557.5 | 598.5 | 42.5 | 1.5 |
| fs_85 | 533.2 | 606.3 | 66.8 | 6.3 |
| sf_m20 | 426.2 | 420.9 | 173.8 | 179.1 |
| sf_85 | 420.7 | 415.6 | 179.3 | 184.4 |
