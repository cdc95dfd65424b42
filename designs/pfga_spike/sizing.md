# pfga_spike starting sizes

These are starting sizes from a short hand calculation. `fesgate size` will replace them and this
file once its four steps are built. The sizes themselves are in sizing.tcl.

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
