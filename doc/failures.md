# Design failures

Each entry gives what failed, its cause and the fix. All were met on schematic runs.

## Noise bench read 30 nV/rtHz at 1 MHz

The first noise run gave 30.5 nV/rtHz at tt, twice the limit. The closed-loop gain from the bench's
differential source was 1.93 instead of 3.6. The mixer's common-mode sources were written with their
terminals swapped, so the OTA inputs sat at -0.25 V. With the sources turned round the same circuit gives
12.6 nV/rtHz at tt.

## Output common mode off by up to 27 mV under mismatch

The trim bench's ten mismatch samples at tt put the settled output common mode up to 30 mV from vcmref.
The CMFB error amplifier's pair (2/1 um) and its NMOS mirror (1/4 um) were too small, and the mirror's
mismatch, referred to the degenerated pair, was about 7 mV at the sense node, doubled at the output.
The pair became 4/2 um and the mirror 2/8 um, and the worst of the ten samples fell to 19.6 mV. The part
that is left follows the rppd dividers and degeneration resistors, as a run with their mismatch switched
off showed. The project's own rows hold the error within 25 mV.

## Input short too resistive at ss_cold

The first Ssh (40/0.13 um) measured 97 ohm at ss_cold with its channel at 0.365 V, against the 50 ohm
that keeps the detection gain above 125. It is now 90/0.13 um, 43 ohm.

## Control-block pitfalls in the benches

Three bench faults stopped runs before any figure was printed: a bare `>` in an ngspice control block is
an output redirection (comparisons use `gt` and `lt`), `{vdd}` is not expanded there (levels are read
from `v(vdd)`), and each `op` keeps its vectors in its own plot, so later analyses refer to `op1.name`.
