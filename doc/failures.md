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
The pair became 4/2 um and the mirror 2/8 um, and the worst of the ten samples fell to 19.6 mV. About
5 mV of what was left was systematic: node y sat 0.06 V above the mirror's diode, so the mirror's two
halves ran at different drain voltages. With 2.5 kohm instead of 5 kohm under the transconductor, y sits
near the diode and the worst sample fell to 13.4 mV. The loop's crossover rose with it, so Cy went from
8 to 14 pF. The project's own rows hold the error within 25 mV.

## Input short too resistive at ss_cold

The first Ssh (40/0.13 um) measured 97 ohm at ss_cold with its channel at 0.365 V, against the 50 ohm
that keeps the detection gain above 125. It is now 90/0.13 um, 43 ohm.

## Control-block pitfalls in the benches

Three bench faults stopped runs before any figure was printed: a bare `>` in an ngspice control block is
an output redirection (comparisons use `gt` and `lt`), `{vdd}` is not expanded there (levels are read
from `v(vdd)`), and each `op` keeps its vectors in its own plot, so later analyses refer to `op1.name`.

## Stage 1 loads at the edge of saturation

An operating-point check after the pair and loads moved to 120 uA a side showed the NMOS loads with
0.19 V from drain to source at tt against a saturation voltage of 0.20 V, because the cascode gate sat
only 0.15 V above the load's replica. Raising the shift alone starved the cascode instead. The cascodes
were doubled to 80 um (saturation voltage 0.13 V), the shift became 17 kohm (0.17 V), and the loads
went to 32 um so that stage 1's common mode rose to 0.42 V. Loads and cascodes now keep 0.03 to 0.07 V
above saturation at tt, ss_cold, ss_hot and ff_cold.

## rppd values 2.4 % low

The resistor lengths were first drawn from 260 ohm/sq over the drawn width. The kit's model adds
0.012 um to the width (0.006 um in the subcircuit and 0.006 um in r3_cmc), so every 0.5 um resistor came
out 2.4 % low, which sizing/sizes.py found against ngspice. The lengths now give the nominal values, and
the sizing test holds them to 0.2 %.

## Comparator output latch

A NAND set-reset latch driven straight from the StrongARM's outputs loaded them unequally with the state
of q, which gave about 11 mV of offset. Each output now drives one inverter into a NOR latch. A first
tail of 4 um let both outputs fall to about 0.45 V together before regeneration, which set both sides of
the output latch for a moment and glitched q with 11 mV at the input. A 1 um tail, shorter PMOS in the
latch and low-threshold inverters removed the glitch at tt, ss_cold and ff_cold.

## Unknown logic outputs at time zero

In Icarus the calibration logic's flops stayed unknown at time zero with en low from the start, since they
never saw a falling edge of en. Every output is now gated with en as well, so it reads 0 from time zero.

## Faster CMFB slewing raised the common-mode error

Start-up from the supply rail at ss_hot took 8.0 us, most of it the CMFB's node y slewing on its 2 uA tail
into 14 pF. A 4 uA tail brought it to 7.0 us, but the degeneration resistors then dropped 0.2 V, and
their mismatch raised the worst common-mode error of the trim bench's samples at tt from 13.4 to 24.2 mV.
The tail stays at 2 uA.

## A small common-mode error read as a unit error

`make demo` failed on its first mismatch sample: the function bench printed vcm_err_mv = 0.09, and
signoff took so small a value against a 25 mV limit for a figure printed without its prefix, so the row
was not measured. Every bench that prints vcm_err_mv, and the comparator bench for its offset, now lists
those figures in as_printed.

## Phase margins read optimistic

The stability bench first took the current-injection ratio of Tian's method with the wrong sign for the way
its probes are wired. On an ideal loop whose loop gain is 66.7 at DC the old sign gave 204, and the
bench's margins came out about 8 degrees high (81 against 73 degrees for the differential loop at tt). The
combination now lives in benches/measure_loop.inc, whose tests check it against two-pole loops with
known margins. The worst margins are 69.7 degrees (differential) and 77.0 degrees (common mode), both at
ff_cold.

## Stage-1 cascodes out of saturation at ff, 85 C

A crossing run of the openloop bench at ff, 85 C and 1.08 V (schematic) gave 55.4 dB at vicm 0.20 V, 0.4 dB
above the limit, with the stage-1 cascodes 0.05 V below saturation. The load and its cascode share one
voltage, the loads' Vgs (stage 1's output common mode, which stage 2 mirrors) less both saturation voltages.
At that crossing this is 0.377 - 0.249 - 0.155 = -0.026 V, so the cascode gate shift only moves the
shortfall from one device to the other. These changes were simulated there (openloop at vicm 0.25 V unless
noted) and did not help:

| change | gain at ff, 85 C, 1.08 V | why |
|---|---|---|
| shift from 13 to 21 kohm, cascodes as drawn | 56.8 to 55.1 dB | the split moves, the shortfall stays |
| loads 16/2 um and stage 2 80/2 um (twice the density) | 50.8 dB | stage 1's common mode rose 0.1 V, but the pair lost drain room and stage 2 its gm/I |
| loads and stage 2 at l=1 um | 55.2 dB | threshold 18 mV higher, ro lower |
| pair 200/2 um or 300/2 um | 55.6 and 56.6 dB | the narrow pair raised noise at 1 MHz at ss_hot to 14.0 nV/rtHz |
| no cascode | 50.3 dB | the loads' ro alone |

The cascodes are now 160 um wide (0.75 uA/um), which lowers their saturation voltage by 13 mV, and the
shift is 13 kohm. The same crossing gives 55.98 dB at vicm 0.20 V, and the four corners are unchanged within
0.1 dB (58.2 dB least, ss_hot at vicm 0.20 V). At the four corners the loads keep 0.040 to 0.054 V and the
cascodes 0.024 to 0.14 V above saturation, so the loads did not gain room: the room was given to whichever
device raised the gain. The crossing stays as row dc_gain_ff_hot of signoff/zifamp.toml.

## Start-up slowed by the CMFB's dominant pole

With 14 pF at node y, start-up from the supply rail at ss_hot took 8.0 us of the 10 us allowed. While the
outputs are held at a rail, y runs to 0.03 V or 0.54 V, and after release it slews back to 0.37 V on the
2 uA tail, about 0.09 V/us at ss_hot. The 2 uA tail stays (see above), and y now has 10 pF: start-up takes
6.1 us at ss_hot and 6.2 us at ss_cold, the common-mode margin at ff_cold falls from 77.0 to 69.8 degrees
(crossover 0.75 MHz), and the worst common-mode error of the trim bench's ten samples at tt stays 13.5 mV.
8 pF gave 5.35 us, but only 60.2 degrees at ff_cold. All schematic runs.

## Common-mode margin read on an inner net

The stability bench broke the common-mode loop on the cmfb net between the OTA and the CMFB, which the
extracted core no longer has as a separate node, and the feedback network's common-mode path stayed outside
the loop. With the CMFB sensing through its own pins and in-phase injection at the core's outputs, the
common-mode margins read 3 to 7 degrees lower (72.2 degrees least, ss_cold, schematic).

## Planted-offset verdict ignored the code's sign

The review cases compared abs(code) with the expected magnitude, so a search that ended on the wrong side
would have passed. The verdict now compares the signed code with the target rounded to the nearest code.

## First drawn core against the kit's rules

The kit's DRC found five faults in the first drawn core. Cy as one 97 um MIM broke MIM.g (at most
5625 um2 a device), so a larger capacitor is drawn as two halves in parallel, which LVS merges. Centred rows
put cell origins off the 5 nm grid, so every offset is snapped to 10 nm. The tap cells stop their Metal1
short of their ends, which left 0.1 um notches at ring corners (M1.b), so each side of a ring gets full-length
Metal1. A 2 x 1 via stack at a gate exit left 0.14 um2 of Metal2 against 0.144 um2 (M2.d), so a 2 x 2 stack
is used. The input pair's dummy diffusions 0.5 um from the array left a 0.14 um pSD gap against 0.31 um
(pSD.b), so the gap is 0.7 um.

## Stage 1's common mode rang after a kick

On the first extracted core, start-up at ss_cold and at two crossings (ss, -40 C, 1.08 V, vicm 0.20 V, and
ff, -40 C, 1.32 V with wcs passives) took 13 to 14 us and left up to 146 mV of common-mode error. A 200 ns
common-mode current kick at the outputs showed why: the output common mode oscillated at 1.3 MHz with
+-75 mV on the extracted core at ss_cold, and rang for about eight cycles on the schematic. The stability
bench had read 68 degrees, because it took the margin at the first crossover only. The extracted
common-mode loop gain rose back to 0 dB at 1.41 MHz with -173.5 degrees of phase. The resonance is stage 1's
own common-mode loop, from x1 and x2 through the 300 kohm sense resistors to cm1 and the load gates, with
its pole at cm1. A 1 pF MIM capacitor across each sense resistor settles the kick in about two cycles at the
four corners (schematic), costs 2 MHz of unity-gain frequency at ss_hot, and keeps the differential margin
within 0.6 degrees. The loop measurement now takes the least margin over every unity-gain crossing, and the
stability bench sweeps at 50 points a decade.

## Compact floorplan

The first drawn core was one tall stack of rows with a routing channel beside it, 172.7 x 428.6 um. Moving
the capacitors and the CMFB rows beside the centre column brought it to 233.3 x 174.6 um, and four faults
were met on the way. Metal5 lines from the right-hand rows crossed Cy's Metal5 bottom plate, which LVS
reported as vdd shorted to vss, so the core is crossed on Metal4 and lines change to Metal5 only in the
channel. The two stacked Cy halves left 0.27 um between their Metal5 plates against 0.6 um (M5.f), so one
Metal5 plate spans the join. Cy's side vias reached past a channel edge that had been taken from the parts'
boxes only, which shorted y to ib_ota, so the edge is taken from the top cell's full box. The first compact
cut lost 0.2 MHz of unity-gain frequency at tt, because Cc2's x2 and z2 lines ran 250 um side by side. Rz
now sits beside its Cc, and x1 and x2 run on short straps beside the centre column (59.16 MHz at tt on the
extraction, against 59.10 MHz before). The sense bypass capacitors were added later over the resistor bank,
and the first cut of the script placed the left one off the core because an offset took the wrong sign.

## Model draws behind one Verilator instance

The model's population first ran every draw in one ngspice process, with the calibration logic built by
Verilator (`ngspice vlnggen`) and `alterparam` and `reset` between draws. The codes then depended on the
rest of the deck: a draw at 4.94 LSB ended on code 3 (946 uV left) in a deck of 50 draws, on code 5 when the
same draw ran alone or behind one other draw, and a draw at 5.72 LSB ended on 6 or 5 with the deck's length.
The same draw repeated twelve times in one process gave the same code each time, so the state that leaks
lies in the instance's set-up, not in the model. The cause was not found. Every draw is now a process of its
own with the logic in Icarus (`simulation="ivlng"`), as in the transistor benches, which costs about 0.17 s
a draw, and the logic bench runs its cases the same way.

## The model's unity-gain frequency read low

The first model read the unity-gain frequency 4 to 7 % below the transistors' at every corner (5.0 % at
tt, 6.9 % at ff_cold), although its gain matched within 0.01 dB up to 10 MHz. Above 30 MHz the transistors
had more gain and more phase lag, as from a 0.56 ns delay. The equations had no drain transcapacitance: the
pair's own cdg/gm is 0.60 ns at tt. The model now takes cdg1 and cdg2 from each device's cdg at the
operating point, and the error is 0.15 to 0.48 % at the four corners. Note that PSP reports cjd, cjs, cgs
and cgd by the conducting drain and source, whatever the terminal order in the netlist, and the extraction
swaps source and drain on about half the fingers, so the bench sums them by the conducting side.

## The model's comparator decided late

zifamp_comp_va followed its input for the whole time cclk was high and so settled on the input of about
1.0 us after sh rose, while the StrongARM latches at the rising edge of cclk, 0.75 us after sh. The model's
output grows through the detection, and at tt (Ron 13.8 ohm) its gain was 187.8 at 0.75 us and 225.9 at
1.0 us, 20 % more than the transistors' comparator sees. The transistor decks also took the strobe gain
from two planted polarities while the model's deck took one against the output before sh. The comparator
model now holds its input on a node that the clock level freezes from the rising edge (OpenVAF has no
events), and both decks take (out(+0.5 mV) - out(-0.5 mV)) / 1 mV at 0.75 us after sh.

## The model bench stopped after the g16 pin was added

When g16 was added to zifamp and to zifamp_model, the population's strobe-gain deck kept its old instance
line, so the model bench stopped at every corner with "Too few parameters for subcircuit type
zifamp_model" after its block simulations and samples (254 s of CPU at tt). The deck now passes g16, tied
low like the code pins.

## Miller split and the core's layout repairs

The split Miller capacitors made the column taller, and the first drawing failed M5.b on the left: Cy's vss
strip (Metal5, 1 um) and the via stack of its y plate were placed 1.0 um apart, because the search for free
levels beside a capacitor reserved 0.35 um a side for every level whatever the strip's width. The search now
takes each strip's width.

End dummies lengthened the rows, and the contact rows of a ring's side taps then fell 0.155 um from the top
tap's (Cnt.b, 28 places). The sides now stop 0.3 um short of the corners. That opened a 0.24 um notch in
pSD (pSD.b), so pSD is drawn across each substrate ring's corners.

Mirroring the rppd bank moved the end of the cm1 track, and the right sense capacitor's bottom-plate tab
landed beside it: LVS found cm1 split in two. A Metal3 piece now runs from each tab to the axis along the
cm1 track.

The vss shields under the Miller stacks were first drawn as one Metal4 plate each, 44 um wide, which the
kit's deck refuses without slits (Slt.c.M4, above 30 um). They are stripes of 8.3 um with 0.6 um gaps, each
tied to the vss line below. The shields put 140 to 170 fF on each Miller node, and the gain-4 margins on the
extraction moved by under 0.2 deg (pm_diff 68.71 against 68.89 deg at ff_cold).

With the switches open, the switched plates x1s and x2s float on leakage. An operating point puts them at
0.16 V (ff_cold) to 0.58 V (ss_cold), away from x1's 0.39 to 0.46 V, so closing the switches dumps the
difference into stage 1. A scratch transient at tt with g16 falling at 2 us kicked the output common mode by
81 mV, and 2 us later it was 0.13 mV from its earlier value. The kick is common mode while the halves match.

## Gain 16 on the gain-4 Miller capacitor

With the first gain-16 network on the OTA of gain 4 alone, the highgain bench gave a gain of 14.99 V/V at
ss_hot and 15.34 V/V at tt against at least 15.52, because the loop's crossover at gain 16 sat near 3 to 5 MHz.
The stability bench gave a common-mode margin at
gain 16 of 47.0 deg at ff_cold and 51.6 deg at tt (57.0 and 58.6 deg at ss_hot and ss_cold), against 62 to
66 deg at gain 4 (extracted core, other blocks schematic). At gain 16 the network loads each output with
17.1 kohm instead of 5.1 kohm. The common-mode loop's DC gain rose by about 3 dB and its output pole fell,
so the crossover moved from 0.71 to 0.91 MHz at ff_cold. The output common mode sees (1 + I2/I1) Cc, so the
part of Cc that the OTA switches out at gain 16 raises that pole again. In a scratch copy of the OTA with Cc
cut to 1.35 pF (schematic core) the margin at gain 16 was 69.4 deg at ff_cold and 71.8 deg at tt.

## The model after the Miller split

With the Miller capacitor split, the model bench found only the fixed part (1.18 pF of 4.09 pF at gain 4)
as the capacitor between a stage-1 output and the zero resistor, and read the unity-gain frequency 155 %
above the transistors' at tt (142.6 MHz against 55.9 MHz). Its network deck also had no supply, which the
network now needs for the inverter of its gain-4 switches. The bench now also finds the capacitor from
the Miller node to a plate that an NMOS joins to the stage-1 output, takes that switch's resistance from
its gds at the operating point, and powers the network. zifamp_ota_va holds the switched part on a plate
node of its own behind that resistance, opened by g16. The error is 1.08 % at tt, 1.13 % at ss_hot,
0.91 % at ff_cold and 0.36 % at ss_cold (bench model_ugf), against 0.06 to 0.37 % before the split. The
plate's junction and wiring capacitance are not in the model.

cut to 1.35 pF (schematic core) the margin at gain 16 was 69.4 deg at ff_cold and 71.8 deg at tt. With the
Miller split as merged (1.18 pF left at gain 16), the stability bench gave 66.1 to 72.9 deg at gain 16 over the
four corners (commit 3473d34, extracted core).

## Operating point at gain 16 with the split Miller plates

After the Miller split, the openloop bench's second operating point, with `g16` high, failed to converge at
ss_cold. ngspice fell back to a transient operating point, which with the bench's 1e9 H loop-break inductors
left the OTA inputs near 7 mV and an open-loop gain of 32 dB at vicm 0.20 and 0.30 V, and at vicm 0.25 V the
whole run stopped with "timestep too small", so dc_gain lost its gain-4 figure as well. The stability and noise
benches fell back the same way at ss_cold, with plausible figures. While `g16` is high the switched part of
each Miller capacitor hangs between its own plate and an off switch, so the plate has no DC path. Every node of
the openloop, stability and noise benches now has 10 Gohm to ground (`.options rshunt=1e10`). No fallback is
left at the four corners, and the gain-4 figures moved by at most 0.003 dB and 0.01 deg. 1 Tohm was not enough
at vicm 0.25 V.

## Whole-stage offset at gain 4 on the second mismatch sample

The calibrate bench at ss_hot gave a whole-stage offset of 536 uV at gain 4 on sample 2 (commit 3473d34),
against 500 uV. The search left 255 uV at the OTA input, close to half an LSB of about 0.58 mV, and the
network's own term added about 280 uV of the same sign. That term is the 0.35 V between the input and output
common modes across mismatched Rin and Rf units, which Ssh hides from the calibration. At gain 16 the same
sample gave 289 uV, since the feedback factor is 3.4 times smaller there. A scratch copy with units of 4 um by
15.16 um (four times the area, 34 units) gave 431 uV at gain 4 on the same sample, and the network now uses
that unit. On the extracted core the 4 um units gave 431 uV at ss_hot, 300 uV at tt and 148 uV at ss_cold
(calibrate, two samples each), and pm_diff_g16 at ff_cold fell from 59.2 to 58.2 deg.

## Calibrate runs that stopped on two of thirty mismatch samples

`make mismatch` on commit 7e19069 stopped at tt, where samples 7 and 27 of the calibrate bench ended with
"timestep too small" at 0.5 us on a node of the gain-16 string (xdut.xfb.fp11). The bench starts with en
low, so the bias is off and the outputs, the network and stage 1 float together. ngspice's operating point
fell back to source stepping and landed on a solution with volts across the network's units (the kit's
rppd model warned that its vmax was exceeded), from which the transient could not proceed. CI's two samples
did not meet it. The calibrate, function and highgain benches now put 10 Gohm from every node to ground
(`.options rshunt=1e10`), as the AC benches already did for the floating Miller plates at gain 16. Sample 7
then ran through, and the two CI samples at tt moved by at most 0.03 uV (offset_cal 129.05 against
129.03 uV, offset_stage 299.75 against 299.74 uV).

## Whole-stage offset over thirty mismatch samples (open)

After the shunts above, the calibrate bench ran on all thirty fixed-seed samples at tt (`signoff sim` of
calibrate with 30 samples, as `make mismatch` runs it, on commit 54355da). offset_cal held on every sample
(worst 259 uV), but the whole-stage offset at gain 4 exceeded 500 uV on two of them: 588 uV on sample 30,
where the search left only 43 uV at the OTA input, and 531 uV on sample 18. At gain 16 every sample stayed
below 250 uV. The excess is the network's own term, which Ssh hides from the calibration, so the 4 um units
leave it too large for every sample at gain 4. The row offset_stage is judged on the calibrate bench's two
CI samples at each corner and is met there (430.6 uV at worst); the thirty-sample figure is not a row. Larger
units are the planned remedy, chosen with the network's layout from offset_stage and the rejection curve.
Units of 8 um by 30.55 um (a scratch copy of commit 466036e) cost the gain-16 loop its margin: pm_diff_g16
fell to 54.5 deg at ff_cold (stability bench, extracted core), because the string's body capacitance grows
with the area, so they were not adopted. A larger unit needs the gain-16 compensation revisited with it. `make mismatch` stops on the missed figure and wrote no new doc/mismatch.md, which
still shows the gain-4 circuit of an earlier commit.

## Tracker decision taken on the old code

The first tracking records at M = 4 stepped one window late after some reversals, so the reversal runs
read 1, 3, 4 windows instead of 1, 2, 4. The tracked code stepped on the rising clock edge that also starts
the next window, and a strobe drawn in that window's first slot latched the output of the old code (+1.6 mV
where the new code gave -0.7 mV). That pair disagreed, and the whole window lost its vote. The tracked code
now steps on the falling edge after the window's last strobe, half a clock cycle (250 ns) before the next window can
fire, and the search's code is taken over on the first falling edge after done. A `let` named `c` in the
same records clashed with ngspice's constant of that name, so the trace vector is called `tcode`.

## Comparator offset from the chop switches' resistance

The first chop switches were transmission gates of 1u/0.5u straight onto the pair's gates. On the comparator
bench at tt with ten samples the offset reached 2.65 mV sigma with chop low and 3.90 mV with chop high,
against 3 mV, and the part common to both states (their mean) had a sigma of 2.4 mV. When cclk rises the
tail pulls its node down from about 0.57 V, which kicks both gates down by about 0.18 V, and the gates
recover through the switches while the pair is still integrating. The switches' Ron mismatch makes the two
recoveries differ, and chopping does not remove this because each state uses its own pair of switches.
Ideal matched 6 kohm resistors in their place gave 1.78 mV, close to the comparator without switches.
A 20 kohm rppd now sits in series with each switch path, with 2u/0.5u switches, so the matched resistor
sets the recovery. The common part then stayed within 0.5 mV at tt and within 1.25 mV at ss_cold over the
ten samples (10 kohm left up to 2.25 mV at ss_cold, where the switches' Ron reaches 14 kohm).
The first switches also failed the whole circuit: in the track_step bench at tt (`signoff sim` on a scratch
copy of commit 1d2a1a0 with those switches) the code of mismatch sample 2 stopped three steps after a 4 mV
step, with 8.2 mV left at the output (2.06 mV at the pins, against 1.5 mV), because the two chop states' own
offsets left a dead band that wide. With the 20 kohm paths the same bench left 0.21 mV on sample 1 and
0.003 mV on sample 2 (commit f01eb6c).

## Tracking records of the model too slow for CI

The first whole run of the model's tracking records (`signoff sim` at tt on commit e3bd826, then a bench of
its own) took 30.7 CPU-minutes for one corner, 725 s of it system time, against about 8 planned. Two causes
were found. The noise sources' pwl times were written with six digits, which can't resolve the 1 ns edges
of the comparator's noise past 1 ms, so the 2.2 ms records held non-increasing corners and about 160,000
time points. And d_cosim runs Icarus in a thread of its own with about 20 futex calls at every time point
(strace of one record: 2.1 million calls), which took more than half of a record's CPU time. The times are
now written to ten digits, the comparator's noise takes its value at each clock edge and runs straight to
the next so that it adds no corners of its own, the records are read on the bench's 250 ns grid, and the
long records and the population run the logic as a Verilator library in ngspice's own thread (one d_cosim
instance a process). On the same draws Verilator gave the same code at every grid point and the same
offsets as Icarus, and a quiet record fell from 12.8 to 2 s of CPU. The records now run in the model bench
on its own block simulations, which had been repeated, and the whole tt run took 568 s of CPU on commit 771dc2f, before that
merge (commit 771dc2f). A pwl read from a file (XSPICE filesource) was faster still, but d_cosim then reported time
reversals, so it is not used.

## Unity-gain frequency at gain 16

With the comparison run at both gains, the model's unity-gain frequency at gain 16 was 7.5 to 10.0 % above
the transistors' over the four corners (limit 10 %), against at most 1.3 % at gain 4. The operating point
was not the cause: in the open-loop set-up with g16 high the pair's gm is 0.3 % higher than at gain 4 and
no device figure moves by more than 1 % (tt). Node by node, the model's stage 2 gave 1.5 dB more gain from
x to the outputs at 130 MHz, and two loads that the model left out were found by removing them from the
transistor deck at tt. The gain network is drawn in rppd units with the kit's substrate capacitance, and
with g16 high the open 400 um gain-4 switch hangs on the tap four units from each output. The network's
output admittance shows 174 fF at 1 MHz, falling to 120 fF at 130 MHz as the first units isolate it, and
replacing the network by ideal resistors raised the transistors' figure by 3.4 % (0.3 % at gain 4). The
switched Miller plate, left floating by the open switch, keeps the switch's far diffusions and overlaps
(78 fF) and its 21 fF of wiring to x, and removing the floating capacitor raised the figure by 1.6 %.

The network model now loads each output with a capacitance behind a resistance at each gain, taken from
the network's output admittance at the corner (the susceptance at 1 MHz and the conductance gained by 1
GHz). The OTA model gives the switched plate its capacitance to ground and to x, from the open switch's
device values at an operating point with g16 high and from the extracted wiring. These contributions are
referred to ground: written on the branch to vss, OpenVAF's code changed the ac result by 1.4 % even with
the capacitance at zero. The error at gain 16 is now 4.28 % (tt), 2.39 % (ss_cold), 4.21 % (ss_hot) and
3.95 % (ff_cold), and at gain 4 0.76, 0.03, 0.95 and 0.35 % (bench model_ugf). The rest at gain 16 is not
traced. The comparator's input gates, which the model places on the outputs directly although they sit
behind 20 kohm, account for about as much in the model as in the transistors.

## Whole-stage offset on a fixed-seed sample after the chop switches (open)

In the clean-clone CI run of commit 71b24a5 the row offset_stage read 569.5 uV at gain 4 on sample 2 at
ss_hot, against 500 uV, where it had read 430.6 uV on commit 2609163. The OTA's residual on that sample is
unchanged (offset_cal 255.5 against 255.9 uV, code 1), so the excess is the network's own term, which Ssh
hides from the calibration. Fixed-seed mismatch is drawn in netlist order, and the comparator's chop
switches, gate resistors and inverter (eighteen devices) come before the network in the top level, so
every unit of the network now takes another draw: sample 2 at ss_hot became a sample whose network term
is large, as two of thirty samples at tt were before (see the note on thirty samples above). On a copy of
commit 19d1337 with the comparator of commit 84dbd90 in its place (its chop pin added, no new devices), the
calibrate bench at ss_hot gave 430.5 uV on that sample again (`signoff sim`, two samples). Ordering the
netlist to restore the old draws would only hide the term. The remedy is the network in which Rin is
sixteen units and each gain-4 unit of Rf four units, which is not built yet, so the row stands in
signoff/pending with its figure.

## A tracking case held at femtosecond steps

In the clean-clone CI run of commit 71b24a5 the logic bench did not finish within signoff's 30 minutes.
One tracking case (track_005, the offset stepped twice while tracking at M = 4) advanced in steps of
femtoseconds at 46.25 us and never reached its end, alone on an idle machine as well. The model's new
capacitance of the open Miller plate (cws, 80 fF in model/nominal.inc) sits behind the closed 20 ohm Miller
switch at gain 4, a pole near 1.6 ps, and the trapezoidal rule, which the model's cosim decks used while
every signoff deck runs gear, rang on it. With `.options method=gear` in model/cosim.py the case ran
through, as it also did with cws at zero; the logic bench then made its 1,440 checks without a failure,
and the model bench gave the same figures at tt and ss_hot as with the trapezoidal rule (commit 19d1337).
