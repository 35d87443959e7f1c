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

RESULTS_TABLE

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

CI_TIME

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
