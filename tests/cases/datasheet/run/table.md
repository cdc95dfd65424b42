| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| midband gain at 1 kHz | at least 16, at most 20.5 | 20.3 | dB | ff_85 | 16.4 | 20.3 | met |
| lower -3 dB frequency from .ac | at most 250 | 45.6 | Hz | ff_85 | 0.031 | 45.6 | met |
| THD up to the third harmonic at 1 kHz | at most 1 | 0.6048 | % | ff_85 | 0.0512 | 0.6048 | met |
| \|Vout - VDD/2\| at the settled bias point | at most 150 | 41.5 | mV | ss_m20 | 2.607 | 41.5 | met |
| the bias row over 4 mismatch samples at each of two corners | at most 150 | 44 | mV | ss_m20 sample 3 | 35.3 | 44 | met |
| noise efficiency factor | no limit | 2.1537 | x | tt_27 | 1.9 | 3.1 | measured (stretch) |
