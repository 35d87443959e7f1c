# Crossing corners

The sign-off corners pair slow transistors with a low supply and worst-case passives, and fast
transistors with a high supply and best-case passives. The crossings below are other combinations that
the specification's ranges allow. Each block's shortest bench runs once at each of them, outside CI.
The runs below were made on commit 7e19069.

The corners are defined in crossings/zifamp_crossings.toml, which includes signoff/zifamp.toml and adds
corners only, so every row and limit is the one that CI holds the design to (the specification's limits
in signoff/zifamp.limits.toml and the project's own rows). Rows with mismatch samples run their own
fixed-seed samples. Rows that set their own temperature or supply are left out. As in CI,
the core is simulated from its extracted layout (capacitance only) and the other blocks from their
schematics, which is why signoff's result column reads 'on the schematic'. This page is written by
`make crossings` (crossings/crossings.py), and the run column names each run's folder under build/.

## Corners

| corner | process | supply (V) | temperature (C) | vicm (V) | resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_lowcm | ss | 1.08 | -40 | 0.20 | wcs |
| ff_hot_low | ff | 1.08 | 85 | 0.20 | bcs |
| ss_hot_bcs | ss | 1.08 | 85 | 0.30 | bcs |
| ff_cold_wcs | ff | 1.32 | -40 | 0.20 | wcs |

## Results

| block | bench | corner | row | limit | worst | where | result | run |
|---|---|---|---|---|---|---|---|---|
| core | openloop | ss_cold_lowcm | dc_gain | at least 55 dB | 62.26 | ss_cold_lowcm vicm=0.2 | met on the schematic | build/crossings/openloop-ss_cold_lowcm |
| core | openloop | ss_cold_lowcm | ugf | at least 30 MHz | 62.6 | ss_cold_lowcm | met on the schematic | build/crossings/openloop-ss_cold_lowcm |
| core | openloop | ff_hot_low | dc_gain | at least 55 dB | 55.99 | ff_hot_low vicm=0.2 | met on the schematic | build/crossings/openloop-ff_hot_low |
| core | openloop | ff_hot_low | ugf | at least 30 MHz | 52.68 | ff_hot_low | met on the schematic | build/crossings/openloop-ff_hot_low |
| core | openloop | ss_hot_bcs | dc_gain | at least 55 dB | 56.89 | ss_hot_bcs vicm=0.2 | met on the schematic | build/crossings/openloop-ss_hot_bcs |
| core | openloop | ss_hot_bcs | ugf | at least 30 MHz | 49.59 | ss_hot_bcs | met on the schematic | build/crossings/openloop-ss_hot_bcs |
| core | openloop | ff_cold_wcs | dc_gain | at least 55 dB | 63.06 | ff_cold_wcs vicm=0.2 | met on the schematic | build/crossings/openloop-ff_cold_wcs |
| core | openloop | ff_cold_wcs | ugf | at least 30 MHz | 68.07 | ff_cold_wcs | met on the schematic | build/crossings/openloop-ff_cold_wcs |
| core | stability | ss_cold_lowcm | pm_diff | at least 55 deg | 70.29 | ss_cold_lowcm | met on the schematic | build/crossings/stability-ss_cold_lowcm |
| core | stability | ss_cold_lowcm | pm_cmfb | at least 55 deg | 66.68 | ss_cold_lowcm | met on the schematic | build/crossings/stability-ss_cold_lowcm |
| core | stability | ss_cold_lowcm | pm_diff_g16 | at least 55 deg | 62.78 | ss_cold_lowcm | met on the schematic | build/crossings/stability-ss_cold_lowcm |
| core | stability | ss_cold_lowcm | pm_cmfb_g16 | at least 55 deg | 74.44 | ss_cold_lowcm | met on the schematic | build/crossings/stability-ss_cold_lowcm |
| core | stability | ff_hot_low | pm_diff | at least 55 deg | 68.58 | ff_hot_low | met on the schematic | build/crossings/stability-ff_hot_low |
| core | stability | ff_hot_low | pm_cmfb | at least 55 deg | 67.23 | ff_hot_low | met on the schematic | build/crossings/stability-ff_hot_low |
| core | stability | ff_hot_low | pm_diff_g16 | at least 55 deg | 64.88 | ff_hot_low | met on the schematic | build/crossings/stability-ff_hot_low |
| core | stability | ff_hot_low | pm_cmfb_g16 | at least 55 deg | 68.82 | ff_hot_low | met on the schematic | build/crossings/stability-ff_hot_low |
| core | stability | ss_hot_bcs | pm_diff | at least 55 deg | 70.12 | ss_hot_bcs | met on the schematic | build/crossings/stability-ss_hot_bcs |
| core | stability | ss_hot_bcs | pm_cmfb | at least 55 deg | 63.52 | ss_hot_bcs | met on the schematic | build/crossings/stability-ss_hot_bcs |
| core | stability | ss_hot_bcs | pm_diff_g16 | at least 55 deg | 65.59 | ss_hot_bcs | met on the schematic | build/crossings/stability-ss_hot_bcs |
| core | stability | ss_hot_bcs | pm_cmfb_g16 | at least 55 deg | 67.44 | ss_hot_bcs | met on the schematic | build/crossings/stability-ss_hot_bcs |
| core | stability | ff_cold_wcs | pm_diff | at least 55 deg | 67.5 | ff_cold_wcs | met on the schematic | build/crossings/stability-ff_cold_wcs |
| core | stability | ff_cold_wcs | pm_cmfb | at least 55 deg | 66.23 | ff_cold_wcs | met on the schematic | build/crossings/stability-ff_cold_wcs |
| core | stability | ff_cold_wcs | pm_diff_g16 | at least 55 deg | 60.09 | ff_cold_wcs | met on the schematic | build/crossings/stability-ff_cold_wcs |
| core | stability | ff_cold_wcs | pm_cmfb_g16 | at least 55 deg | 71.63 | ff_cold_wcs | met on the schematic | build/crossings/stability-ff_cold_wcs |
| bias and core | startup | ss_cold_lowcm | startup | at most 10 us | 6.443 | ss_cold_lowcm | met on the schematic | build/crossings/startup-ss_cold_lowcm |
| bias and core | startup | ss_cold_lowcm | cm_startup | at most 25 mV | 5.302 | ss_cold_lowcm | met on the schematic | build/crossings/startup-ss_cold_lowcm |
| bias and core | startup | ff_hot_low | startup | at most 10 us | 5.073 | ff_hot_low | met on the schematic | build/crossings/startup-ff_hot_low |
| bias and core | startup | ff_hot_low | cm_startup | at most 25 mV | 3.505 | ff_hot_low | met on the schematic | build/crossings/startup-ff_hot_low |
| bias and core | startup | ss_hot_bcs | startup | at most 10 us | 5.233 | ss_hot_bcs | met on the schematic | build/crossings/startup-ss_hot_bcs |
| bias and core | startup | ss_hot_bcs | cm_startup | at most 25 mV | 1.733 | ss_hot_bcs | met on the schematic | build/crossings/startup-ss_hot_bcs |
| bias and core | startup | ff_cold_wcs | startup | at most 10 us | 5.617 | ff_cold_wcs | met on the schematic | build/crossings/startup-ff_cold_wcs |
| bias and core | startup | ff_cold_wcs | cm_startup | at most 25 mV | 2.753 | ff_cold_wcs | met on the schematic | build/crossings/startup-ff_cold_wcs |
| trim | dacsteps | ss_cold_lowcm | dac_dnl | at most 0.25 LSB | 0.1174 | ss_cold_lowcm sample 7 | met on the schematic | build/crossings/dacsteps-ss_cold_lowcm |
| trim | dacsteps | ss_cold_lowcm | dac_half | at most 0.15 LSB | 0.008937 | ss_cold_lowcm sample 7 | met on the schematic | build/crossings/dacsteps-ss_cold_lowcm |
| trim | dacsteps | ff_hot_low | dac_dnl | at most 0.25 LSB | 0.09037 | ff_hot_low sample 7 | met on the schematic | build/crossings/dacsteps-ff_hot_low |
| trim | dacsteps | ff_hot_low | dac_half | at most 0.15 LSB | 0.009005 | ff_hot_low sample 7 | met on the schematic | build/crossings/dacsteps-ff_hot_low |
| trim | dacsteps | ss_hot_bcs | dac_dnl | at most 0.25 LSB | 0.08858 | ss_hot_bcs sample 7 | met on the schematic | build/crossings/dacsteps-ss_hot_bcs |
| trim | dacsteps | ss_hot_bcs | dac_half | at most 0.15 LSB | 0.01072 | ss_hot_bcs sample 7 | met on the schematic | build/crossings/dacsteps-ss_hot_bcs |
| trim | dacsteps | ff_cold_wcs | dac_dnl | at most 0.25 LSB | 0.1176 | ff_cold_wcs sample 7 | met on the schematic | build/crossings/dacsteps-ff_cold_wcs |
| trim | dacsteps | ff_cold_wcs | dac_half | at most 0.15 LSB | 0.00703 | ff_cold_wcs sample 9 | met on the schematic | build/crossings/dacsteps-ff_cold_wcs |
| comparator | comparator | ss_cold_lowcm | comp_offset | at most 3 mV | 1.409 | ss_cold_lowcm, sigma of 10 samples | met on the schematic | build/crossings/comparator-ss_cold_lowcm |
| comparator | comparator | ss_cold_lowcm | comp_decision | at most 150 ns | 2.486 | ss_cold_lowcm | met on the schematic | build/crossings/comparator-ss_cold_lowcm |
| comparator | comparator | ss_cold_lowcm | comp_decision_neg | at most 150 ns | 2.382 | ss_cold_lowcm | met on the schematic | build/crossings/comparator-ss_cold_lowcm |
| comparator | comparator | ss_cold_lowcm | comp_correct | at least 1 flag | 1 | ss_cold_lowcm | met on the schematic | build/crossings/comparator-ss_cold_lowcm |
| comparator | comparator | ff_hot_low | comp_offset | at most 3 mV | 2.45 | ff_hot_low, sigma of 10 samples | met on the schematic | build/crossings/comparator-ff_hot_low |
| comparator | comparator | ff_hot_low | comp_decision | at most 150 ns | 2.216 | ff_hot_low | met on the schematic | build/crossings/comparator-ff_hot_low |
| comparator | comparator | ff_hot_low | comp_decision_neg | at most 150 ns | 2.163 | ff_hot_low | met on the schematic | build/crossings/comparator-ff_hot_low |
| comparator | comparator | ff_hot_low | comp_correct | at least 1 flag | 1 | ff_hot_low | met on the schematic | build/crossings/comparator-ff_hot_low |
| comparator | comparator | ss_hot_bcs | comp_offset | at most 3 mV | 1.619 | ss_hot_bcs, sigma of 10 samples | met on the schematic | build/crossings/comparator-ss_hot_bcs |
| comparator | comparator | ss_hot_bcs | comp_decision | at most 150 ns | 2.879 | ss_hot_bcs | met on the schematic | build/crossings/comparator-ss_hot_bcs |
| comparator | comparator | ss_hot_bcs | comp_decision_neg | at most 150 ns | 2.779 | ss_hot_bcs | met on the schematic | build/crossings/comparator-ss_hot_bcs |
| comparator | comparator | ss_hot_bcs | comp_correct | at least 1 flag | 1 | ss_hot_bcs | met on the schematic | build/crossings/comparator-ss_hot_bcs |
| comparator | comparator | ff_cold_wcs | comp_offset | at most 3 mV | 1.558 | ff_cold_wcs, sigma of 10 samples | met on the schematic | build/crossings/comparator-ff_cold_wcs |
| comparator | comparator | ff_cold_wcs | comp_decision | at most 150 ns | 1.397 | ff_cold_wcs | met on the schematic | build/crossings/comparator-ff_cold_wcs |
| comparator | comparator | ff_cold_wcs | comp_decision_neg | at most 150 ns | 1.36 | ff_cold_wcs | met on the schematic | build/crossings/comparator-ff_cold_wcs |
| comparator | comparator | ff_cold_wcs | comp_correct | at least 1 flag | 1 | ff_cold_wcs | met on the schematic | build/crossings/comparator-ff_cold_wcs |

## Misses

No row was missed and every run finished.
