# demo sizes

## Step 3: MN3, MN2, MP2 and V_B

| corner | f_L (Hz) |
|---|---|
| ss_85 | 30.0 |

## Step 4: C_IN and the f_L ceiling

Written by `fesgate size specs/demo.tcl`. The sweep below is the study of C_IN at sf_85, with the
source amplitude fixed.

| C_IN (pF) | C_F (fF) | f_L (Hz) | THD (%) |
|---|---|---|---|
| 0.1 | 10 | 553 | 1.268 |
| 1 | 100 | 165.2 | 1.119 |
| 10 | 1000 | 20.62 | 0.172 |

With the design's own capacitors at the same corner and amplitude, THD against the tone is:

| tone (Hz) | fundamental (mVpp) | THD (%) |
|---|---|---|
| 100 | 90.76 | 3.280 |
| 300 | 100.99 | 1.222 |
| 1000 | 102.50 | 0.374 |

## The inverter for noise

| L (um) | noise (uVrms) |
|---|---|
| 8.0 | 3.78 |
