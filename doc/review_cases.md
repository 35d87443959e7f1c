# Design review cases

Written by `make review-cases` (tests/review_cases.py) from schematic runs with no mismatch.

## Planted offset

A DC source in series with the OTA's gp input brings the total pre-trim offset to the target, counted in
the average LSB of the trim bench at the same corner. The search must end on code 8 with |Vos| at most
LSB/2 + 70 uV.

| corner | target (LSB) | LSB (uV) | pre-trim (uV) | code | \|Vos\| after (uV) | limit (uV) | result |
|---|---|---|---|---|---|---|---|
| tt | 7.98 | 506.2 | 4020.1 | 8 | 26.9 | 323.1 | met |
| ss_cold | 7.98 | 454.5 | 3614.3 | 8 | 19.5 | 297.3 | met |
| tt | 8.02 | 506.2 | 4040.2 | 8 | 6.8 | 323.1 | met |
| ss_cold | 8.02 | 454.5 | 3632.4 | 8 | 1.4 | 297.3 | met |

## Comparator alone

The comparator bench at 1.08 V deciding +1 mV and then -1 mV at 0.6 V common mode, within 150 ns.

| corner | +1 mV (ns) | -1 mV (ns) | both right | result |
|---|---|---|---|---|
| ss_cold | 2.5 | 2.4 | 1 | met |
