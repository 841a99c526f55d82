Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each finding below came with a failing case worked by hand, and the plan was changed before design work began. A second reading added the cases C1 to C3 for the conversion control. The last column names the test or run that covers each finding and what it shows now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - ss_cold, 10 kOhm at 0.5 V. A pfet_01v8 mirror input needs about 1.19 V of VSG at 50 uA, which leaves the pass device no headroom, so SENSE sags and the 10 kOhm period reads about 30% long.
     - high
     - The whole PMOS mirror is pfet_01v8_lvt (about 0.74 V of VSG there).
     - ``headroom`` bench, rows ``pass_headroom`` and ``sense_accuracy`` at every corner; ``linearity`` at ss_cold. STATUS_R1
   * - R2
     - ss_cold, VBIAS 0.5 V. A pfet_01v8 OTA pair leaves 0.04 V or less for its tail source at 1.62 V. The low comparator and the load of the high one share the problem.
     - high
     - lvt input pairs in their own wells, and an lvt load in comparator_hi.
     - ``headroom`` bench, row ``tail_headroom`` at VBIAS 0.5 V and 50 mV; ``comparator_delay`` at every corner. STATUS_R2
   * - R3
     - ff_hot, 33 MOhm. The SENSE pole is at 16.6 kHz, so a fixed OTA that is stable there settles the 100 kOhm loop in about 30 us and wake-up exceeds 50 us.
     - high
     - The OTA tail is a floor plus a copy of the sensor current, and the pass gate and mirror gate line are parked in power-down.
     - ``stability`` bench at six points at every corner; ``wake`` at every corner. STATUS_R3
   * - R4
     - ff_hot, sleep. A start-up that injects current until the core conducts drives into the power-down clamp for the whole sleep, about 0.5 to 1 uA.
     - high
     - Start-up disarmed while PD is high, armed at release, and stopped by the core's branch current.
     - ``sleep`` at ff_hot; ``startup`` bench after release and after a supply ramp. STATUS_R4
   * - R5
     - tt, 100 kOhm, NPER = 4, PD asserted 12 us into the last period. Forcing the latch to charge made OSC rise, the rise closed the count, and DONE came with a short COUNT and no FAULT.
     - high
     - OSC is held low in power-down, the control counts between falling edges, and PD before DONE raises FAULT with DONE.
     - ``logic`` bench cases with PD in each half of the last period, in the discarded period and as a 30 ns pulse. STATUS_R5
   * - R6
     - tt to ss_cold, slow ramps. A continuous-time comparator's delay grows as the ramp slows, so a fixed delay budget cannot be met and the range ends read 4 to 8% short.
     - high
     - Delay law: at most 20 ns at 0.83 V/us and at most 650 ns at 0.83 mV/us.
     - ``comparator_delay`` bench at four ramp rates, rows ``comparator_delay_fast`` and ``comparator_delay_slow``; ``range`` and ``linearity``. STATUS_R6
   * - R7
     - tt, 1 MOhm, 30 samples. The mismatch items add to 1.09%, not 0.7%, and reach 1.55% with lvt PMOS at the planned area.
     - medium
     - Corrected total, gate-area budget for the copy pairs, gate lines parked in power-down.
     - ``spread`` bench, 30 samples at tt. STATUS_R7
   * - R8
     - 10 kOhm. Timing two periods after the first toggle ends the run before the loop has settled.
     - medium
     - Every period bench runs 50 us past release, times two periods and fails unless they agree within 0.05%.
     - ``linearity``, ``range``, ``drift``, ``spread`` and ``active`` through the stop rule in ``tools/measure.py``, with its unit tests. STATUS_R8
   * - R9
     - ff_hot, sensor shorted. The pass device draws about 2 mA and DONE comes with a tiny COUNT and no FAULT.
     - medium
     - Pass-gate drive limited to about 100 uA, and FAULT on a period under 16 clock cycles.
     - ``logic`` bench case with a 200 ns OSC; shorted-sensor run of sensor_bias. STATUS_R9
   * - R10
     - CPU time. The 33 MOhm range point at ss_cold is about 20 ms of transient, and a time step capped near the comparator's scale takes millions of points.
     - medium
     - No whole-run step cap, and the longest run timed in the first cut.
     - Timed ``range`` run at ss_cold, recorded in the design notes; wall-clock time of the whole sign-off run in the README. STATUS_R10
   * - C1
     - 10 kOhm, NPER = 4. The first period ends about 1.4 us after release, so the control counts periods before the bias, loop and mirror have settled, and DONE rises with FAULT low.
     - high
     - The control ignores OSC for 800 clock cycles (50 us) after release, then waits for a falling edge and discards one period.
     - ``logic`` bench; ``convert_10k`` bench, which compares COUNT with the settled period. STATUS_C1
   * - C2
     - CLK stopped during sleep. The PD synchroniser never samples PD high, so the control sees no release and the node reads the old result as new.
     - high
     - PD sets a flag asynchronously, which is synchronised and cleared when a conversion starts.
     - ``logic`` bench case with CLK stopped through power-down. STATUS_C2
   * - C3
     - PD in the last counted period. The OSC buffer forces OSC low with PD, and the false falling edge can close the count with FAULT low.
     - high
     - OSC passes one more flop than PD, and PD overrides an OSC edge seen in the same cycle.
     - ``logic`` bench with PD at every phase of the last period. STATUS_C3
