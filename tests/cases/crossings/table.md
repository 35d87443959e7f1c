| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain, loaded by the feedback network and 1 pF per side, across the input common-mode range | at least 55 | 54.2 | dB | ff_hot_low vicm=0.2 | 54.2 | 57.134 | missed on the schematic |
| Open-loop unity-gain frequency (extracted core) | at least 30 | 57.412 | MHz | ff_hot_low | 57.412 | 57.412 | met on the schematic |
| OTA input offset after calibration, \|Vos\|, transistors with the logic in d_cosim, fixed-seed mismatch | at most 500 | 123.4 | uV | tt sample 2 | 12.5 | 123.4 | met on the schematic |
