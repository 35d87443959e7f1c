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
