Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the
specification, the plan and its limits. A second reading of the plan and the specification raised
two more cases about wake-up and START (S1 and S2). The first transistor-level cut was reviewed
again, by reading its netlists and benches and running its CI on a clean clone, and the revised
plan by one more reviewer (cases 10 to 19). Every case below held for the plan or the design as it
then stood, and the plan or the design now carries its fix. No limit was eased. The last column
names what in this project covers the case; a test that does not exist yet says so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A whole-channel transient of about 600 static kit MOSFETs cost 0.68 CPU-s per clock cycle,
       and a 28-cell delay chain for the non-overlap raised that to 4.6 s, so the channel bench would
       have taken about 70 minutes at one corner.
     - serious
     - Non-overlap from the two CLK phases in at most 12 kit cells, a 50 ns maximum step, and a
       budget of 0.3 CPU-s per cycle.
     - The channel bench prints ``cpu_s_per_cycle`` (ngspice's CPU time over the simulated
       cycles). The README quotes it beside the CI time.
   * - 2
     - With CLK running in power-down, a delay chain, the comparator and the retiming flip-flop
       switch about 0.35 pF a cycle, 0.7 to 1 uA at 1.98 V, against a 1 uA limit.
     - serious
     - PD stops CLK at the clock generator's input and parks phi1 low. The sequencer's lines are
       static in power-down.
     - ``pdown`` bench with CLK toggling at 1 MHz, row ``pd_current``.
   * - 3
     - The integrator rows can't be read from a plain loop-gain bench with the 10 kOhm sensor. The
       loop gain plateaus near gm*R and crosses 0 dB twice, and there is no DC path around the
       amplifier.
     - serious
     - The DC gain is taken with a large inductor across C_int, and the phase margin at the upper
       crossing with a loop break.
     - ``ota`` bench, rows ``ota_gain`` and ``ota_pm``. It also prints the plateau, which is the
       margin that keeps an upper crossing.
   * - 4
     - A 33.3 kOhm baseline at code 31 after a -10 % step takes 16.7 uA plus the string, with only
       0.22 V left across the output PMOS at ss_cold. A 1 mV sag is two counts.
     - moderate
     - The output stage sources 25 uA with V_SD at most 0.2 V at ss_cold, and SNS_TOP moves less
       than 0.1 mV between the baseline and that load.
     - ``vbuf`` bench prints ``droop_uv``. The channel row reads the count change against the sensor
       voltage of the first conversion, so a droop shows as error.
   * - 5
     - Nothing held the feedback DAC's dump node near VREF. Floating, it reaches a rail and collapses
       the cascode; tied to VREF, it moves the reference by 1.6 mV between conversions.
     - moderate
     - Each current is steered between SNS_BOT and a rail by a pair that doubles as its cascode, so
       the common node sits at the same voltage in both states.
     - ``count`` bench prints ``xp_move_mv`` and ``xn_move_mv``; rows ``count`` and ``channel``.
   * - 6
     - A stale decision from the reset made the feedback DAC source for 1.5 cycles against a
       +1.73 uA input, taking INT to 0.62 V, below the amplifier's range at ss_cold.
     - moderate
     - No decision taken during the reset reaches the integrator. The first feedback cycle is a
       forced source counted as a zero (one cycle, not 1.5), and INT's excursion is budgeted at
       VREF +/- 0.23 V.
     - ``channel`` bench prints ``int_min`` and ``int_max``; row ``channel`` at ss_cold.
   * - 7
     - "SNS_TOP within 1 mV" allowed 100 nA at 10 kOhm beside a 10 nA criterion for the other
       currents, and the budget left out the gate line's slew from its power-down clamp.
     - moderate
     - SNS_TOP within 0.1 mV. IBIAS enters the IDAC reference first and the other biases copy it;
       BOOST speeds the slew.
     - ``wake`` bench, row ``wakeup`` at every corner.
   * - 8
     - START at PD release let the MSB step of a 39.4 kOhm baseline integrate while the gate line
       was still rising, which kept the MSB wrongly.
     - moderate
     - The sequencer holds the integrator in reset after PD falls, and a START edge during the hold
       waits for its end.
     - ``calib`` bench raises START at PD release, row ``residual``. The ``seq`` bench
       (``tests/rtl/seq_tb.sv``) checks START in power-down and during the hold, row
       ``seq_bench``.
   * - 9
     - The calibration window held only for ideal 100 nA steps; a 1.5 LSB step and offsets
       weighted 1.7 times at 10 kOhm pushed the residual to 109 to 126 nA.
     - moderate
     - 54 integration cycles with the first 2 forcing the source (threshold near -74 nA), and an
       offset budget of 15 mV (3 sigma). The steps are now 40 cycles with the first forced
       (threshold near -50.6 nA), which centres the window (case 23).
     - Row ``residual``. ``make mismatch`` runs the calibration over 20 mismatch samples at 10 k
       and 320 kOhm, outside CI (the mismatch record).
   * - S1
     - The 24-cycle reset hold after PD falls plus a conversion's 2 reset cycles put the first
       decision that depends on the input near 27 us, against a 20 us limit, while a wake bench
       that ignored the sequencer read about 15 us.
     - serious
     - The hold is 13 cycles after PD is synchronised, and a measurement that waited for it skips
       its first reset cycle, so the reset opens at most 18 us after PD falls. The wake bench runs
       the sequencer and times the first strobe after both the settling and the reset's release.
     - ``wake`` bench, rows ``wakeup`` and ``reset_release`` (the project's own, at most 18 us);
       ``tests/rtl/seq_wake_tb.sv`` checks the release time for nine phases of PD against CLK.
   * - S2
     - START was ignored during the hold, so a user who pulsed PD and raised START 10 us later got
       no measurement, while DONE still showed the previous result.
     - moderate
     - A START edge during the hold is kept, clears DONE at once, and its measurement begins when
       the hold ends.
     - ``tests/rtl/seq_wake_tb.sv`` starts with DONE high and raises START 10 us after PD falls;
       the ``seqwake`` bench runs it in CI as the project's own row ``start_during_hold``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 10
     - CI cost. 175 CPU-minutes and 35 minutes on 8 cores; the channel bench cost 1.1 to 1.2 CPU-s
       a clock cycle, the nine calib runs 43 % of the whole. A 2-core machine would need about 90
       of CI's 120 minutes before the agree bench, the extracted array and more faults.
     - serious
     - The netlist and the stimulus were simplified (see the note on simulation cost), the
       calibration's rejected steps end early, and the channel bench stops 3 us after its second
       DONE. Device bypass had to go, because it gave wrong figures. The larger time steps came
       back once the benches' clock listed every edge with corners inside it (see the note on the
       clock's breakpoints). The extracted array adds one device a finger, and the budget is not
       met; it stands in the pending list.
     - The channel bench prints ``cpu_s_per_cycle``; ``.ci/run`` prints the CPU time of everything
       it ran, and the README quotes both.
   * - 11
     - The wake-up row read 49 us at tt though the reset opened at 17.5 us, because the IDAC's cycle
       means wandered by 10 to 28 nA with the feedback pattern and a 20-cycle tail band missed part
       of that range.
     - serious
     - Each cycle mean is compared with the mean of the tail cycles that share its pair of feedback
       states. The wander itself came from device bypass, not from the circuit (see the note on the
       IDAC wander); the decks that measure currents to nanoamps turn bypass off.
     - ``wake`` bench, row ``wakeup``; the channel bench prints ``idac_wander_na`` as the project's
       own row ``idac_wander`` (at most 10 nA at tt).
   * - 12
     - The 256-cycle count of 1.000 uA read 191 at tt, on the edge of 192 +/- 1.
     - moderate
     - The charge of each feedback cycle was traced (see the note on the count's balance). The
       drift came from device bypass, and the count deck turns it off.
     - ``count`` bench prints ``source_ua`` and ``sink_ua``; rows ``count_tt`` and ``count``.
   * - 13
     - The residual at ss_cold and 320 kOhm read 100.3 nA with code 15 where 16 leaves 2 nA.
     - moderate
     - The calib bench prints every step's trial code, its decision and SNS_BOT before its reset
       opens. A rejected step ends at the first strobe after its forced cycles that sees INT above
       VREF, and the reset switch moved to low-threshold devices so that C_int empties within the
       2 reset cycles at ss_cold (see the note on the reset residue).
     - ``calib`` bench, row ``residual`` at every corner; ``tests/rtl/seq_cal_tb.sv`` checks the
       search, the early end and a slow reset in Icarus; ``make mismatch`` records 20 samples.
   * - 14
     - The integrator's reset NMOS switches its own body, which needs an isolated p-well in deep
       n-well once drawn; the schematic has none of those junctions.
     - minor
     - Stated beside the device in ``colmox_intcap``.
     - None yet: the cell is not drawn.
   * - 15
     - The CPU budget could not close with the first cut's cycles, faults rerunning long rows and
       the extracted array's extra devices.
     - serious
     - As case 10, and the planted faults aim at short benches (the count bench and the array's
       LVS). The extracted array's cost is measured on the wake bench (see the IDAC array
       document). Not met yet.
     - ``.ci/run``'s CPU time.
   * - 16
     - The 20-cycle wake-up band was loose enough to pass a 1 mV settling error of SNS_TOP.
     - serious
     - As case 11: each cycle is compared with the tail cycles that share its two feedback states,
       over the last 100 of at least 150 converting cycles, with the 10 nA and 0.1 mV tolerances.
     - ``wake`` bench, row ``wakeup`` at every corner; ``tests/test_posts.py`` holds settling
       errors of 15 nA and 0.15 mV of either sign inside patterns that follow up to four decisions
       and finds them.
   * - 17
     - An agree bench with a bench current source and the IDAC off would not see the errors that
       follow the decision.
     - serious
     - The model is held to the channel bench's own run on the whole signal path: it converts
       at the transistors' calibrated code with the same sensor (10 kOhm at VDAC code 12) and
       the same -10 % step. The model takes the parts of SNS_TOP and of the IDAC current that
       follow the decision from a block simulation; measured, they move with the integrator's
       current and cancel over a conversion, and a model that took them as level errors missed
       by 13 counts (the note on the model's decision-following parts).
     - ``channel`` bench prints ``count_diff``, row ``model_agreement`` at every corner.
   * - 18
     - The rejected code-32 step at 320 kOhm rails INT, the virtual ground is lost, and the sensor's
       20 pF is charged through SNS_BOT.
     - serious
     - As case 13. SNS_BOT before each reset opens is printed; steps whose trial code leaves
       microamps start tens of millivolts from VREF, because SNS_BOT sits at VREF less the input
       over the OTA's gm while the OTA carries that current, in the reset and in the integration
       alike (see the note on SNS_BOT at a step's start).
     - ``calib`` bench prints ``sns_bot_start_mv`` and each step's value; row ``residual``.
   * - 19
     - The schematic's IDAC DNL of 0.41 LSB left little margin for the drawn array.
     - moderate
     - The finger was sized from one unit's measured mismatch (see the IDAC array document).
     - Rows ``idac_dnl`` and ``idac_inl`` on the extracted array, ``array_dnl`` and ``array_inl``
       in the array's own configuration.

Review of the signed-off channel
--------------------------------

The signed-off channel was reviewed again from a CI run on a clean clone, the feedback DAC bench
over 20 mismatch samples and the wake bench read as waveforms (cases 20 to 23), and the revised
plan by one more reviewer who had no part in it (cases 24 to 29). Most fixes belong to later
work, and the last column says so where nothing covers the case yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 20
     - Over 20 mismatch samples at tt the feedback source spreads 2.1 % sigma (1.901 to 2.071 uA)
       and the sink 0.74 %, so the 256-cycle count of 1.000 uA reads 189 to 195 and a -10 % step
       at 10 kOhm carries 1.1 % sigma of gain error.
     - serious
     - The source's PMOS stage in strong inversion, matched by overdrive rather than area; rows
       of the project's own over 20 samples, every sample within 2 %.
     - The source's chain is an 80-finger copy of VGN into a low-Vt mirror at L 20 um and 0.26 V
       overdrive (note on the feedback DAC source's spread). Rows ``fbdac_source_samples`` and
       ``fbdac_sink_samples`` on the fbdac bench over 20 samples. The source spread fell from
       2.2 % to 1.1 % sigma, but one sample each of the source and the sink stayed outside 2 %
       until the IDAC reference grew from 10 to 40 fingers (case 30). The mismatch record on
       commit c5d6a89, made before that, reads counts of 190 to 193 over 20 samples, count errors
       of 0.27 to 2.27 for the -10 % step in the channel over five samples, and 0.13 to 2.19 in
       the model over the 20.
   * - 21
     - Wake-up reads 19.999 us against 20 at every corner, set by the sequencer: the IDAC gets its
       code only when the hold ends, SNS_BOT sits 60 mV above VREF through the hold, and SNS_TOP
       dips to 0.68 V as the buffer starts.
     - serious
     - The first code reaches the IDAC when START is taken; SNS_TOP stays within 20 mV below its
       level; the hold shrinks to the slowest settling at ss_cold.
     - Rows ``wakeup``, ``wakeup_margin`` (at most 15 us), ``reset_release`` (at most 12 us) and
       ``wake_top_below`` (at most 20 mV) on the wake bench at every corner; the RTL wake-up test
       (``tests/rtl/seq_wake_tb.sv``, row ``start_during_hold``) checks the first code three
       edges after START in every MODE, in power-down and in the hold, for nine phases of PD, and
       ``tests/test_seq_rtl.py`` holds a test-only patch that holds the code back and must fail
       it. The crossings record (commit 5d737c0) reads 11.999 us at all five crossings.
   * - 22
     - At ff, 85 C and 1.62 V SNS_TOP's cycle mean follows the last three decisions, and the wake
       post, which compares by the last two, reads 168 us with every current settled by 18 us.
     - moderate
     - The settled value fitted on the last four decisions by least squares, tolerances unchanged.
     - Built in the wake post, and ``tests/test_posts.py`` reads that pattern as settled and a
       15 nA or 0.15 mV settling error inside it as unsettled. The crossings record, made again
       on commit 5d737c0, reads 11.999 us at every crossing.
   * - 23
     - CI cost before the later work: 166 CPU-minutes and 29.6 minutes on 8 cores, most of it in
       the calib, channel and agree benches.
     - serious
     - The model's agreement is taken on the channel bench's own transistor run, so the agree
       bench's second channel run is gone. Search steps of 40 integration cycles with one forced
       (threshold near -50.6 nA) and three reset cycles, chosen from the calib bench at every
       corner and over 20 mismatch samples (the note on the calibration step's length). The
       macro's benches simulate the array's extraction less its 104 dummy fingers (the note on
       the array's dummy fingers). A 200 ns largest step was measured and dropped, since it voided
       the wake bench at ss_cold. The shorter wake tail waits for case 22.
     - ``.ci/run`` prints its CPU time and the channel bench its ``cpu_s_per_cycle``; the README
       quotes both with their run. The CI run of 7652246 took 192.5 CPU-minutes and 34.5 minutes,
       and the CI of 24a46d0 on the same machine the same day 290.4 and 47.9, so the cuts saved
       34 % of the CPU time. With the array's parallel fingers merged and the count bench
       stopped after DONE, the CI run of f103617 took 147.5 CPU-minutes and 29.1 minutes (135.2
       and 29.7 before the clock's late edges were mended). Every figure is over the budget,
       which still stands in ``signoff/pending``.
   * - 24
     - Two sequencers in one deck share the d_cosim shim's table of previous outputs, so B's reset
       would stay closed through A's conversion.
     - serious
     - One SystemVerilog top with both sequencers in one d_cosim instance.
     - Not built yet (the second channel).
   * - 25
     - The second channel's shared PMOS mirror feeds each channel's clamped gate line in
       power-down, about 3 uA at ff_hot with both down.
     - serious
     - A series switch per leg opened by its own PD, drain parked; the shared diode off only when
       both are down.
     - Not built yet (the second channel).
   * - 26
     - The cost levers save about 65 CPU-minutes while the later additions cost 100 to 150.
     - serious
     - Exact removal of the array's dummy fingers; every addition names its CPU-minutes first;
       modes of the project's own run at tt and their worst corner; drawn blocks may merge
       fingers with m where no row judges their mismatch.
     - The dummy fingers are out (case 23). The macro's benches also merge the array's
       parallel fingers with ``mult``, which keeps each segment's spread (the kit scales a
       ``mult`` device's draw by 1/sqrt(N)) while the array's own configuration judges the drawn
       fingers one by one (note on the extracted array's cost). The rest applies to work not
       built yet.
   * - 27
     - A 0.5 % sigma target for the feedback DAC failed its own limit on half of the fixed-seed
       sets, and meeting it by area would grow the gate lines past what a 1 uA copy charges in
       the wake-up.
     - serious
     - The limit is 2 %, the reference is not grown, and the PMOS stage is matched by overdrive;
       a larger line gets a start path before the hold is chosen.
     - The PMOS stage is matched by overdrive at L 20 um and through an 8 uA copy, so VGP
       carries 14.5 pF; the wake bench settles it within the 7-cycle hold (rows as case 21). The
       reference did grow later, after the review of the channel through mismatch (case 30).
   * - 28
     - In a low current range the leakage into SNS_BOT (72 pA at ff_hot) does not scale down and
       becomes a 1.4 % gain error at 100 MOhm.
     - serious
     - At most 20 pA at ff_hot, the high-range DACs off the node through switches held at VREF,
       leakage as a row, and the baseline read as a conductance from two VDAC codes.
     - Not built yet (the low range).
   * - 29
     - The VDAC buffer cannot start within 2 us, because its bias copies VGN, which conducts only
       4 to 7 us after PD falls.
     - moderate
     - SNS_TOP must stay within 20 mV below its level on the way up instead.
     - The buffer's output gate is held at VREF in power-down, so SNS_TOP waits at VDDA and comes
       down onto its level; row ``wake_top_below`` at every corner.

Review of the channel through mismatch
--------------------------------------

The channel was reviewed once more from a CI run on a clean clone of a5cd2e1, the mismatch and
crossings records, and channel runs at operating points that CI does not run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 30
     - The feedback DAC's 2 % window also holds the IDAC reference's spread: the 10-finger
       diode gives 0.81 % sigma, common to the IDAC and both DACs, against 0.55 and 0.63 % of
       the source's and sink's own chains, so one sample in 20 of each misses.
     - moderate
     - The reference may grow to 40 fingers at the unit current, fed 4 uA by a 1:4 mirror of
       IBIAS in strong inversion.
     - VGN is set by the array's 10 reference fingers and 30 copies of the unit finger beside
       the array, fed 4 uA by ``colmox_ref_mirror`` (note on the reference grown to 40 fingers).
       Rows ``fbdac_source_samples`` and ``fbdac_sink_samples`` on the fbdac bench over 20
       samples; wake-up rows at every corner. Forty fingers drawn in the array's centre were
       tried and not kept, because the array's DNL read 0.519 LSB on the moved draws.
   * - 31
     - The channel bench's model and its follow run take VCODE, the sensor and the IDAC code
       from constants in ``colmox/blocks.py``, so the deck run at another operating point reads
       model_agreement far off.
     - moderate
     - The deck prints its operating point, and the model takes it from the run.
     - Not built yet.
   * - 32
     - The mismatch record's channel table marks no miss against the channel row's tt limit.
     - minor
     - Mark each sample against the tt limit, with the cause of any miss.
     - Not built yet.
   * - 33
     - A low current range with C_int 78 fF and the sensor's 20 pF on SNS_BOT has a feedback
       factor near 1/270 and a time constant near 0.5 us in a 1 us cycle.
     - serious
     - Settling of SNS_BOT and INT before each strobe and the loop's phase margin as rows of the
       low range.
     - Not built yet (the low range).
   * - 34
     - Budgets in absolute CPU-minutes can't be judged across machines, which differ by 1.75
       times on the same commit.
     - moderate
     - Budgets are ratios to the CI of a5cd2e1 on the same machine.
     - ``.ci/run`` on a5cd2e1 and on the new commit on one machine, quoted in the README.

