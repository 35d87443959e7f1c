# Design review cases

Written by `make review-cases` (tests/review_cases.py) from schematic runs with no mismatch.

## Planted offset

A DC source in series with the OTA's gp input brings the total pre-trim offset to the target, counted in
the average LSB of the trim bench at the same corner. The search must end on the target rounded to the
nearest code, with the target's sign, and leave |Vos| at most LSB/2 + 70 uV. Targets of
7.98 and 8.02 lie either side of code 8, where the search must settle the carry from 7, and targets of
30.98 lie just inside the end of the range. A positive target is an OTA input offset that the magnitude
into trimp removes.

| corner | target (LSB) | LSB (uV) | pre-trim (uV) | expected code | code | \|Vos\| after (uV) | limit (uV) | result |
|---|---|---|---|---|---|---|---|---|
| tt | 7.98 | 503.9 | 4005.5 | 8 | 8 | 24.0 | 322.0 | met |
| ss_cold | 7.98 | 451.9 | 3595.2 | 8 | 8 | 17.3 | 295.9 | met |
| tt | 8.02 | 503.9 | 4025.6 | 8 | 8 | 3.9 | 322.0 | met |
| ss_cold | 8.02 | 451.9 | 3613.3 | 8 | 8 | 0.7 | 295.9 | met |
| ss_hot | -7.98 | 582.5 | 4626.7 | -8 | -8 | 29.9 | 361.2 | met |
| ss_hot | -8.02 | 582.5 | 4649.9 | -8 | -8 | 6.7 | 361.2 | met |
| ff_cold | -7.98 | 422.4 | 3358.9 | -8 | -8 | 17.4 | 281.2 | met |
| ff_cold | -8.02 | 422.4 | 3375.7 | -8 | -8 | 0.6 | 281.2 | met |
| ss_hot | 30.98 | 582.5 | 17963.8 | 31 | 31 | 125.7 | 361.2 | met |
| ss_hot | -30.98 | 582.5 | 17960.6 | -31 | -31 | 70.2 | 361.2 | met |
| ff_cold | 30.98 | 422.4 | 13040.8 | 31 | 31 | 59.6 | 281.2 | met |
| ff_cold | -30.98 | 422.4 | 13039.1 | -31 | -31 | 53.6 | 281.2 | met |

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
| tt | 0.2 | 0.321 | 0.459 | 60.4 | met |
| tt | 0.3 | 0.399 | 0.382 | 62.1 | met |
| ss_cold | 0.2 | 0.342 | 0.276 | 62.3 | met |
| ss_cold | 0.3 | 0.422 | 0.200 | 63.9 | met |
| ss_hot | 0.2 | 0.304 | 0.321 | 58.2 | met |
| ss_hot | 0.3 | 0.384 | 0.245 | 60.2 | met |
| ff_cold | 0.2 | 0.328 | 0.603 | 62.1 | met |
| ff_cold | 0.3 | 0.406 | 0.526 | 63.7 | met |
