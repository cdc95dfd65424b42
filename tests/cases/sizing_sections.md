# pfga_spike sizes

Written by hand and kept.

## Step 1: operating point

Table of the last run.

## Step 2: width of MN1

Table of the last run.

## Capacitors

Written by hand and kept.
