# Design review cases

Written by `make review-cases` (tests/review_cases.py) from runs on commit 7e19069 with no mismatch, with
the core from its extracted layout (capacitance only) and the other blocks as schematics.

## Planted offset

A DC source in series with the OTA's gp input brings the total pre-trim offset to the target, counted in
the average LSB of the trim bench at the same corner. The search must end on the target rounded to the
nearest code, with the target's sign, and leave |Vos| at most LSB/2 + 70 uV. Targets of
7.98 and 8.02 lie either side of code 8, where the search must settle the carry from 7, and targets of
30.98 lie just inside the end of the range. A positive target is an OTA input offset that the magnitude
into trimp removes.

| corner | target (LSB) | LSB (uV) | pre-trim (uV) | expected code | code | \|Vos\| after (uV) | limit (uV) | result |
|---|---|---|---|---|---|---|---|---|
| tt | 7.98 | 504.9 | 4013.6 | 8 | 8 | 24.0 | 322.5 | met |
| ss_cold | 7.98 | 452.8 | 3602.7 | 8 | 8 | 17.2 | 296.4 | met |
| tt | 8.02 | 504.9 | 4033.7 | 8 | 8 | 3.9 | 322.5 | met |
| ss_cold | 8.02 | 452.8 | 3620.8 | 8 | 8 | 0.8 | 296.4 | met |
| ss_hot | -7.98 | 583.8 | 4637.5 | -8 | -8 | 29.5 | 361.9 | met |
| ss_hot | -8.02 | 583.8 | 4660.8 | -8 | -8 | 6.2 | 361.9 | met |
| ff_cold | -7.98 | 423.3 | 3366.0 | -8 | -8 | 17.4 | 281.7 | met |
| ff_cold | -8.02 | 423.3 | 3382.8 | -8 | -8 | 0.5 | 281.7 | met |
| ss_hot | 30.98 | 583.8 | 18005.8 | 31 | 31 | 126.2 | 361.9 | met |
| ss_hot | -30.98 | 583.8 | 18002.5 | -31 | -31 | 70.7 | 361.9 | met |
| ff_cold | 30.98 | 423.3 | 13068.5 | 31 | 31 | 60.0 | 281.7 | met |
| ff_cold | -30.98 | 423.3 | 13066.7 | -31 | -31 | 53.9 | 281.7 | met |

## Comparator alone

The comparator bench at 1.08 V deciding +1 mV and then -1 mV at 0.6 V common mode, within 150 ns.

| corner | +1 mV (ns) | -1 mV (ns) | both right | result |
|---|---|---|---|---|
| ss_cold | 2.5 | 2.4 | 1 | met |

## Input pair headroom

The openloop bench at both ends of the mixer's common-mode range. The pair must keep 0.15 V from
source to drain and the tail 0.12 V, with the open-loop gain at least 55 dB.

| corner | vicm (V) | pair vsd (V) | tail vsd (V) | A0 (dB) | result |
|---|---|---|---|---|---|
| tt | 0.2 | 0.320 | 0.458 | 60.4 | met |
| tt | 0.3 | 0.399 | 0.382 | 62.1 | met |
| ss_cold | 0.2 | 0.342 | 0.276 | 62.3 | met |
| ss_cold | 0.3 | 0.421 | 0.200 | 63.9 | met |
| ss_hot | 0.2 | 0.304 | 0.321 | 58.2 | met |
| ss_hot | 0.3 | 0.383 | 0.245 | 60.2 | met |
| ff_cold | 0.2 | 0.327 | 0.602 | 62.1 | met |
| ff_cold | 0.3 | 0.406 | 0.525 | 63.7 | met |
