# libzifamp

libzifamp is a fully differential baseband gain stage with a gain of 4 for the zero-IF receiver of a
2.4 GHz radio on IHP SG13G2. It uses sg13_lv devices only and runs from 1.08 to 1.32 V over -40 to
85 C. A two-stage Miller OTA with a PMOS input pair is closed around rppd resistors of 1 kohm and
4 kohm, and a continuous-time CMFB holds the output common mode at the 0.6 V reference. At power-up
a SystemVerilog successive-approximation search trims the OTA's offset through a 6-bit sign-magnitude
current DAC in the first-stage load, with a half-LSB cell that makes the search round.

```
mixer, 100 ohm a side                 Rf 4 kohm
inp -- Rin 1 kohm --+-------------------------------+
                    gp --+   Ssh shorts gp and gn    |                 zifamp_fbnet
inn -- Rin 1 kohm --+ gn +   while sh is high        |
                         |  +------ zifamp_core -----+-----------+
                         +--+ OTA  PMOS pair, cascoded NMOS loads +-- outp --+-- 1 pF, comparator
                            |      Miller Cc + Rz, NMOS stage 2   +-- outn --+
                            | CMFB rppd sense, error amplifier    +-- vcmref 0.6 V
     trimp, trimn --------->+-------------------------------------+
zifamp_bias   ibias (10 uA) -> ib_ota (20 uA), ib_cmfb (10 uA), ib_trim (10 uA), off while en is low
zifamp_trim   t5 (sign), t4..t0 (magnitude), half -> current into trimp or trimn
zifamp_comp   StrongARM, reads outp and outn on cclk, q high when outp > outn
zifamp_cal    2 MHz clk, en, q -> sh, cclk, half, done, t5..t0 (rtl/zifamp_cal.sv)
```

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | enables the bias; low turns every block off |
| ibias | input | 10 uA into the bias network |
| vcmref | input | output common-mode reference, 0.6 V |
| inp, inn | input | from the mixer, 0.20 to 0.30 V common mode |
| outp, outn | output | gain of 4 (inverting), 1 pF load a side |
| sh | input | shorts the OTA inputs for a decision |
| cclk | input | comparator clock |
| half | input | half-LSB cell on, opposite the sign |
| t5 | input | sign: high sends the magnitude to trimn |
| t4..t0 | input | trim magnitude |
| q | output | comparator decision |

The calibration logic (`zifamp_cal`) drives sh, cclk, half and t5..t0 from a 2 MHz clock, and raises
`done` about 19.3 us after `en`. A differential input at the mixer port is rejected during calibration only
by Ron/2(Rin + 100 ohm) of Ssh, so the mixer must be quiet (LO off) until `done`.

## Results

All figures come from the schematic netlists with estimated wire loads (no layout is extracted yet) and
none from the model, which is not built yet. The table is signoff's spec/table.md from a run of
`signoff run signoff/zifamp.toml`, the run that `make test` and CI make. "Where" names the corner,
the common-mode point or the mismatch sample of the worst value. Rows marked not measured have no bench
yet and are listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred differential noise at 1 MHz, gain resistors included (.noise, extracted core) | at most 15 | 12.369 | nV/rtHz | ss_hot | 8.8239 | 12.369 | met on the schematic |
| OTA input offset after calibration, \|Vos\|, transistors with the logic in d_cosim, fixed-seed mismatch | at most 500 | 167.25 | uV | ss_cold sample 2 | 6.7439 | 167.25 | met on the schematic |
| Pre-trim OTA offset over the trim reach on the side that opposes it (the trim range covers every sample) | at most 1 | 0.077138 | ratio | ff_cold sample 10 | 0.0051615 | 0.077138 | met on the schematic |
| Open-loop DC gain, loaded by the feedback network and 1 pF per side, across the input common-mode range | at least 55 | 58.16 | dB | ss_hot vicm=0.2 | 58.16 | 63.89 | met on the schematic |
| Open-loop unity-gain frequency (extracted core) | at least 30 | 45.275 | MHz | ss_hot | 45.275 | 84.13 | met on the schematic |
| Phase margin of the differential loop at gain 4 | at least 55 | 69.67 | deg | ff_cold | 69.67 | 75.946 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 55 | 76.997 | deg | ff_cold | 76.997 | 81.217 | met on the schematic |
| From enable to calibration done and both outputs settled within 1% of their final values | at most 50 | 19.652 | us | ss_hot | 19.508 | 19.652 | met on the schematic |
| Supply current while amplifying, typical | at most 3 | 1.9025 | mA | tt | 1.9025 | 1.9025 | met on the schematic |
| Whole circuit with its logic: powers up, calibrates, then amplifies a 1 MHz tone by 4 (+-3%) | at least 3.88, at most 4.12 | 3.9736 | V/V | tt | 3.9736 | 3.9736 | met on the schematic |
| The same whole-circuit run at every corner | at least 3.88, at most 4.12 | 3.9638 | V/V | ss_hot | 3.9638 | 3.9794 | met on the schematic |
| From enable, with both outputs first at ground and then at the supply, until the output common mode stays within 6 mV (1 %) of its final value | at most 10 | 8.0007 | us | ss_hot | 4.0863 | 8.0007 | met on the schematic |
| Verilog-A model's unity-gain frequency against the transistors' at the same corner, \|error\| | at most 10 |  | % |  |  |  | not measured |
| Largest \|Vos\| after calibration over a large population on the model, at each corner | at most 500 |  | uV |  |  |  | not measured |
| Self-checking bench of the calibration logic around the model: failed checks | at most 0 |  | count |  |  |  | not measured |
| Reset test in Icarus: outputs that are unknown after reset | at most 0 |  | count |  |  |  | not measured |
| Worst setup and hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations left in the routed logic | at most 0 |  | count |  |  |  | not measured |
| HD3 at 1 Vpp differential output, 1 MHz | at most -60 | -73.565 | dBc | tt | -73.565 | -73.565 | met on the schematic (stretch) |
| Input-referred differential noise at 100 kHz | at most 40 | 16.23 | nV/rtHz | ss_hot | 12.102 | 16.23 | met on the schematic (stretch) |
| Settled output common mode against vcmref after start-up from either rail, at codes 0 and +-31 | at most 25 | 5.2278 | mV | ss_cold | 0.093942 | 5.2278 | met on the schematic |
| Settled output common mode against vcmref after calibration | at most 25 | 1.1341 | mV | tt sample 2 | 0.7481 | 1.1341 | met on the schematic |
| Output common mode against vcmref while amplifying | at most 25 | 3.6307 | mV | ss_cold | 0.09 | 3.6307 | met on the schematic |
| Output common mode against vcmref at codes 0 and +-31, mismatch samples | at most 25 | 13.424 | mV | tt sample 5 | 0.32499 | 13.424 | met on the schematic |
| Comparator input offset, sigma over mismatch samples | at most 3 | 1.6321 | mV | tt, sigma of 10 samples | 1.6321 | 1.6321 | met on the schematic |
| Comparator decision time for +1 mV at 0.6 V common mode | at most 150 | 2.879 | ns | ss_hot | 1.397 | 2.879 | met on the schematic |
| Comparator decision time for -1 mV at 0.6 V common mode | at most 150 | 2.779 | ns | ss_hot | 1.36 | 2.779 | met on the schematic |
| Comparator decides +-1 mV correctly | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Trim DAC step error at the carries 7 to 8 and 15 to 16 of either sign, mismatch samples | at most 0.25 | 0.097041 | LSB | tt sample 4 | 0.0025623 | 0.097041 | met on the schematic |
| Half-LSB cell against half the average LSB, mismatch samples | at most 0.15 | 0.0058749 | LSB | tt sample 3 | 0.00061267 | 0.0058749 | met on the schematic |

## Use

`make` builds the logic for d_cosim and the sizing tables. `make demo` runs the whole circuit at tt
(power-up, calibration, then a 1 MHz tone) and writes doc/function_tt.png. `make test` runs the unit tests,
prints signoff/pending and then runs `signoff run` on each configuration in signoff/. `make review-cases`
runs the design review's planted-offset, comparator and headroom cases and writes doc/review_cases.md.
Each target sets up its own Python environment in .venv from requirements.txt.

The project needs the sign-off command `signoff`, ngspice with OSDI and XSPICE (d_cosim with Icarus),
Icarus Verilog and the IHP SG13G2 kit in `$PDK_ROOT`. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which holds the rows not met yet and the parts not built yet (model, logic bench, flow, layout, planted
faults).

`.ci/run` on a fresh clone with an empty HOME took 3 min 21 s of wall time on 8 cores, of which
about 3 min is `signoff run` and the rest is setting up the Python environment.

## Files

| folder | contents |
|---|---|
| spice/ | the blocks, one subcircuit a file, and the top level zifamp.spice |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, and their includes |
| sizing/ | extraction of n, K_n and lambda from the kit's unit devices, and the sizes derived from them |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, with cases/ for inputs written here |
| doc/ | design review table, review cases, design failure notes and plots |
