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
     - ``headroom`` bench, rows ``pass_headroom`` and ``sense_accuracy`` at every corner; ``linearity`` at ss_cold. Met on the schematic at every corner: the pass device keeps at least 0.370 V (ss_cold) and SENSE lies within 0.42 mV of VBIAS. Linearity at ss_cold reads 1.033% and is on the pending list.
   * - R2
     - ss_cold, VBIAS 0.5 V. A pfet_01v8 OTA pair leaves 0.04 V or less for its tail source at 1.62 V. The low comparator and the load of the high one share the problem.
     - high
     - lvt input pairs in their own wells, and an lvt load in comparator_hi.
     - ``headroom`` bench, row ``tail_headroom`` at VBIAS 0.5 V and 50 mV; ``comparator_delay`` at every corner. Met on the schematic at every corner: the tail keeps 0.239 V at ss_cold. The pair now has its bulk on VDDA rather than in its own well (see the design notes), and the comparator delay rows hold at every corner.
   * - R3
     - ff_hot, 33 MOhm. The SENSE pole is at 16.6 kHz, so a fixed OTA that is stable there settles the 100 kOhm loop in about 30 us and wake-up exceeds 50 us.
     - high
     - The OTA tail is a floor plus a copy of the sensor current, and the pass gate and mirror gate line are parked in power-down.
     - ``stability`` bench at six points at every corner; ``wake`` at every corner. Met on the schematic: 52.8 degrees at worst (33 MOhm, ff_hot), and wake-up of 25.7, 28.5 and 18.5 us at tt, ss_cold and ff_hot. 33 MOhm at 50 mV, run outside CI, keeps 50.7 and 60.2 degrees at tt and ss_cold but only 36.4 degrees at ff_hot, and is on the pending list.
   * - R4
     - ff_hot, sleep. A start-up that injects current until the core conducts drives into the power-down clamp for the whole sleep, about 0.5 to 1 uA.
     - high
     - Start-up disarmed while PD is high, armed at release, and stopped by the core's branch current.
     - ``sleep`` at ff_hot; ``startup`` bench after release and after a supply ramp. Met on the schematic: 25.5 nA in power-down at ff_hot, and settling within 5.13 us after release or a supply ramp at every corner. The planted fault that arms the start-up in power-down fails the power-down row.
   * - R5
     - tt, 100 kOhm, NPER = 4, PD asserted 12 us into the last period. Forcing the latch to charge made OSC rise, the rise closed the count, and DONE came with a short COUNT and no FAULT.
     - high
     - OSC is held low in power-down, the control counts between falling edges, and PD before DONE raises FAULT with DONE.
     - ``logic`` bench cases with PD in each half of the last period, in the discarded period and as a 30 ns pulse. Met: the logic bench has no failures, and the ``convert_pd`` bench (PD raised inside the counted periods) ends with DONE and FAULT set at every corner.
   * - R6
     - tt to ss_cold, slow ramps. A continuous-time comparator's delay grows as the ramp slows, so a fixed delay budget cannot be met and the range ends read 4 to 8% short.
     - high
     - Delay law: at most 20 ns at 0.83 V/us and at most 650 ns at 0.83 mV/us.
     - ``comparator_delay`` bench at four ramp rates, rows ``comparator_delay_fast`` and ``comparator_delay_slow``; ``range`` and ``linearity``. Met on the schematic at every corner: at most 18.7 ns at 0.83 V/us and 444 ns at 0.83 mV/us (ss_cold). The range row at tt reads 4.34% at 1 kOhm and 50 mV.
   * - R7
     - tt, 1 MOhm, 30 samples. The mismatch items add to 1.09%, not 0.7%, and reach 1.55% with lvt PMOS at the planned area.
     - medium
     - Corrected total, gate-area budget for the copy pairs, gate lines parked in power-down.
     - ``spread`` bench, 30 samples at tt. Missed: sigma/mean of 0.0283 against 0.0167. It is on the pending list.
   * - R8
     - 10 kOhm. Timing two periods after the first toggle ends the run before the loop has settled.
     - medium
     - Every period bench runs 50 us past release, times two periods and fails unless they agree within 0.05%.
     - ``linearity``, ``range``, ``drift``, ``spread`` and ``active`` through the stop rule in ``tools/measure.py``, with its unit tests. In force in every period bench. It caught periods that were not resolved by the time step at 300 kOhm and 33 MOhm, which led to finer steps on slow ramps.
   * - R9
     - ff_hot, sensor shorted. The pass device draws about 2 mA and DONE comes with a tiny COUNT and no FAULT.
     - medium
     - Pass-gate drive limited to about 100 uA, and FAULT on a period under 16 clock cycles.
     - ``logic`` bench case with a 200 ns OSC; shorted-sensor run of sensor_bias. The logic bench gives FAULT on 200 ns and 30 ns periods. The shorted sensor was run outside the project on sensor_bias alone: 114 uA at tt and 136 uA at ff_hot. There is no project bench for it yet.
   * - R10
     - CPU time. The 33 MOhm range point at ss_cold is about 20 ms of transient, and a time step capped near the comparator's scale takes millions of points.
     - medium
     - No whole-run step cap, and the longest run timed in the first cut.
     - Timed ``range`` run at ss_cold, recorded in the design notes; wall-clock time of the whole sign-off run in the README. The 33 MOhm point at ss_cold took 10.3 s with steps of 1.6 us and about 40 s with the 0.4 us steps that it now needs. The whole sign-off run takes about 9 minutes on 8 cores.
   * - C1
     - 10 kOhm, NPER = 4. The first period ends about 1.4 us after release, so the control counts periods before the bias, loop and mirror have settled, and DONE rises with FAULT low.
     - high
     - The control ignores OSC for 800 clock cycles (50 us) after release, then waits for a falling edge and discards one period.
     - ``logic`` bench; ``convert_10k`` bench, which compares COUNT with the settled period. Met: the logic bench covers edges around the end of the blanking, and ``convert_10k`` agrees with the settled period within 0.90 counts at every corner.
   * - C2
     - CLK stopped during sleep. The PD synchroniser never samples PD high, so the control sees no release and the node reads the old result as new.
     - high
     - PD sets a flag asynchronously, which is synchronised and cleared when a conversion starts.
     - ``logic`` bench case with CLK stopped through power-down. Met: the logic bench stops CLK through power-down in three ways and has no failures. DONE reads low from the release itself, so no cycles need to be ignored.
   * - C3
     - PD in the last counted period. The OSC buffer forces OSC low with PD, and the false falling edge can close the count with FAULT low.
     - high
     - OSC passes one more flop than PD, and PD overrides an OSC edge seen in the same cycle.
     - ``logic`` bench with PD at every phase of the last period. Met: the logic bench puts PD at 48 phases of the last period with three PD-to-OSC delays. The planted fault that shortens the OSC synchroniser fails the logic bench.
