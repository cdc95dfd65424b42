# pfga_lfp sizes

The amplifier is sized by `fesgate size` from its spec alone. The starting sizes below follow from the spec and the step 1 tables. Step 2 then sets the width of MN1, step 3 the lengths of MN2, MN3 and MP2 and V_B, and step 4 C_IN, C_F and the f_L ceiling that step 3 meets. The junction study ties the deep n-well of MN2 and may move MN2 and the units, and the noise sweep sets MP1 and the inverter's length. The sizes themselves are in sizing.tcl.

## Starting sizes

Written by `fesgate size specs/lfp.tcl`. No sizing.tcl was committed for pfga_lfp, so the sizes that steps 2 to 4 start from were derived by the rules below from the spec and the step 1 tables. Every figure is read from the step 1 tables at V_DS = VDD/2, with a curve interpolated in the log between its 10 mV points.

| device | W (um) | L (um) | rule |
|---|---|---|---|
| MN1 | 3.44 | 8.0 | switching point and current below |
| MP1 | 7.35 | 8.0 | switching point and current below |
| MN2 | 0.42 | 8.0 | as MN3 |
| MN3 | 0.42 | 8.0 | least width, longest length of step 3 |
| MP2 | 0.42 | 20.0 | least width, longest length of step 3 |
| C_IN | 60 units of 25.0 um x 25.0 um | | 75.90 pF |
| C_F | 6 units | | 7.590 pF |

### Lengths

We take MN2, MN3 and MP2 at the least width and the longest length that step 3 tries, because those carry the least current at V_B = 0 and so leave step 3 the most room below the f_L ceiling, and a long MP2 works against cross-conduction. The inverter is 8.0 um long, the length at which the inverter length study of pfga_spike (designs/pfga_spike/sizing.md) found that the inverter itself no longer set THD.

### f_L ceiling

A first-order high-pass loses 0.1 dB at the band's lower edge when f_L lies a factor 1 / sqrt(10^(0.1 / 10) - 1) = 6.55 below it. For a lower edge of 20 Hz the ceiling is therefore 20 / 6.55 = 3.0 Hz, rounded down to 0.1 Hz. Step 4 later replaces it with the ceiling that THD allows.

### Capacitors

With A large, f_L is close to g_m / (2 pi C_F), where g_m is that of MN3 and MN2 at their shared current. C_F must hold f_L at the ceiling with MN3's gate at 0.04 V or more, because step 1 sees neither the junctions at node in nor MP2, and they add to the conductance that MN3 has at V_B = 0. At sf_85, the worst hot corner, MN3 at 0.42/8.0 um and V_GS = 0.04 V has g_m = 1.378e-10 S, so C_F must be at least 7309 fF. We try 2 units first, each of a side from 10.0 um up to the MIM limit of 30.0 um on a 0.5 um grid, and then the larger counts of step 4's scan. A unit is 2 fF/um2 on the drawn size grown by 0.15 um. Here 6 units of 25.0 um give 1265.0 fF each and C_F = 7590.3 fF. C_IN takes 10 times as many units, 60, for the ratio of 10 (20.00 dB before the inverter's finite gain and the gate capacitance at in take their share).

### V_B

V_B is the highest setting of step 3's grid at which MN3 alone holds f_L, g_m / (2 pi C_F), at the ceiling at every hot corner (tt_85, ff_85, ss_85, fs_85, sf_85). That is 0.040 V, where f_L is 2.9 Hz at sf_85.

### Inverter

MN2 has no body effect and carries MN3's current, so Vout - Vin is close to V_B, and the inverter holds Vin near its switching point V_M. For Vout at VDD/2 the switching point must lie at 1.2 / 2 - 0.040 = 0.560 V. At tt_27 MP1 must then carry MN1's current with V_SG = 0.640 V, which takes 2.136 times the width of MN1. Both devices are then scaled together, so that the worst corner draws 0.4 of the supply row's 5 uA, or more where the hand f_H, g_m / (2 pi ratio C_L), falls short of 2 times the band's upper edge of 300 Hz at the corner of least g_m. That needs g_m of 3.77e-08 S at ss_m20, and the current rule sets the scale. A spec whose upper edge needs more than 0.8 of the supply row at the worst corner is refused. Step 2 later sets MN1's width for the bias, and the noise sweep sets MP1 and the length. The switching point at each corner:

| corner | V_M (V) | I (uA) | g_m (uS) | hand f_H (kHz) |
|---|---|---|---|---|
| tt_27 | 0.560 | 0.834 | 18.309 | 291.4 |
| tt_m20 | 0.544 | 0.455 | 13.552 | 215.7 |
| tt_85 | 0.581 | 1.358 | 22.211 | 353.5 |
| ff_m20 | 0.562 | 0.903 | 21.368 | 340.1 |
| ff_85 | 0.596 | 2.001 | 27.904 | 444.1 |
| ss_m20 | 0.522 | 0.187 | 6.956 | 110.7 |
| ss_85 | 0.564 | 0.847 | 16.600 | 264.2 |
| fs_m20 | 0.615 | 0.887 | 20.374 | 324.3 |
| fs_85 | 0.649 | 1.907 | 26.119 | 415.7 |
| sf_m20 | 0.468 | 0.185 | 7.040 | 112.0 |
| sf_85 | 0.511 | 0.883 | 17.585 | 279.9 |

### Deep n-well

The deep n-well around MN2's p-well is tied to out, as the junction study of pfga_spike found, because the junction then sees only Vout - Vin in reverse. MN2's island follows from its size, as layout/core.tcl draws it, with an area of 33.496 um2 and an edge of 27.860 um.

## Step 1: operating point and gm/ID per corner

Written by `fesgate size specs/lfp.tcl`. Each device kind at every length in sizing.tcl and every length that step 3 tries is swept at W = 1 um and V_DS = VDD/2, one ngspice process a corner. The full tables are in build/pfga_lfp/size/gmid.csv. V_th is the model's at V_GS = VDD/2, and the other columns are read at V_GS - V_th = -0.1, 0 and 0.2 V.

| corner | device | L (um) | V_th (V) | gm/ID at -0.1 V (1/V) | I_D/W at -0.1 V (A/um) | gm/ID at +0.0 V (1/V) | I_D/W at +0.0 V (A/um) | gm/ID at +0.2 V (1/V) | I_D/W at +0.2 V (A/um) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | nfet | 0.50 | 0.531 | 24.1 | 6.92e-08 | 20.4 | 6.54e-07 | 8.9 | 1.12e-05 |
| tt_27 | nfet | 1.00 | 0.494 | 25.2 | 2.92e-08 | 20.9 | 2.97e-07 | 9.0 | 5.32e-06 |
| tt_27 | nfet | 16.00 | 0.434 | 26.3 | 1.24e-09 | 22.0 | 1.4e-08 | 9.2 | 2.86e-07 |
| tt_27 | nfet | 2.00 | 0.466 | 26.4 | 1.35e-08 | 21.1 | 1.47e-07 | 8.9 | 2.58e-06 |
| tt_27 | nfet | 4.00 | 0.445 | 26.3 | 5.06e-09 | 22.0 | 5.74e-08 | 9.2 | 1.16e-06 |
| tt_27 | nfet | 8.00 | 0.438 | 26.3 | 2.48e-09 | 22.0 | 2.82e-08 | 9.2 | 5.75e-07 |
| tt_27 | pfet | 16.00 | 0.422 | 19.7 | 5.71e-10 | 17.0 | 3.6e-09 | 9.2 | 4.81e-08 |
| tt_27 | pfet | 2.00 | 0.411 | 19.3 | 5.5e-09 | 16.5 | 3.32e-08 | 9.1 | 4.18e-07 |
| tt_27 | pfet | 20.00 | 0.422 | 19.7 | 4.56e-10 | 17.0 | 2.88e-09 | 9.2 | 3.85e-08 |
| tt_27 | pfet | 4.00 | 0.407 | 19.6 | 2.37e-09 | 16.8 | 1.47e-08 | 9.2 | 1.92e-07 |
| tt_27 | pfet | 8.00 | 0.422 | 19.7 | 1.15e-09 | 17.0 | 7.24e-09 | 9.2 | 9.66e-08 |
| tt_m20 | nfet | 0.50 | 0.573 | 27.4 | 6.77e-08 | 21.8 | 8.04e-07 | 8.7 | 1.45e-05 |
| tt_m20 | nfet | 1.00 | 0.536 | 28.7 | 2.83e-08 | 22.3 | 3.65e-07 | 8.8 | 6.9e-06 |
| tt_m20 | nfet | 16.00 | 0.474 | 30.0 | 1.15e-09 | 23.6 | 1.7e-08 | 9.2 | 3.71e-07 |
| tt_m20 | nfet | 2.00 | 0.508 | 29.6 | 1.24e-08 | 22.5 | 1.68e-07 | 8.9 | 3.27e-06 |
| tt_m20 | nfet | 4.00 | 0.485 | 30.0 | 4.71e-09 | 23.6 | 6.95e-08 | 9.1 | 1.5e-06 |
| tt_m20 | nfet | 8.00 | 0.478 | 30.0 | 2.31e-09 | 23.6 | 3.42e-08 | 9.1 | 7.45e-07 |
| tt_m20 | pfet | 16.00 | 0.518 | 21.1 | 4.86e-10 | 18.8 | 3.63e-09 | 9.6 | 5.99e-08 |
| tt_m20 | pfet | 2.00 | 0.503 | 20.7 | 4.65e-09 | 18.2 | 3.28e-08 | 9.4 | 5.05e-07 |
| tt_m20 | pfet | 20.00 | 0.518 | 21.1 | 3.88e-10 | 18.8 | 2.9e-09 | 9.6 | 4.79e-08 |
| tt_m20 | pfet | 4.00 | 0.499 | 21.0 | 1.97e-09 | 18.6 | 1.44e-08 | 9.5 | 2.33e-07 |
| tt_m20 | pfet | 8.00 | 0.518 | 21.1 | 9.76e-10 | 18.8 | 7.28e-09 | 9.6 | 1.2e-07 |
| tt_85 | nfet | 0.50 | 0.480 | 20.8 | 6.89e-08 | 18.7 | 5.01e-07 | 9.3 | 8.23e-06 |
| tt_85 | nfet | 1.00 | 0.443 | 21.7 | 2.94e-08 | 19.1 | 2.28e-07 | 9.3 | 3.91e-06 |
| tt_85 | nfet | 16.00 | 0.385 | 22.5 | 1.3e-09 | 20.0 | 1.1e-08 | 9.5 | 2.12e-07 |
| tt_85 | nfet | 2.00 | 0.415 | 22.9 | 1.41e-08 | 19.5 | 1.19e-07 | 9.0 | 1.97e-06 |
| tt_85 | nfet | 4.00 | 0.396 | 22.5 | 5.32e-09 | 20.0 | 4.5e-08 | 9.5 | 8.58e-07 |
| tt_85 | nfet | 8.00 | 0.389 | 22.5 | 2.61e-09 | 20.0 | 2.21e-08 | 9.5 | 4.25e-07 |
| tt_85 | pfet | 16.00 | 0.303 | 18.1 | 6.04e-10 | 15.7 | 3.3e-09 | 9.0 | 3.81e-08 |
| tt_85 | pfet | 2.00 | 0.298 | 17.8 | 5.9e-09 | 15.3 | 3.12e-08 | 8.8 | 3.42e-07 |
| tt_85 | pfet | 20.00 | 0.303 | 18.1 | 4.83e-10 | 15.7 | 2.64e-09 | 9.0 | 3.05e-08 |
| tt_85 | pfet | 4.00 | 0.294 | 18.0 | 2.57e-09 | 15.6 | 1.39e-08 | 8.9 | 1.57e-07 |
| tt_85 | pfet | 8.00 | 0.303 | 18.1 | 1.21e-09 | 15.7 | 6.64e-09 | 8.9 | 7.65e-08 |
| ff_m20 | nfet | 0.50 | 0.545 | 27.4 | 7.13e-08 | 21.9 | 8.49e-07 | 8.8 | 1.54e-05 |
| ff_m20 | nfet | 1.00 | 0.511 | 28.7 | 2.98e-08 | 22.3 | 3.85e-07 | 8.9 | 7.32e-06 |
| ff_m20 | nfet | 16.00 | 0.454 | 30.0 | 1.22e-09 | 23.6 | 1.8e-08 | 9.2 | 3.92e-07 |
| ff_m20 | nfet | 2.00 | 0.485 | 29.6 | 1.32e-08 | 22.6 | 1.78e-07 | 8.9 | 3.46e-06 |
| ff_m20 | nfet | 4.00 | 0.464 | 30.0 | 4.99e-09 | 23.6 | 7.37e-08 | 9.1 | 1.59e-06 |
| ff_m20 | nfet | 8.00 | 0.457 | 30.0 | 2.45e-09 | 23.6 | 3.62e-08 | 9.2 | 7.89e-07 |
| ff_m20 | pfet | 16.00 | 0.425 | 21.1 | 4.38e-10 | 18.8 | 3.26e-09 | 9.6 | 5.4e-08 |
| ff_m20 | pfet | 2.00 | 0.406 | 20.7 | 4.16e-09 | 18.3 | 2.93e-08 | 9.4 | 4.53e-07 |
| ff_m20 | pfet | 20.00 | 0.425 | 21.1 | 3.5e-10 | 18.8 | 2.61e-09 | 9.6 | 4.32e-08 |
| ff_m20 | pfet | 4.00 | 0.405 | 21.0 | 1.76e-09 | 18.6 | 1.29e-08 | 9.6 | 2.08e-07 |
| ff_m20 | pfet | 8.00 | 0.425 | 21.1 | 8.79e-10 | 18.8 | 6.56e-09 | 9.6 | 1.08e-07 |
| ff_85 | nfet | 0.50 | 0.451 | 20.8 | 7.28e-08 | 18.7 | 5.28e-07 | 9.3 | 8.76e-06 |
| ff_85 | nfet | 1.00 | 0.418 | 21.7 | 3.11e-08 | 19.1 | 2.41e-07 | 9.3 | 4.15e-06 |
| ff_85 | nfet | 16.00 | 0.365 | 22.6 | 1.38e-09 | 20.0 | 1.17e-08 | 9.5 | 2.24e-07 |
| ff_85 | nfet | 2.00 | 0.392 | 22.9 | 1.49e-08 | 19.5 | 1.26e-07 | 9.0 | 2.08e-06 |
| ff_85 | nfet | 4.00 | 0.374 | 22.6 | 5.66e-09 | 20.0 | 4.8e-08 | 9.5 | 9.12e-07 |
| ff_85 | nfet | 8.00 | 0.368 | 22.6 | 2.78e-09 | 20.0 | 2.36e-08 | 9.5 | 4.51e-07 |
| ff_85 | pfet | 16.00 | 0.211 | 18.1 | 5.57e-10 | 15.7 | 3.04e-09 | 9.0 | 3.52e-08 |
| ff_85 | pfet | 2.00 | 0.201 | 17.8 | 5.42e-09 | 15.4 | 2.86e-08 | 8.8 | 3.15e-07 |
| ff_85 | pfet | 20.00 | 0.211 | 18.1 | 4.45e-10 | 15.7 | 2.43e-09 | 9.0 | 2.81e-08 |
| ff_85 | pfet | 4.00 | 0.200 | 18.0 | 2.35e-09 | 15.6 | 1.27e-08 | 8.9 | 1.44e-07 |
| ff_85 | pfet | 8.00 | 0.210 | 18.1 | 1.12e-09 | 15.7 | 6.11e-09 | 9.0 | 7.07e-08 |
| ss_m20 | nfet | 0.50 | 0.602 | 27.4 | 6.42e-08 | 21.8 | 7.58e-07 | 8.7 | 1.36e-05 |
| ss_m20 | nfet | 1.00 | 0.561 | 28.7 | 2.64e-08 | 22.3 | 3.42e-07 | 8.8 | 6.47e-06 |
| ss_m20 | nfet | 16.00 | 0.495 | 30.0 | 1.08e-09 | 23.6 | 1.6e-08 | 9.2 | 3.49e-07 |
| ss_m20 | nfet | 2.00 | 0.531 | 29.6 | 1.17e-08 | 22.5 | 1.58e-07 | 8.9 | 3.07e-06 |
| ss_m20 | nfet | 4.00 | 0.506 | 30.0 | 4.41e-09 | 23.6 | 6.52e-08 | 9.1 | 1.41e-06 |
| ss_m20 | nfet | 8.00 | 0.499 | 30.0 | 2.16e-09 | 23.6 | 3.21e-08 | 9.1 | 7.01e-07 |
| ss_m20 | pfet | 16.00 | 0.611 | 21.1 | 5.37e-10 | 18.8 | 4.01e-09 | 9.5 | 6.57e-08 |
| ss_m20 | pfet | 2.00 | 0.599 | 20.7 | 5.17e-09 | 18.2 | 3.64e-08 | 9.3 | 5.56e-07 |
| ss_m20 | pfet | 20.00 | 0.611 | 21.1 | 4.29e-10 | 18.8 | 3.2e-09 | 9.5 | 5.26e-08 |
| ss_m20 | pfet | 4.00 | 0.593 | 20.9 | 2.22e-09 | 18.6 | 1.62e-08 | 9.5 | 2.58e-07 |
| ss_m20 | pfet | 8.00 | 0.612 | 21.1 | 1.08e-09 | 18.8 | 8.06e-09 | 9.5 | 1.32e-07 |
| ss_85 | nfet | 0.50 | 0.508 | 20.8 | 6.53e-08 | 18.6 | 4.75e-07 | 9.2 | 7.72e-06 |
| ss_85 | nfet | 1.00 | 0.467 | 21.7 | 2.77e-08 | 19.1 | 2.15e-07 | 9.3 | 3.68e-06 |
| ss_85 | nfet | 16.00 | 0.406 | 22.5 | 1.22e-09 | 20.0 | 1.03e-08 | 9.6 | 1.99e-07 |
| ss_85 | nfet | 2.00 | 0.437 | 22.9 | 1.33e-08 | 19.5 | 1.12e-07 | 9.0 | 1.86e-06 |
| ss_85 | nfet | 4.00 | 0.417 | 22.5 | 4.97e-09 | 20.0 | 4.2e-08 | 9.5 | 8.04e-07 |
| ss_85 | nfet | 8.00 | 0.410 | 22.5 | 2.45e-09 | 20.0 | 2.07e-08 | 9.5 | 3.99e-07 |
| ss_85 | pfet | 16.00 | 0.395 | 18.1 | 6.53e-10 | 15.7 | 3.57e-09 | 8.9 | 4.1e-08 |
| ss_85 | pfet | 2.00 | 0.394 | 17.8 | 6.41e-09 | 15.3 | 3.38e-08 | 8.8 | 3.69e-07 |
| ss_85 | pfet | 20.00 | 0.395 | 18.1 | 5.22e-10 | 15.7 | 2.85e-09 | 8.9 | 3.28e-08 |
| ss_85 | pfet | 4.00 | 0.388 | 17.9 | 2.79e-09 | 15.6 | 1.5e-08 | 8.9 | 1.7e-07 |
| ss_85 | pfet | 8.00 | 0.396 | 18.1 | 1.31e-09 | 15.7 | 7.16e-09 | 8.9 | 8.23e-08 |
| fs_m20 | nfet | 0.50 | 0.615 | 27.4 | 6.87e-08 | 21.8 | 8.14e-07 | 8.7 | 1.46e-05 |
| fs_m20 | nfet | 1.00 | 0.571 | 28.7 | 2.83e-08 | 22.3 | 3.66e-07 | 8.8 | 6.9e-06 |
| fs_m20 | nfet | 16.00 | 0.504 | 30.0 | 1.15e-09 | 23.6 | 1.7e-08 | 9.1 | 3.7e-07 |
| fs_m20 | nfet | 2.00 | 0.540 | 29.6 | 1.24e-08 | 22.5 | 1.68e-07 | 8.9 | 3.25e-06 |
| fs_m20 | nfet | 4.00 | 0.516 | 30.0 | 4.71e-09 | 23.6 | 6.95e-08 | 9.1 | 1.5e-06 |
| fs_m20 | nfet | 8.00 | 0.508 | 30.0 | 2.31e-09 | 23.6 | 3.42e-08 | 9.1 | 7.43e-07 |
| fs_m20 | pfet | 16.00 | 0.356 | 21.1 | 3.73e-10 | 18.8 | 2.78e-09 | 9.6 | 4.6e-08 |
| fs_m20 | pfet | 2.00 | 0.335 | 20.7 | 3.54e-09 | 18.2 | 2.49e-08 | 9.4 | 3.85e-07 |
| fs_m20 | pfet | 20.00 | 0.356 | 21.1 | 2.98e-10 | 18.8 | 2.22e-09 | 9.6 | 3.67e-08 |
| fs_m20 | pfet | 4.00 | 0.334 | 21.0 | 1.5e-09 | 18.6 | 1.09e-08 | 9.6 | 1.76e-07 |
| fs_m20 | pfet | 8.00 | 0.355 | 21.1 | 7.48e-10 | 18.8 | 5.58e-09 | 9.6 | 9.21e-08 |
| fs_85 | nfet | 0.50 | 0.521 | 20.8 | 6.97e-08 | 18.6 | 5.06e-07 | 9.2 | 8.27e-06 |
| fs_85 | nfet | 1.00 | 0.478 | 21.7 | 2.95e-08 | 19.1 | 2.29e-07 | 9.3 | 3.91e-06 |
| fs_85 | nfet | 16.00 | 0.415 | 22.5 | 1.3e-09 | 20.0 | 1.1e-08 | 9.5 | 2.1e-07 |
| fs_85 | nfet | 2.00 | 0.447 | 22.9 | 1.4e-08 | 19.5 | 1.19e-07 | 9.0 | 1.96e-06 |
| fs_85 | nfet | 4.00 | 0.426 | 22.5 | 5.3e-09 | 20.0 | 4.48e-08 | 9.5 | 8.53e-07 |
| fs_85 | nfet | 8.00 | 0.419 | 22.5 | 2.61e-09 | 20.0 | 2.21e-08 | 9.5 | 4.23e-07 |
| fs_85 | pfet | 16.00 | 0.141 | 18.1 | 4.83e-10 | 15.7 | 2.64e-09 | 9.0 | 3.05e-08 |
| fs_85 | pfet | 2.00 | 0.130 | 17.8 | 4.7e-09 | 15.3 | 2.48e-08 | 8.8 | 2.73e-07 |
| fs_85 | pfet | 20.00 | 0.141 | 18.0 | 3.86e-10 | 15.7 | 2.11e-09 | 9.0 | 2.44e-08 |
| fs_85 | pfet | 4.00 | 0.130 | 17.9 | 2.04e-09 | 15.6 | 1.1e-08 | 8.9 | 1.25e-07 |
| fs_85 | pfet | 8.00 | 0.140 | 18.1 | 9.68e-10 | 15.7 | 5.3e-09 | 9.0 | 6.12e-08 |
| sf_m20 | nfet | 0.50 | 0.532 | 27.4 | 6.64e-08 | 21.9 | 7.9e-07 | 8.8 | 1.44e-05 |
| sf_m20 | nfet | 1.00 | 0.501 | 28.7 | 2.78e-08 | 22.3 | 3.61e-07 | 8.9 | 6.88e-06 |
| sf_m20 | nfet | 16.00 | 0.445 | 30.0 | 1.15e-09 | 23.6 | 1.69e-08 | 9.2 | 3.71e-07 |
| sf_m20 | nfet | 2.00 | 0.476 | 29.6 | 1.24e-08 | 22.6 | 1.68e-07 | 8.9 | 3.27e-06 |
| sf_m20 | nfet | 4.00 | 0.454 | 30.0 | 4.69e-09 | 23.6 | 6.93e-08 | 9.1 | 1.51e-06 |
| sf_m20 | nfet | 8.00 | 0.448 | 30.0 | 2.3e-09 | 23.6 | 3.41e-08 | 9.2 | 7.46e-07 |
| sf_m20 | pfet | 16.00 | 0.674 | 21.1 | 6.24e-10 | 18.8 | 4.65e-09 | 9.4 | 7.53e-08 |
| sf_m20 | pfet | 2.00 | 0.664 | 20.7 | 6.01e-09 | 18.2 | 4.23e-08 | 9.3 | 6.39e-07 |
| sf_m20 | pfet | 20.00 | 0.674 | 21.1 | 4.99e-10 | 18.8 | 3.71e-09 | 9.4 | 6.02e-08 |
| sf_m20 | pfet | 4.00 | 0.657 | 20.9 | 2.57e-09 | 18.6 | 1.87e-08 | 9.4 | 2.97e-07 |
| sf_m20 | pfet | 8.00 | 0.675 | 21.1 | 1.26e-09 | 18.8 | 9.35e-09 | 9.4 | 1.51e-07 |
| sf_85 | nfet | 0.50 | 0.438 | 20.8 | 6.82e-08 | 18.7 | 4.96e-07 | 9.3 | 8.17e-06 |
| sf_85 | nfet | 1.00 | 0.407 | 21.7 | 2.93e-08 | 19.1 | 2.28e-07 | 9.3 | 3.91e-06 |
| sf_85 | nfet | 16.00 | 0.356 | 22.5 | 1.3e-09 | 20.0 | 1.1e-08 | 9.6 | 2.12e-07 |
| sf_85 | nfet | 2.00 | 0.383 | 22.9 | 1.41e-08 | 19.5 | 1.19e-07 | 9.0 | 1.98e-06 |
| sf_85 | nfet | 4.00 | 0.365 | 22.5 | 5.33e-09 | 20.0 | 4.51e-08 | 9.5 | 8.62e-07 |
| sf_85 | nfet | 8.00 | 0.359 | 22.5 | 2.62e-09 | 20.0 | 2.22e-08 | 9.5 | 4.27e-07 |
| sf_85 | pfet | 16.00 | 0.459 | 18.1 | 7.44e-10 | 15.7 | 4.07e-09 | 8.9 | 4.66e-08 |
| sf_85 | pfet | 2.00 | 0.459 | 17.8 | 7.31e-09 | 15.3 | 3.86e-08 | 8.7 | 4.2e-07 |
| sf_85 | pfet | 20.00 | 0.459 | 18.1 | 5.95e-10 | 15.7 | 3.25e-09 | 8.9 | 3.73e-08 |
| sf_85 | pfet | 4.00 | 0.452 | 17.9 | 3.19e-09 | 15.6 | 1.72e-08 | 8.8 | 1.93e-07 |
| sf_85 | pfet | 8.00 | 0.460 | 18.1 | 1.5e-09 | 15.7 | 8.17e-09 | 8.9 | 9.36e-08 |

## The p-well junction at node in

Written by `fesgate size specs/lfp.tcl`. MN2's isolated p-well is node in, and its junction to the deep n-well leaks into it. The card of record is the kit's generic isolated p-well card with rs = 0 (models/pw2dn.spice), and the sizing holds every row with its js and jsw at 3 times. The 20 V pfet's drain card (models/pw2dn_pfet_20v0.spice), with 150 times the js and an eg of 0.65 eV, is the pessimistic bound. The island is predicted from MN2's size with the geometry that layout/core.tcl draws, as a tap ring of (L + 1.6) by (W + 1.43) um and a p-well 0.62 um past it on every side.

Each option below takes the highest V_B at which f_L meets the ceiling of 5.6 Hz at every hot corner with the junction at 3 times the card of record, and is then run at that V_B at every corner with each card. Bias is the worst |Vout - VDD/2|, f_L the worst at the hot corners, f_H the least and gain the range of the .ac peak, all over every corner at nominal capacitors. THD is the worst at the hot corners with the capacitors low, with no mismatch and with MN3's and MN2's thresholds 3 sigma in both directions. The margin is the least distance to a limit as a fraction of that limit, or of the gain window for the gain. MIM area counts the drawn plates.

| option | tie | MN2 W/L (um) | C_F units | MIM area (um2) | V_B (V) | card | bias (mV) | THD (%) | f_L (Hz) | f_H (kHz) | gain (dB) | p-well current at tt_85 (A) | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vdd_same_u3 | vdd | 0.42/8.0 | 3 | 20873 | 0.060 | g1 | 94.8 | not run | 7.2 | 45.7 | 19.45 to 19.64 | 7.89e-13 |  |
| vdd_same_u3 | vdd | 0.42/8.0 | 3 | 20873 | 0.060 | g3 | 285.6 | 1.085 | 5.6 | 45.7 | 19.44 to 19.64 | 2.37e-12 | -0.904 |
| vdd_same_u3 | vdd | 0.42/8.0 | 3 | 20873 | 0.060 | b20v0 | 356.6 | not run | 5.0 | 45.6 | 18.92 to 19.64 | 6.38e-12 |  |
| vdd_same_u5 | vdd | 0.42/8.0 | 5 | 34789 | 0.070 | g1 | 101.6 | not run | 5.7 | 30.9 | 19.47 to 19.66 | 7.89e-13 |  |
| vdd_same_u5 | vdd | 0.42/8.0 | 5 | 34789 | 0.070 | g3 | 258.4 | 0.896 | 4.7 | 30.9 | 19.52 to 19.66 | 2.37e-12 | -0.723 |
| vdd_same_u5 | vdd | 0.42/8.0 | 5 | 34789 | 0.070 | b20v0 | 352.6 | not run | 2.8 | 30.9 | 19.07 to 19.66 | 6.38e-12 |  |
| vdd_l2p0_u3 | vdd | 0.42/2.0 | 3 | 20873 | 0.040 | g1 | 134.1 | not run | 5.6 | 45.6 | 19.50 to 19.65 | 3.93e-13 |  |
| vdd_l2p0_u3 | vdd | 0.42/2.0 | 3 | 20873 | 0.040 | g3 | 243.5 | 0.715 | 5.0 | 45.6 | 19.52 to 19.65 | 1.18e-12 | -0.623 |
| vdd_l2p0_u3 | vdd | 0.42/2.0 | 3 | 20873 | 0.040 | b20v0 | 324.0 | not run | 4.0 | 45.0 | 19.27 to 19.65 | 3.13e-12 |  |
| vdd_l2p0_u5 | vdd | 0.42/2.0 | 5 | 34789 | 0.070 | g1 | 104.6 | not run | 6.0 | 30.9 | 19.52 to 19.67 | 3.93e-13 |  |
| vdd_l2p0_u5 | vdd | 0.42/2.0 | 5 | 34789 | 0.070 | g3 | 104.6 | 1.034 | 5.6 | 30.9 | 19.53 to 19.66 | 1.18e-12 | -0.034 |
| vdd_l2p0_u5 | vdd | 0.42/2.0 | 5 | 34789 | 0.070 | b20v0 | 298.5 | not run | 4.5 | 30.9 | 19.45 to 19.66 | 3.13e-12 |  |
| out_same_u3 | out | 0.42/8.0 | 3 | 20873 | 0.050 | g1 | 95.3 | 0.98 | 5.8 | 45.7 | 19.39 to 19.60 | 5.48e-13 | 0.02 |
| out_same_u3 | out | 0.42/8.0 | 3 | 20873 | 0.050 | g3 | 95.3 | 0.725 | 5.6 | 45.7 | 19.42 to 19.60 | 1.21e-12 | 0.2 | taken
| out_same_u3 | out | 0.42/8.0 | 3 | 20873 | 0.050 | b20v0 | 95.9 | 1.102 | 7.3 | 45.7 | 19.47 to 19.59 | 1.63e-12 | -0.102 |
| out_same_u5 | out | 0.42/8.0 | 5 | 34789 | 0.070 | g1 | 103.1 | not run | 5.8 | 30.9 | 19.42 to 19.64 | 6.68e-13 |  |
| out_same_u5 | out | 0.42/8.0 | 5 | 34789 | 0.070 | g3 | 83.3 | 0.879 | 5.2 | 30.9 | 19.46 to 19.64 | 1.8e-12 | 0.121 |
| out_same_u5 | out | 0.42/8.0 | 5 | 34789 | 0.070 | b20v0 | 75.7 | not run | 4.6 | 30.9 | 19.51 to 19.63 | 3e-12 |  |
| out_l2p0_u3 | out | 0.42/2.0 | 3 | 20873 | none | | | | 6.6 at V_B = 0 | | | | |
| out_l2p0_u5 | out | 0.42/2.0 | 5 | 34789 | 0.060 | g1 | 114.4 | not run | 5.1 | 30.9 | 19.50 to 19.65 | 1.39e-13 |  |
| out_l2p0_u5 | out | 0.42/2.0 | 5 | 34789 | 0.060 | g3 | 114.4 | 0.76 | 5.4 | 30.9 | 19.51 to 19.65 | 3.53e-13 | 0.188 |
| out_l2p0_u5 | out | 0.42/2.0 | 5 | 34789 | 0.060 | b20v0 | 114.6 | not run | 6.3 | 30.9 | 19.53 to 19.65 | 6.52e-13 |  |

The cards are g1 (the card of record), g3 (3 times its js and jsw) and b20v0 (the pfet_20v0 card). The p-well current is positive into node in. THD, and with it the margin, is run at the other cards for the option taken only.

The option taken is out_same_u3: the deep n-well tied to out, MN2 at 0.42/8.0 um and 3 units of C_F, with a margin of 0.200 at 3 times the card of record.

Its rows against the leakage of the card of record, at the same V_B:

| js and jsw (x) | bias (mV) | THD (%) | f_L (Hz) | f_H (kHz) | gain (dB) |
|---|---|---|---|---|---|
| 1 | 95.3 (sf_m20) | 0.980 (sf_85, MN3 high, MN2 high) | 5.8 (sf_85) | 45.7 | 19.39 to 19.60 |
| 3 | 95.3 (sf_m20) | 0.725 (sf_85, MN3 high, MN2 high) | 5.6 (sf_85) | 45.7 | 19.42 to 19.60 |
| 5 | 95.3 (sf_m20) | 0.635 (ss_85, MN3 low, MN2 low) | 5.9 (sf_85) | 45.7 | 19.43 to 19.60 |
| 10 | 95.3 (sf_m20) | 1.387 (ss_85, MN3 low, MN2 low) | 9.0 (ss_85) | 45.7 | 19.45 to 19.60 |
| 30 | 95.3 (sf_m20) | 4.325 (ss_85, MN3 low, MN2 low) | 28.1 (ss_85) | 45.7 | 19.46 to 19.60 |
| 100 | 98.0 (sf_85) | 12.649 (ss_85, MN3 low, MN2 high) | 94.8 (ss_85) | 45.7 | 19.46 to 19.59 |

| row | first fails at (x) |
|---|---|
| bias | beyond 100 |
| thd | 10 |
| f_low | beyond 100 |
| f_high | beyond 100 |
| gain | beyond 100 |

## Step 2: width of MN1

Written by `fesgate size specs/lfp.tcl`. MN1 is swept with MP1 fixed, on the schematic netlist pfga_core.spice with the sizes and V_B = 0.050 V that step 3 takes. Step 2 runs once before step 3 and once after it, and this is the second run. Each corner takes two ngspice processes, one for the inverter curves of every width and one for the buffer curves at V_B and at V_B = 0. The buffer curve is where the current into a forced node in crosses zero, and the bias point is solved from the two curves. The smallest width whose worst offset over the corners lies within 5 mV of the least one seen is taken.

Vout in mV at the solved bias point:

| W of MN1 (um) | tt_27 | tt_m20 | tt_85 | ff_m20 | ff_85 | ss_m20 | ss_85 | fs_m20 | fs_85 | sf_m20 | sf_85 | worst offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 755.8 | 698.3 | 804.0 | 740.1 | 868.3 | 660.5 | 744.6 | 806.1 | 957.3 | 602.0 | 711.9 | 357.3 |
| 0.75 | 735.3 | 682.0 | 778.2 | 723.1 | 840.7 | 644.4 | 719.8 | 785.5 | 922.9 | 588.9 | 690.2 | 322.9 |
| 1.0 | 720.9 | 671.0 | 759.8 | 710.6 | 820.0 | 634.1 | 703.3 | 771.2 | 898.3 | 580.0 | 674.9 | 298.3 |
| 1.5 | 699.2 | 654.6 | 731.6 | 691.7 | 788.1 | 619.6 | 678.2 | 749.6 | 860.3 | 567.1 | 651.6 | 260.3 |
| 2.0 | 684.3 | 643.6 | 712.1 | 678.5 | 765.5 | 610.1 | 661.1 | 734.9 | 833.8 | 558.4 | 635.6 | 233.8 |
| 3.0 | 663.9 | 628.8 | 684.8 | 660.3 | 733.7 | 597.6 | 637.8 | 714.9 | 796.8 | 546.8 | 613.4 | 196.8 |
| 4.0 | 649.3 | 617.7 | 665.9 | 646.9 | 711.7 | 588.2 | 621.6 | 700.3 | 771.5 | 538.0 | 597.7 | 171.5 |
| 6.0 | 627.5 | 601.3 | 637.1 | 627.1 | 678.2 | 574.1 | 597.0 | 679.1 | 733.5 | 524.5 | 573.8 | 133.5 |
| 8.0 | 612.6 | 590.1 | 617.0 | 613.8 | 654.7 | 564.6 | 579.9 | 664.8 | 707.1 | 515.4 | 557.0 | 107.1 |
| 12.0 | 593.7 | 576.5 | 591.5 | 596.9 | 624.7 | 553.5 | 558.6 | 646.9 | 673.6 | 504.7 | 536.2 | 95.3 |
| 16.0 | 580.7 | 567.0 | 574.0 | 585.2 | 604.1 | 545.7 | 543.8 | 634.6 | 650.7 | 497.1 | 521.7 | 102.9 |

V_M in mV, where the inverter curve crosses Vout = Vin:

| W of MN1 (um) | tt_27 | tt_m20 | tt_85 | ff_m20 | ff_85 | ss_m20 | ss_85 | fs_m20 | fs_85 | sf_m20 | sf_85 | |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 704.5 | 647.7 | 776.6 | 688.9 | 820.8 | 610.5 | 732.3 | 749.8 | 883.6 | 553.0 | 673.0 | |
| 0.75 | 684.2 | 631.7 | 751.3 | 672.1 | 794.5 | 594.7 | 707.6 | 730.0 | 853.6 | 540.1 | 651.7 | |
| 1.0 | 670.1 | 620.9 | 733.3 | 659.8 | 774.7 | 584.6 | 691.2 | 716.2 | 832.2 | 531.4 | 636.7 | |
| 1.5 | 648.7 | 604.8 | 705.6 | 641.2 | 744.3 | 570.3 | 666.2 | 695.4 | 798.9 | 518.6 | 613.8 | |
| 2.0 | 634.1 | 593.9 | 686.5 | 628.3 | 722.5 | 560.9 | 649.3 | 681.2 | 775.6 | 510.1 | 598.0 | |
| 3.0 | 614.1 | 579.3 | 659.6 | 610.4 | 691.9 | 548.6 | 626.1 | 661.9 | 743.0 | 498.7 | 576.2 | |
| 4.0 | 599.7 | 568.4 | 641.1 | 597.1 | 670.6 | 539.4 | 610.0 | 647.6 | 720.6 | 490.0 | 560.7 | |
| 6.0 | 578.3 | 552.2 | 612.7 | 577.7 | 638.2 | 525.5 | 585.6 | 627.1 | 686.9 | 476.7 | 537.2 | |
| 8.0 | 563.5 | 541.2 | 592.8 | 564.5 | 615.5 | 516.2 | 568.5 | 613.2 | 663.4 | 467.7 | 520.7 | |
| 12.0 | 545.0 | 527.8 | 567.7 | 547.9 | 586.3 | 505.2 | 547.4 | 595.7 | 633.3 | 457.2 | 500.2 | |
| 16.0 | 532.3 | 518.5 | 550.5 | 536.4 | 566.3 | 497.5 | 532.7 | 583.7 | 612.6 | 449.7 | 486.0 | |

Vout falls with the width at every corner. Averaged over the corners, a doubling of the width lowers Vout by 38.7 mV from 1.0 to 2.0 um, 37.2 mV from 2.0 to 4.0 um, 39.2 mV from 4.0 to 8.0 um.

The width taken is 12.0 um. The planted fault nmos_half_width halves W/L of MN1 by doubling its length, which here lies past the longest lvt bin of 20.0 um, so its shift is not simulated.

With V_B = 0 MN3 is off and the buffer alone sets the point, as in Figure 4b of the PFGA paper.
The point and its offsets from VDD/2 (Section 4) are below, or the solver's reason where it
refused the curves:

| corner | Vin (mV) | Vout (mV) | input offset (mV) | output offset (mV) |
|---|---|---|---|---|
| tt_27 | 545.0 | 544.4 | 55.0 | 55.6 |
| tt_m20 | 527.8 | 526.7 | 72.2 | 73.3 |
| tt_85 | 567.7 | 567.6 | 32.3 | 32.4 |
| ff_m20 | 547.9 | 547.4 | 52.1 | 52.6 |
| ff_85 | 586.3 | 592.1 | 13.7 | 7.9 |
| ss_m20 | 505.2 | 503.6 | 94.8 | 96.4 |
| ss_85 | 547.4 | 546.7 | 52.6 | 53.3 |
| fs_m20 | 595.6 | 614.9 | 4.4 | 14.9 |
| fs_85 | 633.1 | 664.1 | 33.1 | 64.1 |
| sf_m20 | 457.2 | 454.8 | 142.8 | 145.2 |
| sf_85 | 500.2 | 499.2 | 99.8 | 100.8 |

## Step 3: MN3, MN2, MP2 and V_B

Written by `fesgate size specs/lfp.tcl`. Each candidate takes MN2 and MN3 at one length and width 0.42 um, so that Vout - Vin keeps close to V_B, with MP2 at one of its lengths. At the hot corners (tt_85, ff_85, ss_85, fs_85, sf_85) V_B is stepped from 0 to 0.2 V by 10 mV with an .op and an .ac of the schematic top cell at each step, and the highest V_B is kept at which f_L meets the ceiling of 5.6 Hz at every hot corner. Step 4 sets the ceiling from THD, with 3 sigma of MN3's and MN2's mismatch and the capacitors at their low corner, and the two steps repeat until it settles. Each candidate is then run at its V_B at every corner. MN3 must stay in weak inversion, with gm/ID at least 0.8 of the step 1 value at V_GS - V_th = -0.1 V for its length. MP2's channel current and the junction currents at node in (drain of MN3, drain of MN2 to its p-well, source of MP2 and MN2's p-well to the deep n-well, at 3 times the card of record) must each be at most 0.1 of MN3's current. For each length of MN2 and MN3 the shortest MP2 that passes the first two checks is kept, and of those the highest V_B is taken.

| MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst hot f_L (Hz) | least gm/ID share | worst MP2 share | worst junction share |
|---|---|---|---|---|---|---|
| 0.5 | 2.0 | none | 32.6 at V_B = 0 | | | |
| 0.5 | 4.0 | none | 23.2 at V_B = 0 | | | |
| 0.5 | 8.0 | none | 20.1 at V_B = 0 | | | |
| 0.5 | 20.0 | none | 20.1 at V_B = 0 | | | |
| 1.0 | 2.0 | none | 25.5 at V_B = 0 | | | |
| 1.0 | 4.0 | none | 17.5 at V_B = 0 | | | |
| 1.0 | 8.0 | none | 13.8 at V_B = 0 | | | |
| 1.0 | 20.0 | none | 12.6 at V_B = 0 | | | |
| 2.0 | 2.0 | none | 18.3 at V_B = 0 | | | |
| 2.0 | 4.0 | none | 12.0 at V_B = 0 | | | |
| 2.0 | 8.0 | none | 9.2 at V_B = 0 | | | |
| 2.0 | 20.0 | none | 7.4 at V_B = 0 | | | |
| 4.0 | 2.0 | none | 13.6 at V_B = 0 | | | |
| 4.0 | 4.0 | none | 9.0 at V_B = 0 | | | |
| 4.0 | 8.0 | none | 6.8 at V_B = 0 | | | |
| 4.0 | 20.0 | 0.000 | 5.5 (ff_85) | 1.13 (ff_85) | 3.44 (fs_85) | 3.28 (fs_85) |
| 8.0 | 2.0 | none | 10.5 at V_B = 0 | | | |
| 8.0 | 4.0 | none | 7.2 at V_B = 0 | | | |
| 8.0 | 8.0 | none | 5.7 at V_B = 0 | | | |
| 8.0 | 20.0 | 0.050 | 5.6 (sf_85) | 1.12 (ff_85) | 1.36 (fs_85) | 2.12 (fs_85) | taken

The candidate taken has MN2 and MN3 at 0.42/8.0 um, MP2 at 0.42/20.0 um and V_B = 0.050 V. The check on MP2's channel current misses: it is 1.36 of MN3's current at fs_85 against 0.1. The check on the junction current at node in misses: it is 2.12 of MN3's current at fs_85 against 0.1. No MP2 in the kit's lvt range, up to 20.0 um long, passes the MP2 check with the present C_F. A larger C_F lets MN3 carry more current for the same f_L, which helps both checks. Step 4 chooses C_F, and its count scan shows the shares at each count.

Step 2 then ran again at this V_B. With the sizes in sizing.tcl, at every corner:

| corner | Vout (mV) | I_MN3 (A) | gm/ID of MN3 (1/V) | step 1 gm/ID (1/V) | MP2 share | junction share | f_L .ac (Hz) | f_L predicted (Hz) | ratio | f_H (kHz) | gain (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 593.7 | 1.71e-13 | 30.4 | 26.3 | 0.000494 | 0.0148 | 0.2088 | 0.2098 | 1.005 | 119.3 | 19.59 |
| tt_m20 | 576.5 | 7.7e-15 | 36.1 | 30.0 | 2.96e-05 | 0.000476 | 0.01119 | 0.01125 | 1.005 | 88.0 | 19.59 |
| tt_85 | 591.5 | 2.58e-12 | 25.3 | 22.5 | 0.0109 | 0.717 | 2.792 | 2.792 | 1.000 | 144.7 | 19.56 |
| ff_m20 | 596.9 | 2.17e-14 | 36.1 | 30.0 | 0.000419 | 0.000168 | 0.03157 | 0.03167 | 1.003 | 131.5 | 19.59 |
| ff_85 | 624.7 | 5.53e-12 | 25.2 | 22.6 | 0.0558 | 0.409 | 5.394 | 5.396 | 1.000 | 173.3 | 19.51 |
| ss_m20 | 553.3 | 2.67e-15 | 36.1 | 30.0 | 2.01e-06 | 0.00138 | 0.003863 | 0.003894 | 1.008 | 48.3 | 19.56 |
| ss_85 | 558.6 | 1.17e-12 | 25.4 | 22.5 | 0.00185 | 1.12 | 2.496 | 2.502 | 1.002 | 114.8 | 19.57 |
| fs_m20 | 646.9 | 2.26e-15 | 36.2 | 30.0 | 0.0543 | 0.0016 | 0.003618 | 0.003635 | 1.005 | 132.8 | 19.56 |
| fs_85 | 673.6 | 1.08e-12 | 25.4 | 22.5 | 1.36 | 2.12 | 3.046 | 3.066 | 1.007 | 171.9 | 19.42 |
| sf_m20 | 504.7 | 2.62e-14 | 36.1 | 30.0 | 1.74e-08 | 0.000142 | 0.03802 | 0.03822 | 1.005 | 46.0 | 19.58 |
| sf_85 | 536.2 | 6.1e-12 | 25.2 | 22.5 | 4.39e-05 | 0.361 | 5.532 | 5.545 | 1.002 | 115.2 | 19.60 |

The current budget of node in at the same points, with MN2's p-well junction tied to out at 3 times the card of record. Currents are in A, and the p-well junction's is positive into in. The junctions of MN3's drain, MN2's drain to its own p-well and MP2's source are drawn by the device models, and the p-well junction is added in every deck. Conductances are in S: gm of MN2, whose source is in, gds of MN3, gm + gds of MP2, and the p-well junction's own conductance. At the hot corners the p-well junction sees only Vout - Vin in reverse and saturates once that passes a few U_T, so its current counts as well as its conductance.

| corner | Vout - Vin (mV) | MN3 | MN2 | MP2 channel | MN3 drain | MN2 drain | MP2 source | p-well | p-well share | gm MN2 | gds MN3 | MP2 | p-well |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 48.9 | 1.71e-13 | 1.7e-13 | 8.47e-17 | 6.68e-16 | 6.69e-16 | 1.02e-16 | 1.1e-15 | 0.00643 | 5.18e-12 | 4.42e-14 | 2.51e-15 | 8.29e-15 |
| tt_m20 | 48.8 | 7.7e-15 | 7.69e-15 | 2.28e-19 | 1.22e-18 | 1.36e-18 | 7.73e-19 | 3.09e-19 | 4.02e-05 | 2.78e-13 | 2.3e-15 | 8.04e-18 | 2.59e-18 |
| tt_85 | 23.8 | 2.58e-12 | 1.35e-12 | 2.81e-14 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.21e-12 | 0.469 | 3.42e-11 | 5.67e-13 | 6.93e-13 | 3.47e-11 |
| ff_m20 | 49.2 | 2.17e-14 | 2.17e-14 | 9.1e-18 | 1.24e-18 | 1.34e-18 | 7.52e-19 | 3.1e-19 | 1.43e-05 | 7.84e-13 | 6.45e-15 | 3.2e-16 | 2.57e-18 |
| ff_85 | 38.5 | 5.53e-12 | 4.16e-12 | 3.08e-13 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.62e-12 | 0.294 | 1.05e-10 | 1.21e-12 | 7.49e-12 | 2.23e-11 |
| ss_m20 | 48.3 | 2.67e-15 | 2.65e-15 | 5.37e-21 | 1.19e-18 | 1.38e-18 | 7.95e-19 | 3.08e-19 | 0.000116 | 9.59e-14 | 8.03e-16 | 1.89e-19 | 2.63e-18 |
| ss_85 | 11.3 | 1.17e-12 | 4.49e-13 | 2.17e-15 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 6.79e-13 | 0.578 | 1.14e-11 | 2.6e-13 | 5.38e-14 | 5.07e-11 |
| fs_m20 | 51.3 | 2.26e-15 | 2.37e-15 | 1.22e-16 | 1.29e-18 | 1.29e-18 | 7.05e-19 | 3.16e-19 | 0.00014 | 8.58e-14 | 6.6e-16 | 4.28e-15 | 2.43e-18 |
| fs_85 | 40.5 | 1.08e-12 | 8.39e-13 | 1.47e-12 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.67e-12 | 1.54 | 2.13e-11 | 2.35e-13 | 3.46e-11 | 2.11e-11 |
| sf_m20 | 47.7 | 2.62e-14 | 2.62e-14 | 4.57e-22 | 1.15e-18 | 1.43e-18 | 8.43e-19 | 3.07e-19 | 1.17e-05 | 9.46e-13 | 8.03e-15 | 1.62e-20 | 2.67e-18 |
| sf_85 | 36.1 | 6.1e-12 | 4.48e-12 | 2.68e-16 | 2.94e-13 | 2.94e-13 | 4.94e-14 | 1.57e-12 | 0.257 | 1.13e-10 | 1.37e-12 | 6.68e-15 | 2.41e-11 |

From the kit's mismatch parameters, the threshold of MN3 at 0.42/8.0 um has a sigma of 2.98 mV, so 3 sigma is 8.9 mV. At sf_85, the worst hot corner, MN3 runs at gm/ID = 25.2 1/V, and a threshold 3 sigma low raises its current and f_L 1.25 times, from 5.5 Hz to 6.9 Hz. MN2 has the same size, and 3 sigma of its threshold moves Vout by 8.9 mV without changing f_L. Step 4 holds THD at 3 sigma of both.

## Step 4: C_IN and the f_L ceiling

Written by `fesgate size specs/lfp.tcl`. THD is Equation 1 of the PFGA paper (Section 6) up to the third harmonic, from the fundamental and harmonics of a transient at 100 Hz over 10 whole cycles after 20 cycles of settling, as in the thd testbench, but with the solver's step held to 1/100 of a cycle against the testbench's 1/400. On the spike design that moved THD by 1 % of itself or less and took a third of the time. The sweep below is the study of Table 3 of the paper, at sf_85, the hot corner of the worst case below. C_IN and C_F are ideal capacitors at the ratio of 10, the devices and V_B are those of sizing.tcl, and the source amplitude is fixed at 5.378 mV, the one that gives about 102.5 mVpp out in the design.

| C_IN (pF) | C_F (fF) | f_L (Hz) | fundamental (mVpp) | second (uV) | third (uV) | THD (%) |
|---|---|---|---|---|---|---|
| 0.01 | 1 | 512.3 | 0.48 | 0.21 | 0.00 | 0.089 |
| 0.02 | 2 | 499.4 | 0.96 | 0.82 | 0.01 | 0.170 |
| 0.05 | 5 | 469 | 2.40 | 5.14 | 0.02 | 0.429 |
| 0.1 | 10 | 422.5 | 4.77 | 20.00 | 0.15 | 0.838 |
| 0.2 | 20 | 353.4 | 9.44 | 74.85 | 1.22 | 1.586 |
| 0.5 | 50 | 236 | 22.53 | 365.36 | 16.84 | 3.247 |
| 1 | 100 | 151.8 | 40.57 | 893.31 | 84.83 | 4.423 |
| 2 | 200 | 88.86 | 63.69 | 1364.05 | 233.57 | 4.346 |
| 5 | 500 | 39.32 | 88.21 | 1138.28 | 314.91 | 2.678 |
| 10 | 1000 | 20.44 | 97.22 | 701.47 | 227.10 | 1.517 |
| 20 | 2000 | 10.44 | 101.01 | 381.18 | 131.50 | 0.798 |

THD rises to 4.42 % at C_IN = 1 pF, where f_L is 152 Hz, and falls beyond it, as f_L moves below the tone and the feedback's low-pass removes the buffer's current from node in.

With the design's own capacitors (30 and 3 MIM units of 25.0 x 25.0 um) at the same corner and amplitude, f_L is 5.6 Hz and THD against the tone is:

| tone (Hz) | fundamental (mVpp) | THD (%) |
|---|---|---|
| 10 | 87.90 | 3.656 |
| 20 | 98.03 | 2.053 |
| 50 | 101.86 | 0.854 |
| 100 | 102.47 | 0.430 |
| 200 | 102.62 | 0.218 |
| 300 | 102.63 | 0.154 |
| 500 | 102.62 | 0.114 |
| 1000 | 102.59 | 0.089 |

The THD peak lies at 10 Hz, below the band's lower edge of 20 Hz.

At the test level, with the source set for about 102.5 mVpp out as in the thd testbench, THD of the design's sizes at the hot corners and at V_B near its own is, as THD (%) at f_L (Hz):

| corner | V_B = 0.030 V | V_B = 0.040 V | V_B = 0.050 V | V_B = 0.060 V | V_B = 0.070 V |
|---|---|---|---|---|---|
| tt_85 | 0.227 at 3.1 | 0.166 at 2.9 | 0.103 at 2.8 | 0.106 at 2.8 | 0.215 at 3.2 |
| ff_85 | 0.157 at 4.7 | 0.232 at 4.9 | 0.378 at 5.4 | 0.581 at 6.4 | 0.843 at 8.0 |
| ss_85 | 0.328 at 2.9 | 0.296 at 2.7 | 0.255 at 2.5 | 0.203 at 2.3 | 0.138 at 2.0 |
| fs_85 | 0.343 at 3.3 | 0.331 at 3.2 | 0.319 at 3.1 | 0.308 at 2.9 | 0.303 at 2.8 |
| sf_85 | 0.155 at 4.6 | 0.256 at 4.8 | 0.430 at 5.6 | 0.661 at 6.8 | 0.955 at 8.7 |

Each hot corner is then run with the MIM capacitors at the kit's nominal and low corners, and each of those with MN3's threshold 3 sigma low (8.93 mV, as a higher gate) and MN2's 3 sigma high or low (8.93 mV, a source in series with its gate). With the capacitors low MN3's threshold is also taken 3 sigma high, with MN2's either way. The worst of the 40 cases at each V_B:

| V_B (V) | worst case THD (%) | case | worst hot f_L, nominal (Hz) | meets 0.8 % |
|---|---|---|---|---|
| 0.030 | 0.401 | ss_85, capacitors low, MN3 high and MN2 low | 4.7 | yes |
| 0.040 | 0.470 | sf_85, capacitors low, MN3 low and MN2 high | 4.9 | yes |
| 0.050 | 0.725 | sf_85, capacitors low, MN3 low and MN2 high | 5.6 | yes |
| 0.060 | 1.048 | sf_85, capacitors low, MN3 low and MN2 high | 6.8 | no |
| 0.070 | 1.455 | sf_85, capacitors low, MN3 low and MN2 high | 8.7 | no |

The highest V_B whose worst case meets 0.8 of the THD limit is 0.050 V, and its worst hot f_L gives the ceiling of 5.6 Hz.

Each pass runs step 3 at the ceiling and C_F it is given, then step 4 on the sizes taken. Step 4 takes the f_L ceiling from the THD search above, and it then runs every count of C_F units at the highest V_B that meets that ceiling at every hot corner and takes the smallest count at which MN3 stays in weak inversion, the junction currents at node in are at most 0.1 of MN3's at every corner below 85 C, and f_H stays above 300 Hz at every corner. The loop ends when step 4 gives back the ceiling and the count that step 3 used, or after 3 passes.

| pass | ceiling used (Hz) | C_F units used | MN2, MN3 L (um) | MP2 L (um) | V_B (V) | worst case THD (%) | ceiling found (Hz) | C_F units found | V_B found (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 5.6 | 3 | 8.0 | 20.0 | 0.050 | 0.725 | 5.6 | 3 | 0.050 |

The loop settled. The count scan of the last pass, at its ceiling of 5.6 Hz:

| C_F units | C_IN (pF) | V_B (V) | worst hot f_L (Hz) | worst MP2 share | worst junction share | worst junction share below the hot corners | least f_H (kHz) | passes |
|---|---|---|---|---|---|---|---|---|
| 1 | 12.65 | none | 14.4 at V_B = 0 | | | | | no |
| 2 | 25.30 | none | 7.3 at V_B = 0 | | | | | no |
| 3 | 37.95 | 0.050 | 5.57 (sf_85) | 1.36 (fs_85) | 2.12 (fs_85) | 0.0148 (tt_27) | 45.7 (sf_m20) | yes, taken |
| 4 | 50.60 | 0.060 | 5.11 (sf_85) | 0.953 (fs_85) | 1.71 (fs_85) | 0.0112 (tt_27) | 36.8 (sf_m20) | yes |
| 6 | 75.90 | 0.070 | 4.38 (sf_85) | 0.648 (fs_85) | 1.38 (fs_85) | 0.00845 (tt_27) | 26.5 (sf_m20) | yes |
| 8 | 101.20 | 0.080 | 4.29 (sf_85) | 0.421 (fs_85) | 1.11 (fs_85) | 0.00631 (tt_27) | 20.7 (sf_m20) | yes |
| 12 | 151.81 | 0.100 | 4.89 (sf_85) | 0.152 (fs_85) | 0.723 (fs_85) | 0.00349 (tt_27) | 14.0 (sf_m20) | yes |
| 16 | 202.41 | 0.110 | 4.8 (sf_85) | 0.0862 (fs_85) | 0.576 (fs_85) | 0.00259 (tt_27) | 11.0 (sf_m20) | yes |

## The inverter for noise

Written by `fesgate size specs/lfp.tcl`. The inverter is self-biased at its switching point, so its current follows from the sizes of MN1 and MP1. Once steps 2 to 4 have settled, MP1 is swept over the lengths 4.0, 8.0, 12.0, 16.0 um and W/L of 0.42, 0.84, 1.26, 1.68, 2.1, 2.52, with MN1 at the same length and 0.3 of MP1's W/L and the rest of the design as it stands. The sweep sets MP1 and the length of both devices, and step 2 sets the width of MN1 for the bias. Each point is run on the schematic at every corner with an .op, an .ac and a .noise referred to the input source from 20 to 300 Hz, with MN2's p-well junction at 3 times the card of record as in every sizing deck, and the point's levelled THD at fs_85. Each point is drawn by the layout generator for its area. NEF is V_rms sqrt(2 I_DD / (pi U_T 4kT BW)) at tt_27 with BW = 280 Hz. A point must keep the gain (16 to 20.5 dB, as the .ac peak) and f_H (at least 300 Hz) at every corner, the supply current at every corner within 0.8 of the supply row's 5 uA, because step 2 then sets the width of MN1, THD at fs_85 within 0.8 of the 1 % limit as in step 4, and the layout within the area row's 40000 um2. Of the points that meet all of these, the one with the lowest noise at tt_27 is taken.

| L (um) | MP1 W/L | MN1 W (um) | MP1 W (um) | gate area (um2) | worst supply (uA) | noise at tt_27 (uVrms) | worst noise (uVrms) | NEF at tt_27 | gain (dB) | least f_H (kHz) | THD at fs_85 (%) | layout (um2) | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4.0 | 0.42 | 0.5 | 1.68 | 9 | 0.734 (ff_85) | 13.03 | 20.02 (fs_85) | 16.34 | 18.77 to 19.41 | 8.1 (ss_m20) | 1.104 | 30883 | thd |
| 4.0 | 0.84 | 1.01 | 3.36 | 17 | 1.423 (ff_85) | 8.82 | 13.59 (fs_85) | 15.63 | 18.88 to 19.43 | 17.1 (ss_m20) | 0.907 | 31071 | thd |
| 4.0 | 1.26 | 1.51 | 5.04 | 26 | 2.110 (ff_85) | 7.05 | 10.91 (fs_85) | 15.26 | 19.04 to 19.46 | 25.0 (ss_m20) | 0.700 | 31407 | none |
| 4.0 | 1.68 | 2.02 | 6.72 | 35 | 2.825 (ff_85) | 5.99 | 9.33 (fs_85) | 14.92 | 19.08 to 19.46 | 33.3 (sf_m20) | 0.628 | 31743 | none |
| 4.0 | 2.10 | 2.52 | 8.4 | 44 | 3.542 (ff_85) | 5.35 | 8.35 (fs_85) | 14.95 | 19.09 to 19.46 | 41.7 (sf_m20) | 0.617 | 32079 | none |
| 4.0 | 2.52 | 3.02 | 10.08 | 52 | 4.263 (ff_85) | 4.89 | 7.64 (fs_85) | 15.02 | 19.09 to 19.46 | 50.6 (sf_m20) | 0.615 | 32415 | supply_current |
| 8.0 | 0.42 | 1.01 | 3.36 | 35 | 0.699 (ff_85) | 6.36 | 9.76 (fs_85) | 7.87 | 19.16 to 19.51 | 8.2 (ss_m20) | 0.594 | 31071 | none |
| 8.0 | 0.84 | 2.02 | 6.72 | 70 | 1.368 (ff_85) | 4.35 | 6.72 (fs_85) | 7.55 | 19.35 to 19.55 | 15.8 (sf_m20) | 0.342 | 31743 | none |
| 8.0 | 1.26 | 3.02 | 10.08 | 105 | 2.061 (ff_85) | 3.56 | 5.51 (fs_85) | 7.60 | 19.37 to 19.55 | 23.8 (sf_m20) | 0.327 | 32415 | none |
| 8.0 | 1.68 | 4.03 | 13.44 | 140 | 2.763 (ff_85) | 3.10 | 4.83 (fs_85) | 7.73 | 19.37 to 19.56 | 32.5 (sf_m20) | 0.330 | 33087 | none |
| 8.0 | 2.10 | 5.04 | 16.8 | 175 | 3.470 (ff_85) | 2.79 | 4.36 (fs_85) | 7.82 | 19.37 to 19.56 | 41.1 (sf_m20) | 0.332 | 33758 | none |
| 8.0 | 2.52 | 6.05 | 20.16 | 210 | 4.234 (fs_85) | 2.58 | 4.03 (fs_85) | 7.99 | 19.41 to 19.60 | 50.6 (sf_m20) | 0.330 | 34430 | supply_current |
| 12.0 | 0.42 | 1.51 | 5.04 | 79 | 0.692 (ff_85) | 4.32 | 6.56 (fs_85) | 5.38 | 19.27 to 19.54 | 8.4 (sf_m20) | 0.476 | 31407 | none |
| 12.0 | 0.84 | 3.02 | 10.08 | 157 | 1.380 (ff_85) | 3.00 | 4.61 (fs_85) | 5.26 | 19.37 to 19.55 | 16.1 (sf_m20) | 0.325 | 32415 | none |
| 12.0 | 1.26 | 4.54 | 15.12 | 236 | 2.085 (fs_85) | 2.48 | 3.84 (fs_85) | 5.38 | 19.37 to 19.56 | 24.7 (sf_m20) | 0.330 | 33422 | none |
| 12.0 | 1.68 | 6.05 | 20.16 | 315 | 2.836 (fs_85) | 2.18 | 3.40 (ff_85) | 5.55 | 19.41 to 19.60 | 33.0 (sf_m20) | 0.330 | 34430 | none |
| 12.0 | 2.10 | 7.56 | 25.2 | 393 | 3.587 (fs_85) | 1.98 | 3.11 (ff_85) | 5.67 | 19.43 to 19.62 | 42.7 (sf_m20) | 0.330 | 35438 | none |
| 12.0 | 2.52 | 9.07 | 30.24 | 472 | 4.308 (fs_85) | 1.82 | 2.89 (ff_85) | 5.72 | 19.43 to 19.61 | 51.2 (sf_m20) | 0.333 | 36446 | supply_current |
| 16.0 | 0.42 | 2.02 | 6.72 | 140 | 0.689 (ff_85) | 3.28 | 4.95 (fs_85) | 4.05 | 19.36 to 19.55 | 8.0 (sf_m20) | 0.339 | 31743 | none |
| 16.0 | 0.84 | 4.03 | 13.44 | 280 | 1.389 (fs_85) | 2.35 | 3.60 (fs_85) | 4.16 | 19.37 to 19.56 | 16.0 (sf_m20) | 0.329 | 33087 | none |
| 16.0 | 1.26 | 6.05 | 20.16 | 419 | 2.132 (fs_85) | 1.96 | 3.05 (ff_85) | 4.33 | 19.41 to 19.59 | 25.0 (sf_m20) | 0.332 | 34430 | none |
| 16.0 | 1.68 | 8.06 | 26.88 | 559 | 2.877 (fs_85) | 1.73 | 2.74 (ff_85) | 4.45 | 19.43 to 19.61 | 34.0 (sf_m20) | 0.334 | 35774 | none |
| 16.0 | 2.10 | 10.08 | 33.6 | 699 | 3.602 (fs_85) | 1.57 | 2.53 (ff_85) | 4.51 | 19.41 to 19.61 | 42.3 (sf_m20) | 0.338 | 37118 | none, taken |
| 16.0 | 2.52 | 12.1 | 40.32 | 839 | 4.327 (fs_85) | 1.45 | 2.37 (ff_85) | 4.58 | 19.40 to 19.60 | 50.0 (sf_m20) | 0.343 | 38461 | supply_current |

The point taken has MP1 at 33.6/16.0 um, with MN1 at 10.08/16.0 um in the sweep, and 1.57 uVrms at tt_27. Its input-referred density there is 233 nV/rtHz at 20 Hz and 57 nV/rtHz at 300 Hz, so it still falls across the band as flicker noise does. A longer inverter of the same W/L has less flicker noise but more gate capacitance at node in, which divides the signal by C_IN / (C_IN + C_F + C_G), and a wider one draws more current against the supply row.

The point taken has the MP1 and length of sizing.tcl, so steps 2 to 4 stand as run, with MN1 at 12.0/16.0 um from step 2.
