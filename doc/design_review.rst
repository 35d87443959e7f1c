Design review
=============

The plan was reviewed before design work, and again later from the plan and the specification alone. Each
finding below is a failing case worked through the plan, with its severity (high means that a locked row
fails as planned), the fix or the reason for none, and the test or run that covers it. Rows, benches and
cases are named as in ``signoff/zifamp.toml``. Results are in ``spec/table.md`` after a run of
``signoff run signoff/zifamp.toml`` and in ``doc/review_cases.md`` after ``make review-cases``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A search that clears a bit on every flip keeps floor(\|Vos\|/LSB). At ss_hot (LSB 0.55 mV) a sample
       at +4.39 mV ends on code 7 with 0.54 mV left.
     - high
     - The half-LSB cell of zifamp_trim adds LSB/2 in the direction of the offset while ``half`` is high, so
       the kept code is round(\|Vos\|/LSB). It is dumped at ``done``.
     - offset_cal; planted-offset cases at 7.98 LSB at tt and ss_cold (``make review-cases``); dac_half.
       model_offset is not built yet.
   * - 2
     - An output reset switch passing 0.6 V at 1.08 V is about 9 kohm at ss_cold, and even an ideal short
       leaves stage 1 holding the last decision.
     - high
     - No reset switch. Each decision starts with a cycle in closed loop (``sh`` low) that settles both
       stages before Ssh closes.
     - offset_cal at ss_cold and ss_hot; the planted case at 8.02 LSB, whose trial 8 follows the railed
       outputs of trial 16.
   * - 3
     - With the feedback opened in calibration the OTA inputs sat 65 to 86 mV below their operating
       common mode, which moved gm1 and so the trim by up to 0.4 mV.
     - high
     - The network stays connected in calibration and only Ssh opens the differential loop, so the inputs
       keep their operating common mode.
     - offset_cal at ss_cold (vicm 0.30 V) and ff_cold (vicm 0.20 V); trim_cover at both.
   * - 4
     - Cc is multiplied at the output common mode (C_L + 7 Cc), which puts the CM pole at 1.4 to 2 MHz and
       left the CM loop with 24 to 47 degrees.
     - high
     - The CMFB error amplifier holds the dominant pole at node y (10 pF, 14 pF before row 14) with its
       crossover at 0.39 to 0.75 MHz over the corners, and its transconductor into the cmfb diode is
       degenerated to keep the loop gain down.
     - pm_cmfb at every corner (stability, Tian's method with in-phase injection at the core's outputs, see
       row 11); startup from both rails.
   * - 5
     - The comparator's offset was budgeted at 1 sigma; at 3 sigma the residual came to 0.56 mV.
     - medium
     - The detection gain A0/(1 + A0 Ron/2Rf) stays above 125 with Ssh at 43 ohm at ss_cold.
     - offset_cal; comp_offset; the comparator alone at ss_cold (``make review-cases``).
   * - 6
     - Stage 1's output at the Vgs of stage 2 (0.57 to 0.69 V) left a long pair 0 to 0.05 V from source to
       drain at ff_cold with vicm 0.20 V.
     - high
     - Longer NMOS loads and stage 2 (2 um) put stage 1's output common mode near 0.42 V at tt and 0.39 V at
       ff_cold.
     - dc_gain at vicm 0.20, 0.25 and 0.30 V at every corner; the openloop bench prints vsd_pair_min_v and
       vsd_tail_v with each.
   * - 7
     - HD3 had no budget; the loop gain at 3 MHz is only about 3.6.
     - low
     - A budget line was added. The row is a stretch row.
     - hd3 (stretch).
   * - 8
     - CI time rests on the length of one whole-circuit run.
     - medium
     - The whole-circuit runs were timed (about 40 s each on one thread at tt) and the CI wall time is
       recorded in the README.
     - README.
   * - 9
     - Start-up could pass with the output common mode stuck at a wrong voltage, since t_cm_us measures the
       approach to the output's own final value. Code 31 also asks the CMFB for about 42 uA more per side.
     - high
     - Startup, calibrate, function and trim print the settled common-mode error against vcmref. The startup
       outputs are held at either rail until 2 us after enable and released, at codes 0, +31 and -31.
     - cm_startup, cm_calibrate, cm_function, cm_trim (at most 25 mV).
   * - 10
     - Nothing measured the comparator's offset or the DAC's steps under mismatch, so offset statistics
       could pass falsely.
     - medium
     - The comparator bench finds its offset from a slow ramp, and the dacsteps bench measures the steps at
       the carries 7 to 8 and 15 to 16 of either sign and the half-LSB cell, all under mismatch samples.
       Feeding these spreads and the detection gain at the strobe into the model's population waits for the
       model, which is listed in ``signoff/pending``.
     - comp_offset, dac_dnl, dac_half; model_offset when the model is built.
   * - 11
     - The stability bench broke the common-mode loop on the cmfb net between zifamp_ota and zifamp_cmfb.
       That net is inside the drawn core, which is extracted flat, and the feedback network's common-mode
       path stayed outside the loop that was measured.
     - high
     - The CMFB senses the outputs through its own pins (sensep, sensen), which the level above joins to
       outp and outn. The bench breaks both loops at the core's outputs: the differential loop as before,
       the common-mode loop by in-phase injection at the same probes. The common-mode margins read 3 to 7
       degrees lower than at the inner net.
     - pm_cmfb and pm_diff at every corner on the extracted core; the known loop pair in
       ``tests/test_measures_loop.py`` (74.1 degrees read against 74.1 expected in phase); ``doc/crossings.md``.
   * - 12
     - ``benches/openloop.sp`` instantiated zifamp_comp without including it, so a configuration that lists
       only zifamp_core stopped with "unknown subckt zifamp_comp". The comparator bench and a planted-offset
       deck had the same slip.
     - medium
     - Every deck includes each block that it instantiates.
     - ``tests/test_deck_includes.py`` on every deck; ``signoff/zifamp_core.toml`` runs openloop with only the
       core listed.
   * - 13
     - The stage-1 loads sat 0.03 to 0.07 V above saturation. At ff, 85 C and 1.08 V the cascodes left
       saturation and the gain fell to 55.4 dB at vicm 0.20 V. Load and cascode share the loads' Vgs less
       both saturation voltages, which is 26 mV short there, so no cascode bias saves both.
     - high
     - The cascodes were widened to 160 um, 13 mV less saturation voltage, and the gate shift lowered to
       13 kohm, which gave the most gain at that crossing. The crossing is kept as a row. The loads did not
       gain room (0.040 to 0.054 V at the four corners), and ``doc/failures.md`` lists the changes that were
       simulated and did not help.
     - dc_gain at vicm 0.20, 0.25 and 0.30 V at every corner; dc_gain_ff_hot (ff, 85 C, 1.08 V);
       ``make crossings`` (``doc/crossings.md``).
   * - 14
     - Start-up took 8.0 of the 10 us at ss_hot, mostly node y of the CMFB slewing on 2 uA into 14 pF. The
       extracted core adds capacitance, and a larger tail had raised the common-mode error under mismatch.
     - medium
     - Cy is 10 pF and the tail stays 2 uA. Start-up takes at most 6.5 us (ss_cold) on the extracted core,
       and the common-mode error of the trim bench's samples stays within 11.1 mV. The common-mode
       crossover rises to at most 0.75 MHz. A 1 pF bypass across each of stage 1's sense resistors keeps
       stage 1's own common-mode loop from ringing (``doc/failures.md``).
     - startup and cm_startup from both rails at codes 0 and +-31; cm_trim over ten mismatch samples;
       pm_cmfb.
   * - 15
     - The two fixed mismatch samples of offset_cal end on codes -1 and 0, and the planted cases covered
       code 8 of one sign only, so the search's upper bits and the negative side were not exercised.
     - medium
     - Planted cases of the other sign and at +-30.98 LSB, which must end on +-31, at ss_hot and ff_cold.
       The verdict compares the signed code with the target rounded to the nearest code.
     - ``make review-cases`` (``doc/review_cases.md``, \|Vos\| at most LSB/2 + 70 uV);
       ``tests/test_review_cases.py``.
   * - 16
     - The hd3 row was judged at whatever amplitude the circuit delivered, so a loss of gain would have
       lowered HD3 and passed.
     - low
     - The bench prints hd3_dbc only when vout_pp is within 5 % of 1 V, and says why otherwise.
     - hd3 (stretch); the hd3 gate cases in ``tests/test_measures.py``.

Gain select
-----------

The sections on gain select and offset tracking were reviewed once more from the plan and the
specification alone. Findings 9 and 10 of that review concern the offset tracker, which has its own
section below. The plan's first second gain was 1, and the rows below are numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A gain of 1 lifts the OTA's input common mode to 0.41 to 0.46 V. At ss_cold with vicm 0.30 V the tail
       keeps 0.11 V, below its saturation voltage, and an NMOS switch at 0.46 V sits at threshold.
     - high
     - The second setting is a gain of 16, which puts the OTA's inputs at 0.226 to 0.319 V. Rf is one string
       of sixteen units from each output, tapped after four, with an NMOS switch at the virtual ground for
       each tap (7.0 ohm for gain 4 and 15.3 ohm for gain 16 at ss_cold).
     - The openloop bench's vsd_pair_min_g16_v and vsd_tail_g16_v at every corner and vicm; function_g16
       at every corner.
   * - 12
     - Ssh hides the network's own offset term, (0.6 V - vicm) beta (dRin - dRf), from the calibration, so
       one calibration may not hold the whole stage within 0.5 mV.
     - high
     - The whole-stage offset at the pins is measured after one calibration at both gains. With 2 um units
       it was 536 uV at gain 4 on the second sample at ss_hot, so the network's units became 4 um by
       15.16 um (``doc/failures.md``).
     - offset_stage on the calibrate bench's two fixed-seed samples at every corner, both gains. Over
       thirty samples at tt two exceed 500 uV at gain 4 (588 uV at worst), so the finding is not closed for
       every sample (``doc/failures.md``).
   * - 13
     - Calibrating at gain 16 divides the detection gain by Ron/(2 Rf + Ron) with 16 kohm in the loop.
     - high
     - zifamp_cal loads ``g16`` with ``done & highgain`` on each rising clock edge, so the search always
       runs at gain 4.
     - The logic bench's gain-select cases (``highgain`` high through calibration, changed after
       ``done``); offset_cal unchanged; function_g16 calibrates with ``highgain`` high.

Offset tracking
---------------

The tracker was reviewed with the modes plan (findings 9 and 10), and again after the gain-16 landing
with a numerical model of the loop (finding 14) and from the revised plan (finding 20). The rows are
numbered as in those reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With the loop closed, ``q`` is the sign of the output plus the comparator's offset, so tracking
       drives the output to minus that offset (sigma 0.49 mV at the pins at gain 4), worse than what the
       calibration left. A run without mismatch sees no comparator offset and cannot show it.
     - high
     - zifamp_comp crosses its inputs through a switch pair while ``chop`` is high, and zifamp_cal takes
       its decisions in pairs, the second with ``chop`` high and ``q`` inverted. Only a pair that agrees
       is a vote, so the comparator's offset becomes a dead band.
     - track_step and track_step_hold on transistors with the logic, on two fixed-seed mismatch samples at
       tt; track_settle and track_settle_g16 on the model's population with its comparator offsets, every
       corner; the comparator rows with ``chop`` low and high; the logic bench's dead-band cases and the
       planted fault chop_not_inverted.
   * - 10
     - Decisions on the clock grid sample a 1 MHz tone at two phases only, so with a large tone each
       decision is a fair coin and the code walks (88 % of 2 ms runs left +-1 LSB at 16 decisions a step
       in a numerical model).
     - high
     - A window of M pairs steps the code only when at least 7/8 of its pairs vote the same way, and the
       decision instant within each window of two clock cycles is drawn by an LFSR.
     - track_hold on the model at every corner, with a 1 Vpp output tone at 1 MHz and 1.0137 MHz at
       M = 16 and 256 (M = 4 printed without a row); the logic bench's split-vote cases; track_spur on
       transistors.
   * - 14
     - With the output between two codes and the comparator's offset smaller than one step, every window
       agrees and the code toggles in every window, a 2.3 mV square wave at the output inside the channel.
     - high
     - A step against the last step's direction waits for a run of agreeing windows that starts at one and
       doubles at each such reversal, up to 64. A step in the last direction resets it to one.
     - track_quiet on the model at every corner (code changes in the last 2 ms of a 2.2 ms record, offsets
       over +-20 mV at the output); the logic bench's reversal cases, whose runs double and stop at 64.
   * - 20
     - After the run has grown to 64 windows, a retune that steps the mixer's offset against the last
       toggle waits 64 windows (512 us at M = 4) before its first step.
     - high
     - The run restarts at one when ``track`` rises and when ``g16`` or ``rate`` changes, and the host
       raises ``track`` again after a retune. An unannounced step may still wait up to 64 windows, which
       the datasheet says.
     - track_settle and track_settle_g16, each from a rise of ``track``; the logic bench's restart cases
       on ``track``, ``g16`` and ``rate``.

Drawn core, model and logic
---------------------------

A review of the drawn core's extraction, of the model and of the logic found the faults below. Each row
gives the repair and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - Repair
     - Covered by
   * - R1
     - Gain 16 on the gain-4 Miller capacitor was 3.4 to 4.8 % low at 1 MHz, and its common-mode margin
       47 deg at ff_cold.
     - Each Miller capacitor is 1.18 pF fixed and 2.91 pF switched out by an NMOS on the stage-1 side while
       ``g16`` is high, with the OTA's own inverter.
     - function_g16, pm_diff_g16 and pm_cmfb_g16 at every corner; every locked row at gain 4.
   * - R2
     - Every line from the centre column ran under Cc1 only, so z1 had 63.9 fF against 36.9 fF and outn
       reached gp through 5.6 fF against 0.17 fF.
     - Metal4 vss shields under both Miller stacks, and the two halves routed as mirror images.
     - ``layout/pairs.py`` in ``make test`` (z1 and z2, gp and gn within 5 %).
   * - R3
     - outp ran 205 um under both Miller capacitors while outn left locally (154.2 against 128.5 fF).
     - Both output tracks run the whole width from the stage-2 loads, each with its own Rz.
     - ``layout/pairs.py`` (outp and outn).
   * - R4
     - The stage-1 loads and stage 2 were interleaved AABBBBAA without dummies.
     - Every interdigitated or mirrored diffusion ends in a dummy finger at each end.
     - The layout script; LVS drops the dummies as shorted devices.
   * - R5
     - Each output's 0.65 mA ran on 0.38 um of Metal4 with two cuts at each end.
     - DC wires at most half the density of the kit's standard-cell technology LEF, with cuts to match.
     - The README's list of DC wires with their current and width.
   * - R6
     - Neighbours differed between the halves of each pair, and the sense capacitors covered two of the four
       sense resistors.
     - Trunks reordered so that each half has the same neighbours, and the sense capacitors cover no sense
       resistor.
     - ``layout/pairs.py``. Some single couplings still differ between halves while the totals stay within
       3 % (README, section Layout).
   * - R7
     - No script compared the extracted capacitances of the pairs.
     - ``layout/pairs.py`` sums each pair from the extraction and fails past 5 %, a missing net or an
       unparsed line.
     - ``tests/test_pairs.py``; ``make pairs`` in ``make test``.
   * - R8
     - Stage 1's own common-mode loop had no row, though it rang at 1.3 MHz before its bypass capacitors.
     - The cm1loop bench breaks the loop at the load gates (Tian's method) and kicks the closed loop's
       load drains, at both gains.
     - pm_cm1 and pm_cm1_ring at every corner; ``tests/test_cm1loop.py``.
   * - R9
     - The openloop and stability benches built the top level by hand without its wire loads.
     - The wire loads are one subcircuit, zifamp_wires, shared by the top level and both benches.
     - pm_diff, pm_cmfb, ugf and dc_gain.
   * - R10
     - The comparator model followed its input for the whole clock-high time, so the model's strobe gain
       was 21 % higher.
     - The model latches at the rising edge, and the strobe gain has one definition in the model and the
       transistor decks.
     - model_offset; the comparator model's tests.
   * - R11
     - The population's transients were noiseless, each draw used one LSB for every step, and stage 2's
       gate-drain overlap was counted twice.
     - Seeded OTA and comparator input noise in each draw (estimates from ``.noise``), the LSB drawn from its
       spread, the overlap counted in cc only.
     - model_offset, model_ugf.
   * - R12
     - model/nominal.inc called typed-in figures the transistors' tt figures.
     - The file names them as round values for the logic bench.
     - Review of the file.
   * - R13
     - The reset test never reached done and sampled at one edge only; an unknown logic output read as 0.
     - The reset test runs past done with q changing and samples after both edges; the bridges put an
       unknown bit at half the supply, which the bench checks.
     - logic_reset, logic_bench.
   * - R14
     - The flow's slack was called a tt figure; the datasheet typed in the done time, Ron and the core's
       size; three generated records named no commit.
     - The flow's corner and check are named, and the datasheet takes each figure from the run. The
       generators stamp their commit and refuse a tree with uncommitted changes.
     - ``tests/test_datasheet.py``; the generators' tests.
   * - R15
     - The en drop of the logic bench fell in the third decision, always before the strobe, and a check on
       outputs low while en was low could not fail.
     - A drop while cclk is high is added, the text says where each drop falls, and only checks that can
       fail are kept. The SDC says exactly which registers hold at the release of en.
     - logic_bench; the planted fault t4_never_cleared.
   * - R16
     - ``make demo`` failed on a fresh clone without the compiled model, and CI did not run it.
     - ``make demo`` builds what it needs, and ``.ci/run`` runs it.
     - ``.ci/run``.
   * - R17
     - The model bench and a fault that reran it at every corner took 52 of CI's 86 CPU minutes.
     - The model's unity-gain comparison has a short bench of its own with a planted slip that the model
       does not follow (model_ugf_slip), and trim_diode_half is caught by the trim LSB row.
     - model_ugf_alone, trim_lsb; the CI times in the README.
   * - R18
     - The pin tables called en low a power-down, but after a run the charge on XCY in the CMFB keeps the
       output stage drawing current. gain_step was described from highgain but is timed from g16.
     - Words corrected.
     - None.
