Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the
specification, the plan and its limits. A second reading of the plan and the specification raised
two more cases about wake-up and START. Every case below held for the plan as it then stood, and
the plan or the design now carries its fix. No limit was eased. The last column names what in this
project covers the case; a test that does not exist yet says so.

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
     - ``calib`` bench raises START at PD release, row ``residual``. The sequencer's own bench is
       not built yet.
   * - 9
     - The calibration window held only for ideal 100 nA steps; a 1.5 LSB step and offsets
       weighted 1.7 times at 10 kOhm pushed the residual to 109 to 126 nA.
     - moderate
     - 54 integration cycles with the first 2 forcing the source (threshold near -74 nA), and an
       offset budget of 15 mV (3 sigma).
     - Row ``residual``. The 20-sample mismatch calibration at 10 kOhm is not built yet.
   * - 10
     - The 24-cycle reset hold after PD falls plus a conversion's 2 reset cycles put the first
       decision that depends on the input near 27 us, against a 20 us limit, while a wake bench
       that ignored the sequencer read about 15 us.
     - serious
     - The hold is 13 cycles after PD is synchronised, and a measurement that waited for it skips
       its first reset cycle, so the reset opens at most 18 us after PD falls. The wake bench runs
       the sequencer and times the first strobe after both the settling and the reset's release.
     - ``wake`` bench, rows ``wakeup`` and ``reset_release`` (the project's own, at most 18 us);
       ``tests/rtl/seq_wake_tb.sv`` checks the release time for nine phases of PD against CLK.
   * - 11
     - START was ignored during the hold, so a user who pulsed PD and raised START 10 us later got
       no measurement, while DONE still showed the previous result.
     - moderate
     - A START edge during the hold is kept, clears DONE at once, and its measurement begins when
       the hold ends.
     - ``tests/rtl/seq_wake_tb.sv`` starts with DONE high and raises START 10 us after PD falls;
       the ``seqwake`` bench runs it in CI as the project's own row ``start_during_hold``.
