# libzifamp

libzifamp is a fully differential baseband gain stage with a gain of 4 or 16 for the zero-IF receiver of
a 2.4 GHz radio on IHP SG13G2. It uses sg13_lv devices only and runs from 1.08 to 1.32 V over -40 to
85 C. A two-stage Miller OTA with a PMOS input pair is closed around rppd resistors of 1 kohm and
4 kohm (16 kohm at gain 16), and a continuous-time CMFB holds the output common mode at the 0.6 V
reference. At power-up
a SystemVerilog successive-approximation search trims the OTA's offset through a 6-bit sign-magnitude
current DAC in the first-stage load, with a half-LSB cell that makes the search round.

```
mixer, 100 ohm a side                 Rf 4 or 16 kohm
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
zifamp_comp   StrongARM behind chop switches, reads outp and outn on cclk, q high when outp > outn
              with chop low and when outn > outp with chop high
zifamp_cal    2 MHz clk, en, q, highgain, track, rate -> sh, cclk, chop, half, done, g16, t5..t0 (rtl/zifamp_cal.sv)
```

## Set-up

Two commands cover the IP, both from the project's root:

| command | what it does | time |
|---|---|---|
| `make demo` | builds the logic, the model and the core's layout, runs the whole circuit at tt (power-up, calibration, then a 1 MHz tone) and writes doc/function_tt.png | about 2.5 minutes |
| `make test` | the sign-off: unit tests, the own layout checks on the core, then `signoff run` on each configuration in signoff/ | about 25 minutes on 8 cores |

They need `$PDK_ROOT` naming the folder that holds the IHP SG13G2 kit (ihp-sg13g2), the sign-off command
`signoff`, ngspice with OSDI and XSPICE (d_cosim with Icarus, and with Verilator through ngspice's vlnggen,
which needs a C++ compiler), Icarus Verilog, Verilator, OpenVAF, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), and a Python with the klayout module in
`$PYTHON_EXE` (default /opt/eda/bin/python3) for the kit's device cells. Both targets set up their own
Python environment in .venv from requirements.txt. With `$PDK_ROOT` unset, or naming a folder without the
kit, make stops with one line that says so before any tool starts. `signoff run` ends with one verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which `make test` prints before the sign-off runs.

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | enables the bias. Low turns the bias off but is no power-down, because once the stage has run the CMFB keeps the output stage drawing current |
| ibias | input | 10 uA into the bias network |
| vcmref | input | output common-mode reference, 0.6 V |
| inp, inn | input | from the mixer, 0.20 to 0.30 V common mode |
| outp, outn | output | gain of 4, or 16 while g16 is high (inverting), 1 pF load a side |
| sh | input | shorts the OTA inputs for a decision |
| cclk | input | comparator clock |
| half | input | half-LSB cell on, opposite the sign |
| t5 | input | sign: high sends the magnitude to trimn |
| t4..t0 | input | trim magnitude |
| q | output | comparator decision |
| g16 | input | gain 16 while high, from the g16 output of zifamp_cal |
| chop | input | crosses the comparator's inputs while high, from the chop output of zifamp_cal |

zifamp_cal has three more inputs from the host, which set its offset tracker:

| pin | direction | function |
|---|---|---|
| track | input | while high after `done`, the tracker follows the output's offset; a rising edge restarts it |
| rate[1:0] | input | pairs of decisions in each of the tracker's windows: 4, 16, 64 or 256 for 0 to 3 |

The calibration logic (`zifamp_cal`) drives sh, cclk, half and t5..t0 from a 2 MHz clock, and raises
`done` 19.25 us after `en` (logic bench). It passes the host's `highgain` on to `g16` only while `done` is
high. While `track` is high after `done`, it takes one comparator decision in each 1 us window with the
loop closed and steps the code by one LSB after a window of 4 to 256 decision pairs (see Calibration
logic). A differential input at the mixer port is rejected during calibration only
by Ron/2(Rin + 100 ohm) of Ssh, so the mixer must be quiet (LO off) until `done`.

## Gain select

The stage also has a gain of 16. Each Rf is one string of sixteen 1 kohm rppd units (4 um by 15.16 um) from
its output, the same unit as Rin, so both gains are counts of units. The unit is four times the area of a
2 um unit because the units' mismatch, across the 0.35 V between the input and output common modes, adds
to the calibrated offset at the pins and Ssh hides it from the calibration. An NMOS switch joins the node after the fourth unit to
the OTA input for gain 4, and a second switch joins the end of the string for gain 16. Both switches sit at
the virtual ground, where only the input's error voltage appears across them, so they add Ron/Rf to the gain
error and no distortion of their own. The network drives the gain-4 switches through an inverter of its own
from vdd, so `g16` is its only control. Rin stays one unit, and the mixer sees the same load at both gains.
Ssh is unchanged.

| device | W/L (um) | Ron at ss_cold, gate at 1.08 V | gain error |
|---|---|---|---|
| gain-4 switch (XMG4P, XMG4N) | 400/0.13 in 80 fingers | 7.0 ohm with the channel at 0.365 V | 0.18 % |
| gain-16 switch (XMG16P, XMG16N) | 160/0.13 in 32 fingers | 15.3 ohm with the channel at 0.32 V | 0.10 % |
| inverter (XMIP, XMIN) | 4/0.13 and 2/0.13 | drives 1.6 pF of gain-4 switch gate | |

The host asks for gain 16 with `highgain`, an input of zifamp_cal. The logic loads `g16` with
`done & highgain` on each rising clock edge, so calibration always runs at gain 4 and its code serves
both gains. At gain 16 the OTA's input common mode falls to 0.226 to 0.319 V, and the network loads each
output with 17.1 kohm instead of 5.1 kohm.

| row | bench figure | limit | corners |
|---|---|---|---|
| function_g16 | highgain.gain_vv, whole circuit with its logic, 1 MHz tone after calibration | 15.52 to 16.48 V/V | all |
| gain_step | highgain.t_step_us, from the edge of `g16` that follows each change of `highgain` while the tone is amplified | at most 2 us | all |
| pm_diff_g16, pm_cmfb_g16 | stability.pm_dm_g16_deg and pm_cm_g16_deg | at least 55 deg | all |
| noise_1mhz_g16 | noise.vn_1mhz_g16_nv, referred to the mixer's EMF as noise_1mhz | at most 12 nV/rtHz | all |
| offset_stage | calibrate.vos_pins_uv, output offset over the gain at 4 and at 16 after one calibration | at most 500 uV | all, 2 samples |
| hd3_g16 | hd3_g16.hd3_dbc at 1 Vpp differential output | at most -60 dBc | tt |

The highgain bench runs the whole circuit with `highgain` high, so `g16` rises at the first clock edge after
`done`. A 1 MHz tone of 12.5 mV peak at the mixer starts at 21 us, `highgain` falls at 26 us and rises again
at 31 us, and `g16` follows at the next rising clock edge. For each edge of `g16`, benches/measure_steady.inc
takes each output's steady waveform as its last whole period before the next edge, repeated back to the edge.
The settling time runs from that edge until the last sample at which either output differs from its steady
waveform by more than 1 % of that waveform's value, and a record still moving within a period of its end gives
no figure. The openloop, stability and noise benches repeat their analyses with `g16` high and write
openloop_ac_g16.dat and noise_input_g16.dat beside the gain-4 curves. The openloop bench also prints the
pair's and the tail's drain room at gain 16 (vsd_pair_min_g16_v, vsd_tail_g16_v).

The pair keeps at least 0.244 V from source to drain at gain 16 and the tail at least 0.243 V (openloop
bench on commit 3473d34, extracted core, ss_hot at vicm 0.20 V and ss_cold at vicm 0.30 V, 2 um units).
The gain-16 rows' figures at every corner are in the results table below. The whole-stage offset at gain 4
is not met on every sample, because the network's own term stays outside the calibration: two of thirty
samples at tt exceeded 500 uV (588 uV on the worst), and since the comparator's chop switches came before
the network in the netlist, the network's fixed-seed draws changed and sample 2 at ss_hot reads 569.5 uV.
The row stands in signoff/pending until the larger network is built (doc/failures.md).

## Comparator

zifamp_comp is a StrongARM latch that precharges while cclk is low and decides on its rising edge, with a
NOR set-reset latch that holds q until the next decision. Transmission gates at its inputs pass outp to
the pair's first gate and outn to the second while chop is low, and cross them while chop is high. The
tracker in zifamp_cal raises chop for the second decision of each pair and inverts q, so the comparator's
own offset changes sign between the two decisions and becomes a dead band. Each switch path reaches its
gate through a 20 kohm rppd. The clocked tail kicks both gates down by about 0.18 V while the pair
integrates, and the matched resistors, not the switches' Ron, set how the two gates recover
(doc/failures.md). A swap of 1 V at the inputs settles at the gates to 100 uV within 14 ns of a chop
edge, against the half clock cycle (250 ns) between a chop edge and the next decision.

| pin | function |
|---|---|
| vdd, vss | supply |
| clk | cclk, precharge while low, decision on the rising edge |
| chop | crosses inp and inn while high |
| inp, inn | outp and outn of the stage |
| q | high when inp > inn with chop low, or when inn > inp with chop high |

The comparator bench runs its stimulus twice, with chop low and then high, and prints the decision figures
under the same names for both runs. Seen from inp - inn, the pair's offset changes sign with chop high,
and each state adds the mismatch of its own switches.

| row | bench figure | limit | corners |
|---|---|---|---|
| comp_offset | comparator.vos_mv, chop low, from a ramp in 0.5 mV steps | sigma at most 3 mV | tt, 10 samples |
| comp_offset_chop | comparator.vos_chop_mv, the same with chop high | sigma at most 3 mV | tt, 10 samples |
| comp_decision, comp_decision_neg | t_dec_pos_ns and t_dec_neg_ns at +1 and -1 mV, 0.6 V common mode, both chop states | at most 150 ns | all |
| comp_correct | dec_ok, both decisions right in both chop states | at least 1 | all |
| comp_chop_inverts | chop_inverts, q at -5.25 and +5.25 mV opposite between the two chop states | at least 1 | all |

These are `signoff sim` runs of one bench at one corner on commit c657fd1. The offsets are read in the
ramp's 0.5 mV steps, and the common part (the mean of the two states, vos_common_mv) stayed within 0.5 mV on
every sample at tt.

| bench, corner | figures, chop low then high |
|---|---|
| comparator, tt, 10 samples | comp_offset 1.918 mV, comp_offset_chop 1.904 mV (sigma) |
| comparator, tt | t_dec_pos 3.043 and 2.982 ns, t_dec_neg 2.980 and 3.040 ns, dec_ok 1, chop_inverts 1 |
| comparator, ss_cold | t_dec_pos 3.864 and 3.751 ns, t_dec_neg 3.745 and 3.846 ns, dec_ok 1, chop_inverts 1 |
| comparator, ff_cold | t_dec_pos 2.513 and 2.475 ns, t_dec_neg 2.471 and 2.507 ns, dec_ok 1, chop_inverts 1 |

The switches load outp and outn, so the stage's rows were run again on the same commit. The earlier
figures are those of the CI run of commit 2609163 in the results table below.

| bench, corner | figures | before |
|---|---|---|
| openloop, tt | dc_gain 60.40 dB (vicm 0.2 V), ugf 55.74 MHz | no tt figure in the table |
| openloop, ff_cold | dc_gain 62.06 dB, ugf 77.67 MHz, dc_gain_ff_hot 55.99 dB | 77.95 MHz, 55.99 dB |
| stability, tt | pm_diff 68.89 deg, pm_cmfb 65.39 deg, pm_diff_g16 63.17 deg, pm_cmfb_g16 68.95 deg | no tt figure in the table |
| stability, ff_cold | pm_diff 64.83 deg, pm_cmfb 62.23 deg, pm_diff_g16 58.14 deg, pm_cmfb_g16 66.02 deg | 64.89, 62.25, 58.23, 66.06 deg |
| noise, ss_hot | noise_1mhz 12.379 nV/rtHz, noise_100khz 16.218, noise_1mhz_g16 10.705 | 12.379, 16.218, 10.705 |
| function, tt | function_tt 3.9787 V/V, supply_current 1.9085 mA, cm_function 0.695 mV | 3.9788 V/V, 1.9085 mA |

The spurs that the charge of the chop and cclk edges leaves on the outputs while the stage amplifies were
not measured here.

### Tracking on transistors

Two benches run the whole circuit with its logic on transistors, the only runs in which the comparator's
kickback and its chop switches act on the stage. Both calibrate, raise track at 21 us with rate 0 (M = 4),
and run on two fixed-seed mismatch samples at tt. benches/track_step.sp keeps the mixer quiet until 45 us,
so the code must hold for 24 us, then steps the mixer by 4.4 mV, which is 4 mV at the pins behind the
100 ohm source, and reads the offset at the pins (the output over the gain of 4) over the last 2 us before
125 us. benches/track_spur.sp drives a 1 MHz tone to 1 Vpp at the outputs from 21 us, and
benches/spur.py takes the differential output's spectrum over the 24 whole periods from 26 us (a 4-term
Blackman-Harris window, padded four times) and reports the largest line that is neither the tone, one of
its harmonics nor DC, each with four bins of guard, and withholds it away from 1 Vpp.

| row | figure in the CI run of commit a2c10c3 | limit |
|---|---|---|
| track_step_hold | no code bit moved on either sample | 0 |
| track_step | 0.213 mV (sample 1, code 7 at the end) and 0.003 mV (sample 2) | 1.5 mV |
| track_spur | -78.83 dBc (sample 1) and -78.71 dBc (sample 2), both at 19.30 MHz, with 0.995 Vpp at the outputs | -70 dBc |

A first cut of the chop switches without the 20 kohm gate resistors left 2.06 mV at the pins on sample 2
(doc/failures.md).

## Results

The table is signoff's spec/table.md from the CI run of commit ad3afda on a clean clone with an empty HOME,
the `signoff run signoff/zifamp.toml` that `make test` makes. Its figures equal those of the CI runs of
commits 09b579f and a2c10c3, the last of which the model figures, the tracking tables and the datasheet below
quote; only the order of the rows differs from a2c10c3. It ended SIGNOFF OPEN: every row met but
offset_stage, which signoff/pending lists (569.5 uV on ss_hot sample 2, see Gain select), and the five
planted faults of that configuration caught. `signoff run signoff/zifamp_core.toml` ended SIGNOFF PASS. The
OTA and CMFB core is simulated from its extracted layout (capacitance only) and every other block from its
schematic, which is why signoff's status column reads "on the schematic". The model rows are figures of the
Verilog-A model, whose parameters come from block simulations of that same netlist at each corner:
model_ugf and model_ugf_alone compare the model's unity-gain frequency with the transistors' at gain 4 and
at gain 16 (in the model bench and in the shorter model_ugf bench), model_offset is the largest |Vos| after
calibration over 1,000 draws of the model, and the four tracking rows come from the model bench's records
of the tracker over the same population. The logic rows come from the RTL in Icarus (around the model) and
the flow rows from the routed logic. "Where" names the corner, the common-mode point or the mismatch sample
of the worst value, except for the logic and flow rows, which run once and are filed under tt. The flow's
0.1201 ns is the hold slack at the kit's fast corner (1.32 V, -40 C), the least of the four slacks in the
flow's own table below. In this run signoff noted that the startup bench's operating point converged only
by ngspice's transient fallback, and no other bench's. The datasheet
(doc/datasheet.md) gives min, typical and max of the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred differential noise at 1 MHz, gain resistors included (.noise, extracted core) | at most 15 | 12.379 | nV/rtHz | ss_hot | 8.8157 | 12.379 | met on the schematic |
| OTA input offset after calibration, \|Vos\|, transistors with the logic in d_cosim, fixed-seed mismatch | at most 500 | 255.46 | uV | ss_hot sample 2 | 0.087642 | 255.46 | met on the schematic |
| Pre-trim OTA offset over the trim reach on the side that opposes it (the trim range covers every sample) | at most 1 | 0.096087 | ratio | ff_cold sample 6 | 0.0071464 | 0.096087 | met on the schematic |
| Open-loop DC gain, loaded by the feedback network and 1 pF per side, across the input common-mode range | at least 55 | 58.191 | dB | ss_hot vicm=0.2 | 58.191 | 63.868 | met on the schematic |
| Open-loop unity-gain frequency (extracted core) | at least 30 | 42.349 | MHz | ss_hot | 42.349 | 77.673 | met on the schematic |
| Phase margin of the differential loop at gain 4 | at least 55 | 64.832 | deg | ff_cold | 64.832 | 72.148 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 55 | 62.227 | deg | ff_cold | 62.227 | 65.937 | met on the schematic |
| From enable to calibration done and both outputs settled within 1% of their final values | at most 50 | 19.712 | us | ss_hot | 19.503 | 19.712 | met on the schematic |
| Supply current while amplifying, typical | at most 3 | 1.9085 | mA | tt | 1.9085 | 1.9085 | met on the schematic |
| Whole circuit with its logic: powers up, calibrates, then amplifies a 1 MHz tone by 4 (+-3%) | at least 3.88, at most 4.12 | 3.9787 | V/V | tt | 3.9787 | 3.9787 | met on the schematic |
| The same whole-circuit run at every corner | at least 3.88, at most 4.12 | 3.9733 | V/V | ss_hot | 3.9733 | 3.9888 | met on the schematic |
| From enable, with both outputs first at ground and then at the supply, until the output common mode stays within 6 mV (1 %) of its final value | at most 10 | 6.4536 | us | ss_cold | 4.256 | 6.4536 | met on the schematic |
| Verilog-A model's unity-gain frequency against the transistors' at the same corner, \|error\| | at most 10 | 4.2805 | % | tt | 0.029395 | 4.2805 | met on the schematic |
| Largest \|Vos\| after calibration over a large population on the model, at each corner | at most 500 | 323.8 | uV | ss_hot | 229.8 | 323.8 | met on the schematic |
| Self-checking bench of the calibration logic around the model: failed checks | at most 0 | 0 | count | tt | 0 | 0 | met |
| Reset test in Icarus: outputs that are unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup and hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.1201 | ns | tt | 0.1201 | 0.1201 | met |
| Routing and antenna violations left in the routed logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| HD3 at 1 Vpp differential output, 1 MHz | at most -60 | -71.518 | dBc | tt | -71.518 | -71.518 | met on the schematic (stretch) |
| Input-referred differential noise at 100 kHz | at most 40 | 16.218 | nV/rtHz | ss_hot | 12.057 | 16.218 | met on the schematic (stretch) |
| Trim code bits that move in the 24 us after track rises, quiet input after calibration, whole circuit with its logic | at most 0 | 0 | count | tt sample 1 | 0 | 0 | met on the schematic |
| Offset at the pins 80 us after a +4 mV step at the pins while tracking at m = 4, whole circuit with its logic | at most 1.5 | 0.21313 | mV | tt sample 1 | 0.0025773 | 0.21313 | met on the schematic |
| Largest spur that is not a harmonic of a 1 MHz tone at 1 Vpp differential output while tracking at m = 4 | at most -70 | -78.706 | dBc | tt sample 2 | -78.83 | -78.706 | met on the schematic |
| Whole circuit with its logic: calibrates at gain 4, then amplifies a 1 MHz tone by 16 (+-3%) with highgain high | at least 15.52, at most 16.48 | 15.775 | V/V | ss_hot | 15.775 | 15.867 | met on the schematic |
| From the edge of g16 that follows a change of highgain (up to one clk cycle after it), in either direction while a 1 MHz tone is amplified, until both outputs stay within 1% of their steady waveforms | at most 2 | 0.89 | us | ss_hot | 0.36 | 0.89 | met on the schematic |
| Open-loop DC gain at ff, 85 C and 1.08 V, across the input common-mode range | at least 55 | 55.988 | dB | ff_cold temp=85 vdd=1.08 vicm=0.2 | 55.988 | 57.855 | met on the schematic |
| Settled output common mode against vcmref after start-up from either rail, at codes 0 and +-31 | at most 25 | 4.517 | mV | ss_cold | 0.025516 | 4.517 | met on the schematic |
| Settled output common mode against vcmref after calibration | at most 25 | 6.865 | mV | tt sample 1 | 1.443 | 6.865 | met on the schematic |
| Output common mode against vcmref while amplifying | at most 25 | 3.04 | mV | ss_cold | 0.0426 | 3.04 | met on the schematic |
| Output common mode against vcmref at codes 0 and +-31, mismatch samples | at most 25 | 8.3498 | mV | tt sample 1 | 0.16137 | 8.3498 | met on the schematic |
| Comparator input offset, sigma over mismatch samples | at most 3 | 1.9177 | mV | tt, sigma of 10 samples | 1.9177 | 1.9177 | met on the schematic |
| Comparator input offset with chop high, seen from inp - inn, sigma over mismatch samples | at most 3 | 1.9039 | mV | tt, sigma of 10 samples | 1.9039 | 1.9039 | met on the schematic |
| Comparator's q with chop high is the opposite of q with chop low at -5.25 mV and +5.25 mV | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Comparator decision time for +1 mV at 0.6 V common mode, chop low and high | at most 150 | 3.918 | ns | ss_hot | 2.475 | 3.918 | met on the schematic |
| Comparator decision time for -1 mV at 0.6 V common mode, chop low and high | at most 150 | 3.915 | ns | ss_hot | 2.471 | 3.915 | met on the schematic |
| Comparator decides +-1 mV correctly, chop low and high | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Trim DAC step error at the carries 7 to 8 and 15 to 16 of either sign, mismatch samples | at most 0.25 | 0.10045 | LSB | tt sample 7 | 0.0013438 | 0.10045 | met on the schematic |
| Half-LSB cell against half the average LSB, mismatch samples | at most 0.15 | 0.0079455 | LSB | tt sample 7 | 2.2058e-05 | 0.0079455 | met on the schematic |
| Verilog-A model's unity-gain frequency against the transistors' at the same corner, \|error\|, from the block simulations alone | at most 10 | 4.2805 | % | tt | 0.029395 | 4.2805 | met on the schematic |
| Offset at the pins 200 us after an 8 LSB step with tracking at M = 4, gain 4, largest over 100 draws | at most 1.5 | 1.3105 | mV | ff_cold | 0.89246 | 1.3105 | met on the schematic |
| Offset at the pins 200 us after an 8 LSB step with tracking at M = 4, gain 16, largest over 100 draws | at most 0.6 | 0.5055 | mV | ss_hot | 0.33433 | 0.5055 | met on the schematic |
| Code changes in the last 2 ms of a 2.2 ms quiet record with tracking at M = 4, most over 100 draws | at most 8 | 8 |  | ss_hot | 4 | 8 | met on the schematic |
| Largest code excursion from the calibrated code over 2 ms with a 1 Vpp output tone at 1 and 1.0137 MHz, M = 16 and 256 | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Trim DAC LSB at the OTA input, from codes +31 and -31 in closed loop | at least 350, at most 650 | 583.81 | uV | ss_hot | 423.34 | 583.81 | met on the schematic |
| Phase margin of the differential loop at gain 16 | at least 55 | 58.137 | deg | ff_cold | 58.137 | 67.117 | met on the schematic |
| Phase margin of the common-mode feedback loop at gain 16 | at least 55 | 66.022 | deg | ff_cold | 66.022 | 72.855 | met on the schematic |
| Input-referred differential noise at 1 MHz and gain 16, gain resistors included | at most 12 | 10.705 | nV/rtHz | ss_hot | 7.6245 | 10.705 | met on the schematic |
| Whole-stage offset at the pins after one calibration, at gain 4 and at gain 16, fixed-seed mismatch | at most 500 | 569.51 | uV | ss_hot sample 2 | 46.813 | 569.51 | missed on the schematic |
| HD3 at 1 Vpp differential output, 1 MHz, gain 16 | at most -60 | -65.496 | dBc | tt | -65.496 | -65.496 | met on the schematic |
| Phase margin of stage 1's own common-mode loop, broken at the load gates, at gains 4 and 16 | at least 55 | 76.306 | deg | ss_cold | 76.306 | 108.01 | met on the schematic |
| Phase margin implied by the ring-down of a common-mode kick into stage 1's loads, closed loop, at gains 4 and 16 | at least 55 | 67.237 | deg | ss_cold | 67.237 | 71.316 | met on the schematic |

## Layout

The OTA and the CMFB are drawn together as one cell, zifamp_core, by layout/zifamp_core.py from the kit's
device cells (nmos, pmos, rppd, cmim, ptap1, ntap1 and via_stack), with the wiring at explicit coordinates.
The script reads every size from spice/zifamp_ota.spice and spice/zifamp_cmfb.spice. The core measures
232.4 x 200.1 um (46,484 um2).

![zifamp_core](doc/zifamp_core.png)

| part | placement |
|---|---|
| Miller split switches, g16 inverter | one NMOS row at the top of the centre column, the two switches mirrored with the inverter's NMOS between them; the inverter's PMOS in the CMFB bias row |
| stage-2 PMOS loads | fixed and steered loads interdigitated in pairs, in an n-well ring tied to vdd |
| input pair | two rows of 15 + 15 fingers in ABBA order, the second row starting with the other device, dummies at both ends, in a well tied to the tail |
| cascodes, stage-1 loads, stage 2 | NMOS rows, the cascodes mirrored about the row's centre and the loads and stage 2 interdigitated, each in a substrate ring tied to vss |
| Cc, Rz | on each side the switched part (44 um) above the fixed part (28 um), against the column, over a vss shield; Rz outside, on its own output's track |
| rppd bank | stage 1's sense resistors and the CMFB's units, mirrored about XRB1 and bent with both ends at the foot |
| sense bypass | mirrored over the bank, covering XRS1, XRD1 and part of XRR1 on the left and their mirror images on the right |
| Cy, CMFB and bias rows | Cy in two halves in parallel (a MIM device may be at most 5625 um2) on the left, the CMFB and bias rows on the right |

Each half of a differential path is the mirror image of the other. Every interdigitated or mirrored
diffusion ends in a dummy finger at each end whose gate and both sides sit on the end column's net, so no
member of a pair holds a diffusion end. The nets leave on Metal3 to Metal4 trunks in a channel on the left,
except x2 and x2s, which join their straps on the right at the levels of x1 and x1s. The lines under the
left Miller stack pass below a Metal4 shield on vss, in stripes under 10 um, and the right stack has the
same shield. The outputs' tracks from the stage-2 loads run across the whole width, so each output meets
the same wiring, and each trunk of a pair has quiet neighbours (vss between outn and outp, vdd between gp and
gn, vcmref between sensep and sensen).

layout/pairs.py sums the extracted capacitance on each net of a pair (`make pairs`, part of `make test`) and
fails beyond 5 % or on a missing net. On the extraction of commit 15a5aa3 it gave:

| pair | first (fF) | second (fF) | difference |
|---|---|---|---|
| gp, gn | 130.41 | 126.98 | 2.71 % |
| outp, outn | 164.75 | 163.68 | 0.66 % |
| x1, x2 | 207.52 | 207.11 | 0.19 % |
| z1, z2 | 212.62 | 210.35 | 1.08 % |
| x1s, x2s | 36.62 | 36.28 | 0.95 % |
| sensep, sensen | 22.10 | 21.69 | 1.89 % |

The shields add 140 to 170 fF of Metal5-to-Metal4 capacitance to each Miller node, which the output sees
through Rz.

Wires that carry DC current are held to 1 mA/um on Metal2 to Metal5 and 0.5 mA/um on Metal1, half the
average density in the kit's standard-cell technology LEF, and a via cut to 0.2 mA, half of the 0.4 given
there for Via1 to Via4 read per cut. Currents are those of the sizing at tt.

| wire | current | width | cuts |
|---|---|---|---|
| outp, outn: Metal3 tracks and lines, Metal4 trunks | 0.65 mA | 1.0 um | 2 x 2 at each trunk joint |
| vss, vdd: Metal4 trunks | 1.7 mA, the core's whole supply | 2.0 um | 2 x 4 at each trunk joint |
| vss, vdd: Metal3 tracks of a row | 1.33 mA (stage 2), 1.22 mA (stage-2 loads) | 2.0 um | 2 x 4 at each trunk joint |
| tail: Metal3 lines, Metal4 trunk | 0.24 mA | 0.6 um, 0.38 um | 2 or more a joint |
| x1, x2: Metal3 tracks, Metal5 straps | 0.12 mA | 0.6 um | 2 x 2 at each strap joint |
| trimp, trimn: Metal3 tracks, Metal4 trunks | 0.12 mA | 0.6 um, 0.38 um | 2 a joint |
| source and drain columns: Metal1 strips, Metal2 to their tracks | at most 83 uA (a stage-2 column of two fingers) | 0.3 um of Metal2 | one Via2 to the track, up to 10 Via1 |

Read per um2 of cut instead, as LEF usually means a cut layer, the same figure gives about 14 uA to a Via1
cut, and the 2 x 2 joints of the outputs would be far over it.

The extraction (capacitance only) leaves out two things that are known to be there:

| left out | estimate | where it acts |
|---|---|---|
| the input pair's n-well junction to the substrate | 2,101 um2 and 335 um of edge: 0.31 pF at zero bias and about 0.22 pF at the tail's 0.8 V, from the area and sidewall capacitance of the kit's ddnwpsub diode (70 aF/um2, 0.47 fF/um) | on the tail, a common-mode node, equal for both halves |
| the rppd bodies' capacitance | about 14 fF to vss on each 100 kohm unit, 40 fF on each 300 kohm sense resistor, under 3 fF on Rz, XRC and XRSD (about 210 fF in all), which the extraction puts on a floating net of each body | in reality spread along the body, so about half at each end: some 20 fF more on x1 and x2, 7 fF more on sensep and sensen, equal on both halves |

signoff/zifamp_core.toml holds the drawn core to the kit's DRC deck, LVS against the three netlists, and the
unity-gain frequency on its extraction (capacitance only). signoff/zifamp.toml gives the core its layout, so
every bench of the whole circuit simulates the extracted core with the other blocks as schematics. The
project's own check of LU.b and the wide-metal spacing rules, layout/rules.py, runs on the core in
`make test`. On commit 15a5aa3, `signoff run signoff/zifamp_core.toml` ended SIGNOFF PASS: zero DRC errors,
an LVS match, the unity-gain frequency on the extraction from 42.55 MHz (ss_hot) to 78.28 MHz (ff_cold), and
the planted layout fault (NMOS rows without their substrate rings) caught by layout/rules.py. On commit
662eaba, which draws the same layout, the gain-4 rows that the layout moves most were run on the extracted
core one corner at a time with `signoff sim`:

| bench, corner | figures |
|---|---|
| stability, ff_cold | pm_diff 68.71 deg, pm_cmfb 62.21 deg |
| stability, ss_hot | pm_diff 75.06 deg, pm_cmfb 66.02 deg |
| openloop, ss_hot | dc_gain 58.18 dB (vicm 0.2 V), ugf 42.55 MHz |
| openloop, ff_cold | dc_gain 62.07 dB, ugf 78.28 MHz, dc_gain_ff_hot 55.99 dB |
| noise, ss_hot | noise_1mhz 12.38 nV/rtHz, noise_100khz 16.23 nV/rtHz |
| startup, ss_cold | startup 6.46 us, cm_startup 4.52 mV |
| calibrate, ss_hot, two samples | offset_cal 255.3 uV (sample 2), cal_time 19.71 us, cm_calibrate 5.81 mV |
| function, tt | function_tt 3.974 V/V, supply_current 1.907 mA, cm_function 0.71 mV |

## Model

model/zifamp.va holds three Verilog-A modules that OpenVAF compiles into build/model/zifamp.osdi:
zifamp_ota_va (the two-stage OTA with finite gain, the Miller capacitor in a fixed part and a part that a
switch leaves floating while g16 is high, its zero resistor, stage 2's pole, the devices' drain
transcapacitances, input offset, white and flicker input noise, an output common-mode loop of its own and
the trim as analog inputs), zifamp_fbnet_va (Rin, Rf at gain 4 and at gain 16, each with its gain switch,
and the input short as resistances) and zifamp_comp_va (a comparator with an offset that holds its input
from the rising clock edge, where the StrongARM latches, and holds its decision while its clock is low).
The code pins t5 to t0 and half pass through smooth steps of their voltages, because OpenVAF has no events,
and the comparator's hold is a tracking node that the clock level freezes for the same reason.
model/zifamp_model.spice wires the modules on the pins of zifamp. It also carries two nodes, zm_ota_noise
and zm_comp_noise, through which a deck can add a noise voltage in series with the OTA's and the
comparator's inputs. model/nominal.inc holds round figures for the logic bench, not a corner of the
transistors.

The command bench `model` takes every parameter from block simulations at the corner, through the same
netlists as the other benches (extracted core): the pair's and stage 2's gm and cdg at the operating point,
Cc (both parts) and Rz from the kit's devices, the Miller switch's resistance at the operating point, the
stage-1 and output resistances and capacitances (stage 2's gate-drain overlap counted once, in Cx), Rf at
both gains from the network's port currents, the noise from `.noise`, the LSB and each bit's step from DC
runs, Ron and the common-mode loop. Twelve fixed-seed mismatch samples at the same corner give the spreads
of the pre-trim offset, the LSB, the comparator offset, the bit steps, the half-LSB cell and the detection
gain at the strobe, each taken at its one-sided 95 % upper confidence bound. The detection gain is the
difference of the outputs for +0.5 mV and -0.5 mV planted at the OTA input, 750 ns after sh rises, over 1
mV, in the transistor decks and in the model alike. The bench then compares the model's open-loop
unity-gain frequency with the transistors' (row model_ugf) and runs 1,000 draws of the model with
rtl/zifamp_cal.sv in d_cosim (row model_offset). Each draw takes its own pre-trim offset, LSB, bit steps,
half-LSB cell, comparator offset and Ron (set for the drawn detection gain), and two seeded noise sources
through the search: the OTA's input noise as a piecewise-linear voltage in steps of 50 ns with the white
level and flicker corner of the `.noise` fit, and the comparator's input noise as a new value at each clock
cycle. ngspice's devices are silent in transient and the StrongARM is clocked, so the comparator's figure
is an estimate from `.noise`: clk high, the pair's drains held 0.3 V below vdd, and the input-referred
density integrated from 50 kHz to 500 MHz (109 uV at tt, 99 uV at ss_cold, 147 uV at ss_hot, 78 uV at
ff_cold). Each draw is an ngspice process of its own with the logic in d_cosim.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| largest \|Vos\| after calibration, 1,000 draws (model_offset) | 273.7 uV | 247.1 uV | 323.8 uV | 229.8 uV |
| sigma of Vos after calibration | 142.4 uV | 130.7 uV | 165.8 uV | 124.7 uV |
| unity-gain frequency, model against transistors at gain 4 and 16 (model_ugf) | 0.76, 4.28 % | 0.03, 2.39 % | 0.95, 4.21 % | 0.35, 3.95 % |
| LSB, nominal and its sigma over 12 samples | 504.9, 7.9 uV | 452.8, 9.1 uV | 583.8, 7.5 uV | 423.3, 8.6 uV |
| comparator offset sigma, 95 % upper bound, and noise estimate | 1.67 mV, 1002 uV | 1.36 mV, 1216 uV | 1.78 mV, 1501 uV | 1.51 mV, 721 uV |
| Cc, fixed and switched parts, Cx, and the Miller switch | 1.18, 2.91, 0.087 pF, 16.8 ohm | 1.30, 3.20, 0.086 pF, 91.1 ohm | 1.30, 3.20, 0.086 pF, 52.4 ohm | 1.06, 2.62, 0.089 pF, 8.9 ohm |
| Rf at gain 4 and at gain 16, switches included | 4.003, 16.01 kohm | 4.365, 17.44 kohm | 4.445, 17.76 kohm | 3.579, 14.31 kohm |
| Ron of the input short | 13.8 ohm | 41.0 ohm | 33.6 ohm | 8.2 ohm |
| detection gain at the strobe | 185.0 | 140.1 | 126.9 | 247.6 |
| tracking: track_settle, track_settle_g16 | 1.197, 0.486 mV | 0.892, 0.387 mV | 1.028, 0.506 mV | 1.311, 0.334 mV |
| tracking: track_quiet, track_hold, track_hold_m4_lsb | 4, 0, 7 | 4, 0, 7 | 8, 0, 7 | 4, 0, 7 |
| step of 8 LSB at the mixer, gain 4 and 16 | 5.15, 4.32 mV | 4.61, 3.87 mV | 5.94, 4.99 mV | 4.33, 3.62 mV |
| CPU time of the bench, its children included | 660 s | 656 s | 636 s | 640 s |

These are the model bench's figures in the CI run of commit a2c10c3 (extracted core, model parameters from
its block simulations). The comparator's noise estimate is about ten times what it was before the chop
switches (109 uV at tt on commit d1233d1): the 20 kohm gate resistors' thermal noise, integrated to
500 MHz at the pair's input, dominates it. Referred to the input that noise is flat, while at the gates
the resistors' noise is filtered by the gates' own capacitance, so the figure overstates the noise of a
decision on a quiet input. The population and the tracking records draw the comparator's noise from this
figure, and every row holds with it. Earlier runs on commit d1233d1 had Cc hold
stage 2's gate-drain capacitance and the extracted coupling between each stage-1 output and its output, in
series with Rz. The
bench `model_ugf` repeats the parameter extraction and the unity-gain comparison without the samples and
the population, in about 15 s a corner, and prints the same ugf_err_pct under its own row model_ugf_alone:
1.08 % (tt), 0.36 % (ss_cold), 1.13 % (ss_hot) and 0.91 % (ff_cold) on commit d1233d1. The planted fault
model_ugf_slip adds 5 pF kickback capacitors on the comparator inputs where 50 fF was meant. The model
counts only the comparator's gate capacitance on the outputs, so it does not follow, and model_ugf_alone
rose to 17.2 % at tt and 18.0 % at ff_cold (`signoff sim` of model_ugf on a patched copy of commit
d1233d1). The planted fault trim_diode_half (the trim DAC's bias diode with half its fingers, which doubles
the LSB) is now caught by the row trim_lsb, which holds the trim bench's LSB to 350 to 650 uV at every
corner: 504.9 (tt), 452.8 (ss_cold), 583.8 (ss_hot) and 423.3 uV (ff_cold) on commit d1233d1, and 845.7 uV
at ff_cold on a patched copy. With the network's 4 um units merged (commit 16cc418), model_ugf_alone read
1.12 % at tt, 17.2 % with the planted slip, and trim_lsb 504.9 uV at tt.

Since commit 575680e, Cc is the fixed MIM capacitor alone, and a capacitance Cx (stage 2's gate-drain
capacitance and the extracted x-to-output coupling, 0.087 pF at tt) joins each stage-1 output to its output
directly, as in the circuit. The unity-gain comparison runs with g16 low and with g16 high, in both decks
with 10 Gohm on every node for the floating Miller plates, and prints ugf_err_pct once for each gain, so the
rows model_ugf and model_ugf_alone judge both. The frequencies are printed as ugf_model_g4_mhz,
ugf_transistors_g4_mhz, ugf_model_g16_mhz and ugf_transistors_g16_mhz.

| model_ugf on commit 575680e | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| error at gain 4 | 1.04 % | 0.12 % | 1.16 % | 0.70 % |
| error at gain 16 | 9.83 % | 7.55 % | 9.39 % | 9.89 % |
| model and transistors at gain 16 | 139.8, 127.3 MHz | 153.4, 142.6 MHz | 107.4, 98.2 MHz | 191.2, 174.0 MHz |

At gain 16 that margin was thin (7.6 to 10.0 %, and 10.03 % at tt in the model bench), because the model
left out two loads that the transistors carry. The first is the gain network's capacitance on each output:
the rppd strings' substrate capacitance, with the open gain-4 switch hanging on the tap four units from
each output at gain 16. The second is the open Miller plate's capacitance, to ground through the open
switch's diffusion and overlap and to x through the wiring. The pair's gm at the gain-16 operating point is
within 0.3 % of gain 4's, so one operating point serves both gains. Since commit 03c91c5 the network model
adds a capacitance behind a resistance on each output at each gain, from the network's output admittance
at the corner (its susceptance at 1 MHz and the conductance gained by 1 GHz: 64 fF behind 17.7 kohm at
gain 4 and 174 fF behind 5.2 kohm at gain 16 at tt), and the OTA adds the plate's capacitances, from the
open switch's device values at an operating point with g16 high and from the extracted wiring (78 and
21 fF at tt). These capacitances are written to ground in the Verilog-A, because written on a branch to
vss the compiled model's AC response moved by up to 1.4 % at gain 4 even with them at zero.

| model_ugf_alone on commit 03c91c5 | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| error at gain 4 | 0.76 % | 0.03 % | 0.95 % | 0.35 % |
| error at gain 16 | 4.28 % | 2.39 % | 4.21 % | 3.95 % |
| model and transistors at gain 16 | 131.7, 126.3 MHz | 145.3, 141.9 MHz | 101.6, 97.5 MHz | 179.4, 172.5 MHz |

About 4 % at gain 16 is still not traced. The planted fault model_ugf_slip was regenerated for the
comparator with its chop switches (commit a5fd336), and on a patched copy of commit 03c91c5 model_ugf_alone
read 16.7 % at gain 4 and 71.4 % at gain 16 at tt.

### Tracking records

After the population, the model bench runs the offset tracker's records over draws of the same population,
with rtl/zifamp_cal.sv in d_cosim (model/track.py). Each draw calibrates at gain 4 from en at 1 us, and
track rises at 22 us. It takes its own pre-trim offset, LSB, bit steps, half cell, comparator offset and Ron
as the population draws them, and its own seeded OTA and comparator noise, so the comparator's offset and
noise act through the chop.

| row | record | limit |
|---|---|---|
| track_settle | 8 LSB step at the pins at 22 us with track rising, M = 4, gain 4, residual over the last 8 us of a 222 us record, 100 draws | 1.5 mV |
| track_settle_g16 | the same at gain 16, 100 draws | 0.6 mV |
| track_quiet | quiet input, offset uniform over +-20 mV at the output, M = 4, code changes from 0.2 to 2.2 ms, 100 draws | 8 |
| track_hold | 1 Vpp output tone from 21 us at 1 MHz and 1.0137 MHz, M = 16 and 256, largest code excursion over 2 ms, one draw each | 1 LSB |

The step is eight trim LSBs referred to the mixer: a trim LSB moves the output by lsb (1 + G), where
G = Rf / (Rin + 100 ohm) is the gain from the mixer's voltage, so the step is 8 lsb (1 + G) / G with the
corner's nominal LSB, Rin and Rf (5.15 mV at gain 4 and 4.32 mV at gain 16 at tt). The residual is the time
average of the differential output over G, which reads 10 % above the same offset referred to the pins
through Rf/Rin. The same tone records at M = 4 are printed as track_hold_m4_lsb, with no row: a tone at
exactly 1 MHz walked the code by several LSB there, because its phase at the three decision slots repeats
from window to window, which is why M = 4 is meant for a quiet input.

The records are long, so they run the logic as a Verilator library (build/rtl/zifamp_cal_cosim.so, built by
`make rtl` with ngspice's vlnggen) in ngspice's own thread, drive the logic's clock from a digital source,
step the transient at 250 ns, and are read on that grid. The OTA's noise is a pwl on the clock's 250 ns
grid, which holds its density up to 2 MHz. The comparator's noise takes a new value at every clock edge,
where tracking decisions start, and runs straight to the next. `model/track.py --compare N`, run in the
folder of a model bench run, reruns the first N settle draws and one quiet draw with the analog clock,
Icarus and `tran 10n`, and prints both figures. In the folder of the ss_hot run of commit afa9777 it gave
the same code in every cycle at both settings, residuals of -19.40 and -679.89 uV at `tran 10n` against
-19.37 and -679.91 uV, and one code change in the quiet draw at both, in 44.5 s of wall time against 2.9 s
for the quiet record. The population's 1,000 draws run the logic in Verilator
too, with the analog clock and `tran 10n` as before; on six draws at tt both engines gave the same codes and
the same offsets to 0.01 uV (doc/failures.md gives the cost that made this change).

## Calibration logic

benches/logic.py runs zifamp_cal around the model with nominal figures (LSB 0.5 mV): offsets of both signs
across the range, at zero, 0.1 LSB either side of each of the 31 rounding boundaries and at both ends. The
expected code is sign(Vos) min(31, round(|Vos|/LSB)), computed without the RTL. Every case also checks the
time of done (19.0 to 19.6 us after en), a single rising edge of done, sh and half low at the end, every
output at a rail at the end, the code held after done, and g16 low until done. The output bridges put an
unknown bit at vdd/2, which no check reads as a level. Further cases drop en and raise it again, twice in
the third decision while sh is high and before its strobe, and twice in the fourth while cclk is high. They
check that done rises once, only after the restart, and that the restarted search ends on the expected
code. Four cases hold highgain high through calibration: the code must equal the code at highgain low and
g16 must stay low until done and rise within one clock cycle after it. Two raise highgain after done and
drop it again: g16 must follow both edges within one cycle while the code holds.

### Offset tracker

After done, while track is high, the logic takes one decision in each window of two clock cycles (1 us),
with cclk high for half a cycle in a slot drawn by a 16-bit LFSR: the high half of the first cycle, its low
half, or the high half of the second. sh and half stay low, so the loop stays closed and q is the sign of
the output. Decisions come in pairs. The second of each pair is taken with chop high, which crosses the
comparator's inputs, and the logic inverts its q. A pair whose two decisions agree is a vote for that
sign, so the comparator's own offset becomes a dead band. After M pairs (M = 4, 16, 64 or 256 for rate 0
to 3) the window ends, and the signed code steps by one LSB toward a zero output if at least 7/8 of the
pairs voted that way. It saturates at +-31 and steps through zero. The step lands on the falling clock edge
after the window's last strobe, half a clock cycle (250 ns) before the next window can fire.

A step against the direction of the last one (a reversal) needs a run of R windows in a row that qualify in
that direction. R starts at 1, doubles after each reversal up to 64, and returns to 1 after a step in the
same direction as the last. track low holds the code, the last direction and R. A rising track, a change of
g16 or a change of rate drops the window in progress, sets R to 1 and starts a new window one clock cycle
later. en low clears everything, and calibration always runs at gain 4.

| rate | pairs a window | window | 8 LSB of offset tracked in |
|---|---|---|---|
| 0 | 4 | 8 us | 64 us |
| 1 | 16 | 32 us | 256 us |
| 2 | 64 | 128 us | 1.02 ms |
| 3 | 256 | 512 us | 4.10 ms |

The logic bench runs 26 tracking cases around the model, with the offset at the OTA input driven through
the model's noise input as a piecewise constant wave. Their expected done edges, code changes and g16 edges
come from a Python reference of the rules above at the level of clock edges, without the RTL. The
reference takes the output as -(1 + Rf/(Rin + 100 ohm)) times the residual offset and refuses a case in
which a decision falls within 0.15 mV of a comparator threshold or an input changes within 20 ns of a clock
edge. The cases cover quiet offsets of both signs from 1 to 18 LSB, comparator offsets of +-2 mV wider than
the residual (the code holds until the offset leaves the dead band), split votes (3 of 4 pairs and 13 of 16
hold, 14 of 16 steps), pairs that disagree, both ends of the range, steps through zero both ways, every
rate, a reversal sequence of 1.6 ms whose runs double to 64 and stay there, and restarts on a rising track
(dropped and raised mid-window), on a change of g16 and on a change of rate. Further cases drop en while
tracking and while g16 is high (a new search follows, with g16 low until done), change highgain while
tracking with a 4 mV comparator offset (the dead band narrows from 1.7 to 0.5 LSB at gain 16), and toggle
highgain during the search (the code equals the code at highgain low, and g16 stays low until done). Each
case checks every done edge and its code (within 0.1 us), the sequence of code changes while done is high
and the time of each (within 0.5 us), the final code, every g16 edge (within 0.1 us), sh and half low while
done is high, and every output at a rail at the end.

Every check is printed and the failures are counted (row logic_bench). On commit b1a4272 (`signoff sim` of
the logic bench, two ngspice processes, 96 s) it made 1,440 checks in 183 cases without a failure, and the
reset test found no unknown bit. The planted fault t4_never_cleared, in which the search never clears t4
after a flip, failed 153 of the 1,440 checks on a patched copy of commit d068232 (`signoff sim` of the
logic bench). The planted
fault chop_not_inverted, in which the chopped decision's q is not inverted, failed 58 of the 1,440 checks
on a patched copy of commit b1a4272: the code changes, their times and the final code of every tracking case
that steps.

The same bench runs benches/zifamp_cal_reset_tb.sv in Icarus (row logic_reset). It samples all twelve
output bits at power-up with en low and q unknown, then after both clock edges through the wait, the whole
search (q changes at each decision) and done, with highgain raised and dropped after done. It goes on
through tracking with track high, a change of rate, track dropped and raised, highgain raised while
tracking, en dropped while tracking, a restart with highgain and track high that en ends mid-search, and en
low again. It counts every x or z bit. The bench fails unless the test took all 273 samples, saw 31
decisions, 11 rising edges of chop and one rising edge of done.

flow/run_flow.py takes rtl/zifamp_cal.sv through the kit's OpenROAD flow ($FLOW_HOME, platform
ihp-sg13g2) at the 2 MHz clock, repaired at the slow and fast corners, and then reports each corner with
only its own Liberty loaded and a 5 % derate on cells and nets. flow/zifamp_cal.sdc gives the reasons for
its port delays. The flow takes about two and a half minutes.

The tracker's counters, its LFSR and its thresholds brought the logic from 154 to 951 cells (about
12,800 um2 after synthesis), so the die grew from 100 to 190 um a side. On commit b1a4272 the flow gave:

| figure | value |
|---|---|
| die | 190 x 190 um, standard cells inside a 155 x 155 um core |
| standard cells | 951, fill cells not counted |
| slow corner (1.08 V, 125 C) | setup slack 23.258 ns, hold slack 0.354 ns |
| fast corner (1.32 V, -40 C) | setup slack 24.167 ns, hold slack 0.120 ns |
| routing and antenna violations | 0 and 0 |

## Use

`make` builds the logic for d_cosim, the model (build/model/zifamp.osdi), the sizing tables and the core's
GDS (build/gds/zifamp_core.gds).
`make demo` builds what it needs (the logic, the model, which signoff/zifamp.toml loads in every run, and
the core's GDS), runs the whole circuit at tt (power-up, calibration, then a 1 MHz tone) and writes
doc/function_tt.png, and says so in its last line. On a fresh clone of commit 50acb2d with an empty HOME it
ran in 2 min 22 s on 8 cores (gain 3.9787 V/V), building its Python environment as well. `make test` runs the unit tests, the own rule check and the pair check on the core, prints
signoff/pending and then runs `signoff run` on each configuration in signoff/. Longer runs outside CI write
their records into doc/:

| target | runs | writes |
|---|---|---|
| `make review-cases` | the design review's planted-offset, comparator and headroom cases | doc/review_cases.md |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | doc/crossings.md |
| `make mismatch` | calibrate with 30 samples at tt and ss_hot, comparator and dacsteps with 100 at tt | doc/mismatch.md, doc/mismatch_offset.png |
| `make picture` | the layout's picture | doc/zifamp_core.png |
| `make flow` | the calibration logic through the OpenROAD flow, as the flow bench does | build/flow |
| `make datasheet DATASHEET_RUN="..."` | the rejection and HD3-sweep benches at tt, then doc/datasheet.py on the last `signoff run` | doc/datasheet.md, doc/datasheet/ |

Each target sets up its own Python environment in .venv from requirements.txt.

Each of these records names the commit that it ran on, and its script refuses a tree with uncommitted
changes.

`.ci/run` builds everything, runs `make demo` beside `make test` (the demo's log goes to build/demo.log),
and prints its CPU time (user and system, its children included) at the end, also after a failure. On a
fresh clone of commit ad3afda with an empty HOME and 8 cores it passed in 32 min 37 s of wall time and
222 min 27 s of CPU time (212 min 54 s user, 9 min 33 s system), over the 30 minutes that a run on 8 cores
should take. The spec check of signoff/zifamp.toml took 1,654 s and its faults check 203 s. The same benches
on a fresh clone of commit 09b579f passed in 26 min 23 s and 171 min 42 s of CPU, and the cause of the longer
run was not looked into. The run of commit a2c10c3 passed in 22 min 56 s and 132 min 53 s of
CPU. A run of commit 0f327ea was stopped after 29 minutes with the two track_step samples still running,
because signoff starts runs in the order of the rows and theirs came last; their rows now come first, and
track_step started 7 minutes into the run of 09b579f instead of 22.
The longest single runs are the two track_step samples (125 us of the
whole circuit with its logic, about ten minutes each under CI's load) and the model bench, about 650 s of
CPU a corner (block simulations, twelve mismatch samples, 1,000 draws and the tracking records). An earlier
clean-clone run of commit 71b24a5 failed: a tracking case of the logic bench held ngspice at femtosecond
steps until signoff's 30-minute time-out (doc/failures.md), and offset_stage missed on ss_hot sample 2. CI
was not run on 2 cores. Its 133 to 222 minutes of CPU time come to 67 to 111 minutes on two busy cores,
within the 120 minutes that CI allows, but they would not fit if the runs could not overlap; this is an
estimate from the 8-core runs, not a measurement.

## Files

| folder | contents |
|---|---|
| spice/ | the blocks, one subcircuit a file, and the top level zifamp.spice |
| rtl/ | calibration logic and its d_cosim wrapper |
| model/ | the Verilog-A model, its netlist wrapper and the model bench with its block simulations and population |
| flow/ | the OpenROAD flow script for the calibration logic, its configuration and SDC |
| benches/ | ngspice decks, one a bench, their includes, and the logic bench with its reset test |
| sizing/ | extraction of n, K_n and lambda from the kit's unit devices, and the sizes derived from them |
| signoff/ | the configuration, the locked limits and the pending list |
| layout/ | the core's layout script, its picture and the own rule check |
| crossings/ | the crossing corners and the script that writes doc/crossings.md |
| mismatch/ | the script that runs the mismatch samples and writes doc/mismatch.md |
| tests/ | pytest, with cases/ for inputs written here and faults/ for the planted faults |
| doc/ | datasheet and its generator, design review table, review cases, design failure notes and plots |
