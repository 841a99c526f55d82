Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each finding below came with a failing case worked by hand, and the plan was changed before design work began. A second reading added the cases C1 to C3 for the conversion control. A review of the first cut added R11 to R13 for the changed mirror and sink, and the findings F1 to F5 from the first cut's sign-off run. M1 to M5 are faults of the changed plan that came up while it was built, and L1 a use that the specification's ranges allow and the circuit does not serve; R14 to R18 came from a review of the first drawn core; the design notes give their analysis, and the circuit takes the fix in the third column. The last column names the test or run that covers each finding and what it shows now.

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
     - ``headroom`` bench, rows ``pass_headroom`` and ``sense_accuracy`` at every corner; ``linearity`` at ss_cold. Met in the CI run of commit 3c47c29 at every corner: the pass device keeps at least 0.424 V (ss_cold) and SENSE lies within 0.367 mV of VBIAS; linearity at ss_cold reads 0.144% on the drawn core. The lvt mirror of this fix was replaced by a regulated pfet_01v8 mirror (R11).
   * - R2
     - ss_cold, VBIAS 0.5 V. A pfet_01v8 OTA pair leaves 0.04 V or less for its tail source at 1.62 V. The low comparator and the load of the high one share the problem.
     - high
     - lvt input pairs in their own wells, and an lvt load in comparator_hi.
     - ``headroom`` bench, row ``tail_headroom`` at VBIAS 0.5 V and 50 mV; ``comparator_delay`` at every corner. Met in the CI run of commit 3c47c29 at every corner: the tail keeps at least 0.297 V (ss_cold). The pair now has its bulk on VDDA rather than in its own well (see the design notes), and the comparator delay rows hold at every corner.
   * - R3
     - ff_hot, 33 MOhm. The SENSE pole is at 16.6 kHz, so a fixed OTA that is stable there settles the 100 kOhm loop in about 30 us and wake-up exceeds 50 us.
     - high
     - The OTA tail is a floor plus a copy of the sensor current, and the pass gate and mirror gate line are parked in power-down.
     - ``stability`` bench at six points at every corner; ``wake`` at every corner. Wake-up in the CI run of commit 3c47c29: 12.2, 16.3 and 8.50 us. The sensor loop's margins, 33 MOhm at 50 mV included (row ``loop_stability_low_bias``), were met at every corner there (at least 59.3 and 55.7 degrees, at ff_hot).
   * - R4
     - ff_hot, sleep. A start-up that injects current until the core conducts drives into the power-down clamp for the whole sleep, about 0.5 to 1 uA.
     - high
     - Start-up disarmed while PD is high, armed at release, and stopped by the core's branch current.
     - ``sleep`` at ff_hot; ``startup`` bench after release and after a supply ramp. Met in the CI run of commit 3c47c29: 2.83 nA in power-down at ff_hot, and settling within 5.13 us after release or a supply ramp at every corner. The planted fault that arms the start-up in power-down fails the power-down row.
   * - R5
     - tt, 100 kOhm, NPER = 4, PD asserted 12 us into the last period. Forcing the latch to charge made OSC rise, the rise closed the count, and DONE came with a short COUNT and no FAULT.
     - high
     - OSC is held low in power-down, the control counts between falling edges, and PD before DONE raises FAULT with DONE.
     - ``logic`` bench cases with PD in each half of the last period, in the discarded period and as a 30 ns pulse. Met: the logic bench has no failures, and the ``convert_pd`` bench (PD raised inside the counted periods) ends with DONE and FAULT set at every corner.
   * - R6
     - tt to ss_cold, slow ramps. A continuous-time comparator's delay grows as the ramp slows, so a fixed delay budget cannot be met and the range ends read 4 to 8% short.
     - high
     - Delay law: at most 20 ns at 0.83 V/us and at most 650 ns at 0.83 mV/us.
     - ``comparator_delay`` bench at four ramp rates, rows ``comparator_delay_fast`` and ``comparator_delay_slow``; ``range`` and ``linearity``. Met in the CI run of commit 3c47c29 on the drawn core: at most 16.7 ns at 0.83 V/us and 400 ns at 0.83 mV/us (ss_cold). Range ends at most 1.12% (ss_cold).
   * - R7
     - tt, 1 MOhm, 30 samples. The mismatch items add to 1.09%, not 0.7%, and reach 1.55% with lvt PMOS at the planned area.
     - medium
     - Corrected total, gate-area budget for the copy pairs, gate lines parked in power-down.
     - ``spread`` bench, 30 samples at tt. Met in the CI run of commit 3c47c29: sigma/mean of 0.0102 over 30 samples on the drawn core.
   * - R8
     - 10 kOhm. Timing two periods after the first toggle ends the run before the loop has settled.
     - medium
     - Every period bench runs at least 30 us past release, times two periods and fails unless they agree within 0.05%.
     - ``linearity``, ``range``, ``drift``, ``spread`` and ``active`` through the stop rule in ``tools/measure.py``, with its unit tests. In force in every period bench. It caught periods that were not resolved by the time step at 300 kOhm and 33 MOhm, which led to finer steps on slow ramps. With Gear and tight charge control the step bound is now a thousandth of a period, except at 33 MOhm, where the rule caught periods 0.11% apart at 7 us steps (design notes, Benches).
   * - R9
     - ff_hot, sensor shorted. The pass device draws about 2 mA and DONE comes with a tiny COUNT and no FAULT.
     - medium
     - Pass-gate drive limited to about 100 uA, and FAULT on a period under 16 clock cycles.
     - ``logic`` bench case with a 200 ns OSC; shorted-sensor run of sensor_bias. The logic bench gives FAULT on 200 ns and 30 ns periods. The ``shorted`` bench (row ``shorted_sensor_current``, at most 150 uA) gives 112, 105 and 128 uA at tt, ss_cold and ff_hot in the CI run of commit 3c47c29.
   * - R10
     - CPU time. The 33 MOhm range point at ss_cold is about 20 ms of transient, and a time step capped near the comparator's scale takes millions of points.
     - medium
     - No whole-run step cap, and the longest run timed in the first cut.
     - Timed ``range`` run at ss_cold, recorded in the design notes; wall-clock time of the whole sign-off run in the README. The 33 MOhm point at ss_cold took 10.3 s with steps of 1.6 us and about 40 s with the 0.4 us steps that it still needs. The CI run of commit a11a0aa took 24.4 minutes on 8 cores after the step bounds and run lengths were cut to what the figures need (design notes, Benches). The CI run of commit 257dcde took 43.9 minutes, above the 30 minutes that CI aims at, with the benches of the rows at the other bias (README).
   * - C1
     - 10 kOhm, NPER = 4. The first period ends about 1.4 us after release, so the control counts periods before the bias, loop and mirror have settled, and DONE rises with FAULT low.
     - high
     - The control ignores OSC for 800 clock cycles (50 us) after release, then waits for a falling edge and discards one period.
     - ``logic`` bench; ``convert_10k`` bench, which compares COUNT with the settled period. Met: the logic bench covers edges around the end of the blanking, and ``convert_10k`` agrees with the settled period within 0.120 counts at every corner in the CI run of commit 3c47c29.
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
   * - R11
     - ff_hot, 33 MOhm and 10 MOhm. With DRAIN regulated, a saturated W/L 100 lvt input carries about 50 nA at zero VSG, so 15 nA would need MG above VDDA, and the 33 MOhm period reads about 72% short.
     - high
     - Every device on MG is pfet_01v8, the OTA's tail copies included.
     - ``mirror_ratio`` from 15 nA to 50 uA at every corner; ``linearity`` and ``range`` at ff_hot. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): mirror ratio spread 0.052, 0.034 and 0.068% and low end 0.143, 0.090 and 0.175% at tt, ss_cold and ff_hot; linearity 0.138, 0.144 and 0.161%; range ends at most 0.855, 1.12 and 0.306%; 33 MOhm at 50 mV within 1.86, 1.28 and 3.70%.
   * - R12
     - ff_hot, power-down. With NX or MG parked near their working points, the sink draws about 1 uA through the dump and the copies about 1 uA into the clamped capacitor.
     - high
     - MG is clamped to VDDA and NX to VSSA, both steering gates are low, and VCP follows MG to VDDA, so every cascode is off.
     - ``sleep`` at ff_hot; ``wake`` at every corner. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): 2.83 nA in power-down at ff_hot; wake-up 12.2, 16.3 and 8.50 us.
   * - R13
     - Any corner, 15 nA to 50 uA. DRAIN and MG are both high-impedance nodes with tens of picofarads on MG, and a driver biased only from the sensor current rests at zero current.
     - medium
     - DRAIN is the dominant node with a gate capacitor of its own and a zero, and MG is driven by a follower biased at about the sensor current plus a floor, with a start-up path. The same for NX. See M1 for why the follower has no amplifier ahead of it.
     - ``stability`` rows ``mirror_loop_stability`` and ``nx_loop_stability`` at seven points and every corner; ``wake`` after release and ``wake_ramp`` (row ``wake_after_supply_ramp``) after a supply ramp. In the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic) the MG and NX rows were met at every corner: MG loop at least 50.4 degrees (ss_cold) and NX loop at least 58.5 degrees. Supply-ramp start-up 2.80, 0.018 and 7.22 us.
   * - F1
     - ff_hot, 10 MOhm. The lvt mirror input carries 50 nA at 25 mV of VSG, far below saturation, and the 10 MOhm period reads 42% short (linearity 34.6%).
     - high
     - Regulated pfet_01v8 input, as R11.
     - ``linearity`` at every corner. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): linearity 0.161% at ff_hot, against 34.6% in the first cut.
   * - F2
     - tt, 10 kOhm. Each switch-on of the source-switched sink draws its gate charge from NX, about 2% of the period, and blocks the gate area that matching needs.
     - high
     - The sink never switches. The pair M23 and M25 steers its drain current into CAP or into the dump at VDDA.
     - ``mirror_ratio``; ``linearity`` at 10 kOhm; ``mismatch_spread``. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): linearity 0.138% at tt, mismatch spread 0.0102 over 30 samples.
   * - F3
     - ss_cold. The range row's reason (comparator delay) did not fit the delay bench's own figures; the period per ohm fell from 0.2289 to 0.2251 ns per ohm over 10 kOhm to 10 MOhm, a mirror ratio that moved with current.
     - medium
     - The mirror-ratio bench finds such a drift directly, and the rebuilt mirror holds every drain at one VSD.
     - ``mirror_ratio`` (period factor within 0.2% from 50 nA to 50 uA at every corner); ``range``. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): mirror ratio spread at most 0.068% at every corner.
   * - F4
     - tt and ff_hot, bias under 0.5 V and sensor current under 1 uA. SENSE sits 1.2 mV (tt) and 2.6 mV (ff_hot) above VBIAS, a 2.4% and 5% period error at 50 mV, at points that no bench used.
     - high
     - The headroom bench covers the corners of the operating range (11 points). The OTA's second stage now runs on eight times the tail current, so STAGE1 sits near the load diode's level from 1.5 nA to 50 uA, and M13 is half as wide so that the capped pull-up still holds it there at 50 uA.
     - ``headroom`` rows ``sense_accuracy`` at every point and corner and ``sense_accuracy_low_supply`` at ff, 1.62 V and 85 C. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): at most 0.367 mV at the corners (ff_hot) and 0.746 mV at ff, 1.62 V and 85 C, after M13 was narrowed (third attempt, design notes).
   * - F5
     - tt, 1 MOhm, 30 samples. Comparator offsets of 5.0 and 8.1 mV sigma against the budget's 2 mV each, about 1.2% of period spread on their own.
     - medium
     - Larger input pairs with poly-resistor loads ahead of a fast second stage.
     - ``comparator_offset``; ``mismatch_spread``. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): 1.11 and 1.85 mV sigma for the comparators, 1.23 mV for SENSE, mismatch spread 0.0102.
   * - M1
     - Any corner, 1 kOhm to 100 kOhm. With about 25 pF on MG, an amplifier of gain A ahead of the MG follower needs about 1.7 A times that capacitance on DRAIN for 60 degrees; with A of 3 or more that is hundreds of picofarads.
     - high
     - The follower is driven by DRAIN directly, with its bias at about the sensor current, 30 pF and a 2 kOhm zero on DRAIN_SENSE. Its body effect at ff_hot would lift DRAIN into the input cascode, so it sits in a deep n-well with its bulk on MG.
     - ``stability`` row ``mirror_loop_stability``. Met on the schematic at every corner and crossing (at least 48.1 degrees, at ss, 1.62 V, -20 C with res and cap low, design notes). On the drawn core see R13.
   * - M2
     - ss_cold to ff_hot, 1.5 nA to 5 uA of copy current. Cascodes biased by a tracking diode leave the copies' VSD up to 0.4 V off the regulated input's, about 0.6% of ratio drift.
     - medium
     - The input has a cascode like the copies', all on VCP, which sits about 0.2 V below MG, so every mirror drain sits at one VSD.
     - ``mirror_ratio``; ``linearity``. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): see R11 and F3.
   * - M3
     - ff_hot, 33 MOhm. NX is 0.11 V, too low for a diode connected at its cascode's drain; the cascode falls into triode and the sink reads about 3% long.
     - high
     - A follower on NX lets the diode side's drain sit a VGS above NX (the plan's NX helper, now needed at low current too).
     - ``mirror_ratio_low_end``; ``range`` at ff_hot. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): low-end error at most 0.175% (ff_hot), range ends 0.306% at ff_hot.
   * - M4
     - ss_cold, 100 kOhm, release. After MG shares its charge with DRAIN it stops a threshold above DRAIN, the input carries only the sensor current and DRAIN stays at SENSE for 15 us; wake-up 29.5 us.
     - medium
     - A detector pulls MG down while DRAIN is more than a threshold below VDDA, which never happens once the loop runs.
     - ``wake`` at every corner; ``sleep`` at ff_hot. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): wake-up at most 16.3 us, 2.83 nA in power-down.
   * - M5
     - ff_hot, release. While NBIAS and PBIAS come up, comparator_hi can pulse HI before CAP has moved, and the latch then discharges an empty capacitor until the first LO edge.
     - medium
     - An ARM node, charged from PBIAS over about 2 us after release, holds the latch in the charge state until the bias lines run.
     - ``wake`` at every corner; ``comparator_delay``, whose first upper crossing lies after arming. Met in the CI run of commit 3c47c29 (drawn osc_core, extracted; bias_core and sensor_bias schematic): wake-up at every corner; comparator delay 13.2, 16.7 and 11.2 ns at 0.83 V/us.
   * - L1
     - Every corner, 1 kOhm at 0.5 V. The drive limit holds about 110 uA, so the period reads 3 to 3.5 times the line.
     - high
     - None kept. Three attempts reached -10.6 to +17.2% (delay law).
     - ``range_full_bias``, ``convert_1k``. Unmet, pending.
   * - R14
     - tt, extracted. 0.54 fF from HI into NBIAS and PBIAS closes a loop through comparator_hi's tail, and each OSC edge kicks NBIAS by about 20 mV.
     - high
     - Switching lines kept apart from bias, reference and high-impedance lines, with a quiet line between the ends of each mirror loop.
     - The layout script writes the channel's first and last lines by hand and sorts the rest by name. The bench of the bias and CAP steps at an OSC edge is not built (pending).
   * - R15
     - ff_hot, 33 MOhm at 50 mV, extracted. NX sits on VSSA, the diode cascode in triode, and the sink side leaks more: 16.2% short.
     - high
     - NMOS mirror at a quarter of the density, M17 on one shared drain.
     - ``range_low_bias`` (row ``range_33m_low_bias``), held-CAP operating points (design notes). Met in the CI run of commit 3c47c29: 1.86, 1.28 and 3.70%.
   * - R16
     - tt and ss_cold, SENSE shorted. The drive limit holds 104 to 112 uA, the period stays above 16 cycles, and DONE comes with FAULT low.
     - high
     - An over-range flag from sensor_bias, not built. The plan flags 1 kOhm at 0.5 V, which L1 asks to convert.
     - Not built (pending). ``shorted`` holds the current only.
   * - R17
     - ff, 1.98 V, 85 C, 10 MOhm. In the dump state SINK sits above VTH_HI, and its charge enters CAP at the top trip.
     - medium
     - A dump node held near VTH_HI, not built.
     - Not built (pending); ``linearity`` at ff_hot holds the effect within its row.
   * - R18
     - Any corner. The start-up bench loads bias_core with fixed capacitors, so decoupling added in the core would not show.
     - medium
     - Start-up seen with the core's real loads.
     - ``wake`` and ``wake_ramp`` run the whole macro with the drawn core's loads; ``startup`` still uses fixed loads (pending).
