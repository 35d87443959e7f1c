| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop unity-gain frequency (extracted core) | at least 30 | 57.4.12 | MHz | ff_hot_low | 57.412 | 57.412 | met on the schematic |
