# Design notes

Each entry is a failure met while the circuit was built, with its cause and the fix that was taken. Unless an entry says extracted, every figure comes from the schematic (xschem netlists with junction areas and estimated wire loads). Where an entry names a bench, the figure is that bench's output under `signoff sim` or `signoff run`. Otherwise it comes from a scratch deck of the same schematic (a DC sweep, an operating point or a single transient) that was run outside the project while the fix was made.

## bias_core

**Start-up pull-up had no model at ss.** A pfet_01v8 pull-up of L = 20 um stopped the ss simulation with a negative Pclm, and no bin covers L above 20 um. The pull-up is now L = 10 um with its gate on NBIAS, which throttles it once the core runs.

**Release settle read 20.6 us.** Trapezoidal ringing in the copy currents looked like a 1% error that never settled. The startup bench integrates with Gear, and the settle then reads 5.1 us at tt (`signoff sim ... startup --corner tt`).

**Unit current 11% low under the sign-off header.** The core had been tuned with the kit's ngspice library, and signoff simulates with the continuous models in hs compatibility mode. R1 was retuned from L = 76 um to L = 69 um under the sign-off header, which gives 1.00 uA at tt.

**Release settle exceeds its budget.** The core settles within 1% in 5.1 us after release against the 2 us budget of the plan (the specification's row allows 10 us). The slow tail is the charging of the 2 pF and 3 pF gate loads on NBIAS and PBIAS through the 1 uA diodes. It is left for the corners work.

## sensor_bias

**SENSE error of 5 to 12 mV.** The lvt input pair ran against regular-Vt loads at 50 mV of common mode and was pushed into triode, and the lvt loads' output conductance held the first-stage gain near 70. Self-cascoded lvt loads fixed both.

**Wake-up of 7 to 25 us at 100 kOhm.** The Miller capacitor slewed from the nanoampere floor of the tail, whose size the 33 MOhm phase margin bounds. A wake boost now holds the first-stage output low until less than two thirds of the tail runs on the SENSE side. It is armed in power-down.

**14 nA in power-down at ff_hot.** The lvt tail copies leaked with MG at VDDA. A regular-Vt PMOS switch now cuts the supply of the tail and output sources, and the cell draws 0.026 nA.

**24 degrees of phase margin at 33 MOhm, tt.** The 10 nA floor of the tail was too large against the SENSE pole. The floor is now six stacked lvt PMOS from PBIAS, and the Miller capacitor is 1 pF with the 1/10 copy of the sensor current.

**Tail VSD of 0.126 V at ss_cold and 10 kOhm.** The W/L 0.5 pair needed about 1 V of VSG. A W/L 1 pair (W = L = 6 um) leaves 0.216 V.

**Pair in triode at ff_hot with 50 mV of bias.** With its bulk on TAIL, the lvt pair had the lowest VSG exactly where the common mode was lowest, and TAIL sat only 0.1 V above the pair drains. SENSE read 6 mV low at 10 kOhm and 24 mV low at 1 kOhm, where the loop lost its operating point. The pair's bulk is now on VDDA, so body effect raises TAIL at low common mode (0.455 V to 0.675 V at 10 kOhm and 50 mV). This departs from the plan's own well for the pair. It costs 0.03 V of tail headroom at ss_cold and 0.5 V, and the tail keeps 0.239 V against the 0.15 V that the headroom row needs.

**1.1 mV of systematic offset at tt and 10 kOhm.** STAGE1 and the load diode sat up to 0.15 V apart with a first-stage gain near 100, set by L = 1 um upper load devices. The upper loads are now W = 64 um and L = 2 um. L = 4 um cost 4 to 5 degrees at 33 MOhm through the pole of the diode node, so it was not taken.

**42.8 degrees at 33 MOhm and ff_hot.** There MG sits only 9 mV below VDDA, so the mirror input runs far below saturation while the saturated tail copy carries 0.44 of the sensor current instead of 0.1, on top of a 4 nA floor. The copy is now 1/20 of the input and the Miller capacitor 1.46 pF, which gives 52.8 degrees.

**Loop gain is taken from the closed loop.** The loop closes inside sensor_bias, where the OTA input and the pass source share SENSE, so the stability bench cannot insert a Tian probe. Because the OTA inputs are gates and SENSE is fed back at unity gain, the return ratio is T = H / (1 - H) from the closed-loop response to VBIAS. On a copy of the cell with the feedback gate on its own pin, a voltage-injection break gave margins within 0.2 degrees of this method at tt (76.9 against 77.1 degrees at 100 kOhm, 58.3 against 58.5 degrees at 33 MOhm).

### Second cut of sensor_bias

**SENSE 1.2 mV above VBIAS at low bias and low current.** Points that no bench used (bias under 0.5 V, sensor current well under 1 uA) put SENSE 1.2 mV above VBIAS at tt and 2.6 mV at ff_hot, a 2.4% and 5% period error at 50 mV. The second stage ran on a bias that did not follow the tail, so at a small tail STAGE1 sat away from the load diode's level and the loop kept a systematic offset. The second stage now runs on eight times the tail current through a capped pull-up, so STAGE1 sits at the diode's level from 1.5 nA to 50 uA. The headroom bench now covers the corners of the operating range (1 kOhm at 50 mV, 10 kOhm to 33 MOhm at 0.5 V and 50 mV, at most 50 uA), and its row holds every point.

**SENSE 1.2 mV below VBIAS at ff, 1.62 V and 85 C.** A run of the headroom bench at that crossing of the specification's ranges missed its row at 1 kOhm and 50 mV (1.198 mV; the other ten points lie within 0.22 mV). An operating point there showed the cause: the tail copy was capped at 0.82 uA by M45, and the pull-up of the second stage at 1.94 uA by M14, the cap that bounds the current into a shorted sensor. Of those 1.94 uA, M16 took 0.82 uA at 48 uA of pass current, so M13 carried 1.13 uA where the eight-to-one ratio wants about 6.6 uA, and STAGE1 sat 65 mV below DIODE. The crossing is kept as the row `sense_accuracy_low_supply`.

- Attempt 1: the tail cap a quarter as wide (M45 and its replica M46 at W = 1 um), an eighth of the pull-up cap. The same point then read 0.47 mV and ss_cold 0.093 mV at worst, with the margins at ff_hot at 53.9 degrees or more (`headroom` and `stability`, schematic). But the smaller tail slowed the loop at high current: on the drawn core wake-up at 100 kOhm read 27.9 us at ss_cold against 17.0 us in an earlier run with the wider cap (that run still used trapezoidal steps), and at 1 kOhm and 50 mV at ff_hot the period was still settling with a time constant of about 2.5 us 60 us after release, so the range bench's stop rule failed (sign-off run of the CI). The change was taken back. A fix must keep the tail at high current, so it needs a pull-up that can grow with the sensor current while the current into a shorted sensor stays bounded some other way.
- Attempt 2: M16 at W = 0.42 um, a 1/95 replica of M15, and M14 at W = 12 um, so that M16 takes half the share of the pull-up at 50 uA. The point read 0.61 mV, but the shorted-sensor current at ff_hot rose to 322 uA against the 150 uA row (`headroom` and `shorted`, schematic). The drive limit sets the shorted current at the replica ratio times the capped pull-up, and M16 takes the operating current over that shorted current as its share of the pull-up. Both are fixed by the 150 uA row, so no sizing of M16 and M14 alone can help. The change was taken back.
- Attempt 3, kept: M13 at half the width (W = 32 um). In steady state M13 carries what the pull-up leaves, so its width sets only the level of STAGE1 at that current and leaves its transconductance nearly unchanged. At 50 uA the shortfall against what M13 needs at the diode level falls from about 5.8 to 2.9 times, and at low current M13 now runs at twice its balanced current, where the first stage's gain is high. The worst SENSE error at ff, 1.62 V and 85 C is 0.746 mV, at ff_hot 0.363 mV (0.525 mV before), at ss_cold 0.179 mV and at tt 0.191 mV. At ff, 1.62 V, 85 C with res and cap high it is 0.907 mV, the least margin found. The shorted current (127.8 uA at ff_hot), wake-up at ss_cold (16.2 us) and the loop margins at ff_hot, ss_cold and the crossings (51.1 degrees or more) still hold (`headroom`, `shorted`, `wake` and `stability`, with sensor_bias on the schematic in every run and osc_core extracted in all but the tt and ff_hot headroom runs and the ff_hot stability run).

**Offset of 3.3 mV sigma.** The mismatch budget asks for about 1.5 mV. A 280 um2 input pair, 96 um2 loads and regular-Vt lower loads under lvt upper halves cut it to about 1.2 mV sigma (`sense_offset`, 30 samples at tt).

**44.3 degrees at 33 MOhm and 50 mV, ff_hot.** There the sensor current is 1.5 nA, so the tail runs on its floor and the loop's unity-gain frequency sat too close to the SENSE pole of 33 MOhm. The tail floor was halved and the Miller capacitor is now 2.2 pF, which lowers that frequency and gives 55.5 degrees there (`stability`, ff_hot, schematic).

**Current into a shorted sensor.** Design review R9 asks that the pass device cannot draw milliamperes. The pass-gate pull-up is capped near 1.6 uA (2 uA at ff_hot), and the `shorted` bench holds the sensor current at about 128 uA at worst against its 150 uA row.

## Oscillator core, first cut

The entries of this section belong to the first cut, with an lvt diode mirror and a sink switched at its source. The second cut replaced both (next section).


**Periods 3 to 23% short, worse at low current.** The first mirror was plain diodes, and even at L = 16 um the NMOS output conductance moved the copy by about 10% over 0.8 V in weak inversion. The copies now have cascodes whose bias tracks the sensor current, so each copy sees the VSD of the input at every current. The mirror ratio then varies by 0.3% from 50 uA to 50 nA at tt and ss_cold (DC sweeps).

**Oscillator stuck with CAP at 63 mV.** The cascode bias loop had a state with no current. A long-channel start-up (three nfet_01v8 of W = 0.42 um and L = 8 um) now pulls the cascode gate down.

**Period 11% long at 100 kOhm and 18% long at 10 kOhm.** At each switch-on the source-switched sink drew its gate charge from the diode node, which only I/10 recharges. The NMOS diode and sink went to L = 1 um, with 16 times less gate, and the excess fell to 2%. This leaves the sink far below the planned gate area for matching.

**Comparator delay of 27 to 38 ns, then offsets of 0.2 to 1.3 mV.** A slow high-impedance node, and output inverters whose switching points lay far from the balance level. Short-channel mirrors with copy stages, and an inverter whose trip tracks the balance level, brought the delay to 13.4 ns at 0.83 V/us and the systematic offset under 0.21 mV.

**37 uA in power-down in the mirror and 67 nA in comparator_hi.** The cascode bias stack was parked into a clamp, and lvt devices leak about 30 nA at ff_hot with VSG = 0. The stack is now opened by a switch, and regular-Vt supply switches cut the lvt devices.

**Mismatch spread of 5.5% at 1 MOhm.** The spread bench gave a sigma/mean of 0.055 over 30 samples at tt, against 0.0167. DC sweeps of each comparator with mismatch on, scaling one device group at a time, put the input offsets at 12.8 mV sigma (comparator_hi) and 31.7 mV (comparator_lo), about 4.9% of the 5.5%. In comparator_lo the NMOS loads of W/L 1 or less lifted the pair drains until the lvt pair ran at about 0.1 V of VSD with little gain. comparator_hi now has an 8 uA tail, lvt loads and mirrors of L = 1 um and an NMOS mirror of L = 1.68 um (5.0 mV sigma). comparator_lo has a 10 uA tail, NMOS loads of W = 2 um and L = 1 um and lvt stages of L = 1 um (8.1 mV sigma). The spread fell to 0.0283, still above the limit. The active current at tt rose from 20.8 uA to 40.6 uA, inside the specification's 70 uA but above the plan's 35 uA budget.

**Attempts on the spread that were not kept.** Larger NMOS diode and sink (200 and 400 um2) alone gave 0.052 and brought back the switch-on gate-charge error (+7% at 10 kOhm). Larger lvt copies (1000 um2 at L = 10 um) alone gave 0.058 and +9% at 10 kOhm. comparator_hi loads of L = 2 um broke the 20 ns delay at ss_cold (26 to 36 ns). comparator_lo loads of 8 um2 left 5 of the 30 samples unsettled, with memory on the first-stage nodes between ramps. The remaining 2.5% comes from the mirrors and the OTA, and needs the plan's gate areas, which first need a sink whose gate line does not see the switch.

**10 MOhm period 42% short at ff_hot.** There is no leak into CAP (12 pA). The lvt input diode (W/L 100) carries the 50 nA sensor current at a VSG of 25 mV, below one thermal voltage, so as a diode it runs in triode. The copies sit at 69 mV of VSD and carry 7.8 nA instead of 4.9 nA. L = 10 um only brings this to 6.9 nA. The fix needs the input off the diode condition (DRAIN below MG through a cascode) or copies held at exactly its VSD. It is not made yet.

**Linearity at ss_cold moved from 0.996% to 1.033%.** With the new comparators the periods at high R grow by 0.05 to 0.1% at ss_cold, which tilts the fit. Two more comparator variants gave 1.033% and 1.034%.

**Latch flips with no comparator edge.** With 20 ns steps the step control missed the femtofarad latch nodes. The period benches take steps of T/4000 (see below).

## Mirror and sink, second cut

The second cut replaces the lvt diode mirror and the source-switched sink. Every figure in this section comes from the schematic of osc_core (no wire estimates) with the schematics of bias_core and sensor_bias, in scratch decks that copy the sign-off header or in `signoff sim` of the bench named, unless it says extracted.

**The plan's regulation amplifier could not be compensated.** MG carries about 25 pF (2,400 um2 of pfet_01v8 gate). With DRAIN as the dominant node (capacitor C_D) and a follower of transconductance g_F on MG, 60 degrees of margin need C_D of about 1.7 A C_MG g_m(input)/g_F, where A is the gain from DRAIN to the follower. An amplifier with A of 3 to 30 would need hundreds of picofarads on DRAIN. The follower is therefore driven by DRAIN directly (A = 1), so MG sits one VGS below DRAIN, and the follower runs at about the sensor current (M10, a copy of NX) plus a floor. With 30 pF on DRAIN the first try kept 5 to 25 degrees at 1 kOhm, 10 kOhm and 100 kOhm (tt).

**A positive loop through the follower bias.** M10 copies NX, and NX follows MG through M2, so a fall of MG raises the follower's own sink current. That loop cancelled much of the follower's transconductance. A 10 MOhm, 2 pF filter on M10's gate (scratch only) moved the margins from 17, 26 and 37 degrees to 38, 49 and 60 degrees at 1 kOhm, 10 kOhm and 100 kOhm. The kept fix is a zero instead: R2 (about 2 kOhm) in series with the 30 pF gate capacitor M14, together with the damping of the NX follower's load. The stability bench then gives at least 59.6 degrees for the MG loop at every point and corner.

**DRAIN rose into the input cascode at low current.** With the follower's bulk on VSSA, body effect at MG = 1.35 V lifted its VGS to 0.46 V at ff_hot and 10 MOhm, so DRAIN sat 0.17 V below VDDA, above the input's own cascode source (VDDA - 0.2 V). The input ran at 0.16 V of VSD against 0.235 V for its copies. The follower M9 is now an lvt NMOS in its own p-well in a deep n-well, with its bulk on MG. At ff_hot and 33 MOhm the input cascode then keeps 85 mV and the input and its copies agree within 5 mV of VSD.

**The NMOS diode's cascode ran in triode at ff_hot.** With the diode connected at its cascode's drain, NX (0.11 V at 1.5 nA and ff_hot) was lower than the cascode's source could allow, and the diode sat at 77 mV of VDS against 92 mV for the sink. NX now has a follower of its own (M19) with a load of about twice the diode current (M20), a floor (M21) and a compensated node NIN_SENSE (R3 and M22). M19 was first a regular-Vt device; at ss_cold and 50 uA it lifted NIN to 1.35 V, under 0.1 V below the copy cascode, and the sink ratio fell by 0.42% (`mirror_ratio`, ss_cold). M19 is now lvt and 40 um wide.

**Copies at another VSD than the input.** A cascode bias that only tracks the copy current leaves the copies' VSD off the input's by up to 0.4 V over 1.5 nA to 5 uA, about 0.6% of ratio at 1.2% a volt. The input now has a cascode (M4) of the same device and density as the copies' cascodes (M5, M6), all on VCP, so IN_X, COPY_X and CHARGE_X sit at one voltage at every current. VCP is MG less about 0.2 V (R1 at 1 uA from M7, returned into MG by M8). The first R1 of 40 um gave only 40 mV, and the mirror drains sat at 0.09 V of VSD.

**Wake-up at ss_cold.** After release MG is discharged into DRAIN by M12 and M13, which share its charge with the 30 pF on DRAIN_SENSE (parked at VSSA in power-down, so SENSE cannot overshoot). At ss_cold MG then stopped a threshold above DRAIN, the input carried only the sensor current, and DRAIN stayed at SENSE for 15 us: wake-up read 29.5 us (`wake`, ss_cold). A detector (M33) pulls MG down through M36 while DRAIN is more than a threshold below VDDA, which never happens once the loop runs. Wake-up then read 9.3 us at tt, 12.8 us at ss_cold and 6.2 us at ff_hot on the schematic.

**A power-down current path through the start-up.** With DRAIN parked at VSSA and MG at VDDA, M12 conducted 44 uA in power-down. M13 opens that path while PD is high.

**The latch flipped in the mirror-ratio bench.** With the ramp node held and steps of 2 us, the latch of one core landed in the discharge state without a comparator edge (in the sign-off run, not in a deck run without the sign-off's `.spiceinit`). The bench now uses the step control of the comparator delay bench (`chgtol=1e-16 trtol=1`, Gear).

**The jitter estimate grew to 0.63%.** The comparator cores of the jitter bench have no sensor current, so their mirrors were left to the start-up, and their noise reached the measured ramp currents through the shared 1 Ohm supply. Each comparator core now has a supply of its own, and the estimate reads 0.043% at tt (drawn core).

**The latch started in the discharge state at ff_hot.** While NBIAS and PBIAS come up after release, comparator_hi can pulse HI before CAP has moved, and the latch then discharged an empty capacitor until the first LO edge. The first try slowed the bias lines instead (bias_core M8 at L = 8 um), which moved wake-up at ss_cold to 28 us and was dropped. The latch now has an ARM node that a 0.1 uA copy of PBIAS charges over about 2 us after release. RESET is NAND(LO, ARM), so the latch holds the charge state until ARM is high, whatever HI does. Wake-up then read 11.9 us at tt, 16.2 us at ss_cold and 9.6 us at ff_hot (`wake`, schematic).

**Comparator_lo trip wandered from ramp to ramp.** At the balance current of the output stage, the LO trip moved by 0.8 mV between ramps at 1 MOhm, and in one mismatch sample (number 20) the periods did not agree within 0.05%, so the spread bench failed. The output-stage source of comparator_lo now runs a tenth above the balance current, as in comparator_hi, and LO waits for about 0.05 mV below VTH_LO. The spread then read a sigma/mean of 0.0121 over 30 samples (`spread`, tt, schematic).

**Comparator delay of 24 ns on the drawn core.** The 0.83 V/us delay at ss_cold was 14.9 ns on the schematic. Doubling the second-stage tail and the output-stage sink of comparator_hi brought it to 14.5 ns there, but the drawn core read 24.0 ns at ss_cold, 17.9 ns at tt and 14.7 ns at ff_hot (`comparator_delay`, extracted), against the 20 ns row. A scratch deck of the extracted core at ss_cold timed each node's mid-swing after the threshold crossing: NB at 15.7 ns, N2 at 9.5 ns, N3 at 17.4 ns, HI at 19.1 ns and OSC at 24.0 ns, against 5.3, 11.3, 12.0 and 14.6 ns on the schematic. The preamplifier's outputs carry 11 fF of line each, HI 36 fF and OSC 56 fF. Three changes followed, each timed by the same deck: a preamplifier tail of about 12 uA with loads of half the length, which keeps the gain and halves the pole (with latch gates and the OSC driver of twice the width, 18.6 ns); then a second stage of twice the current with its mirror and the output-stage copy twice as wide, and an output inverter of twice the width (16.7 ns).

**33 MOhm at 50 mV read 16% short at ff_hot.** At 1.5 nA of sensor current the copies carry 150 pA, and the row `range_33m_low_bias` (bench `range_low_bias`) read the period 16.2% under the range line at ff_hot on the drawn core, 1.35% at ss_cold. With CAP held at 0.75 V and the latch held in each state (operating points of the whole macro on the extracted core), the net discharge current was 1.37 times the charge current at ff_hot, 1.05 times on the schematic. The NMOS diode M16, at W/L 20, carried its 150 pA at a VGS of 1.3 mV, so NX sat on VSSA, the follower's load M20 and floor M21 had no drain voltage, the follower M19 carried a few nanoamperes and NIN sat only 63 mV up. The diode's cascode M15 then ran at 5.6 mV of VDS, and DIODE_X sat at 58 mV against 117 mV on SINK_X. In weak inversion at such drain voltages both the mirror and the junction leakage depend on VDS, so the sink's internal node lost 83 pA where the diode's lost 33 pA, and the sink devices carried 9% more than twice the diode. The drawn core added a second drain diffusion on SINK, because M17 was drawn as two single-finger units.

The NMOS mirror now runs at a quarter of its density: M16 at W = 40 um and L = 8 um (the same 320 um2 of gate), M18 at twice that, and M20 and M10 at the densities that keep their currents (W/L 10 and 50). NX then sits about 50 mV up at 1.5 nA and ff_hot, NIN at 263 mV, and the two internal nodes at 118 and 121 mV. M17 is drawn as one two-finger unit around a shared drain. The held-CAP ratio at ff_hot fell to 1.016 on the drawn core (1.006 on the schematic), and `range_low_bias` reads 1.86% at tt and 3.70% at ff_hot on the drawn core. The ratio still grows from 1.005 with CAP at 0.4 V to 1.043 at 1.1 V, because the sink's cascode has little gain at 300 pA and 85 C, and SENSE sits 0.36 mV above its 50 mV there. At ss_cold and 50 uA NIN rises from 1.18 V to 1.26 V, which leaves the copy cascode M5 0.17 V. A tenth of the density put NX 95 mV up but left M5 only 0.10 V at ss_cold, so it was not taken. The margins of the MG and NX loops fell to 50.4 and 58.5 degrees at worst (ss_cold), from 53.9 and 61.3 degrees, and the mirror ratio's low end at ff_hot improved from 0.553% to 0.175% (`stability` and `mirror_ratio`, drawn core).

## Comparators, second cut

**Offsets of 5.0 and 8.1 mV sigma.** The first cut's active loads could only grow in area by adding capacitance to the fast nodes, so matching and the delay law pulled against each other. Each comparator now has a preamplifier with a large input pair (32 um2 a side in comparator_hi, 144 um2 in comparator_lo) and poly-resistor loads, which match to a few tenths of a percent with little capacitance, ahead of a five-transistor second stage whose offset the preamplifier's gain of about 8 divides, and an output stage that copies the second stage's mirror diode. Power-down clamps hold every stage so that neither output pulses at release. The offsets are 1.35 mV sigma for comparator_hi and 1.20 mV for comparator_lo over 30 samples at tt (`comparator_offset`, schematic); the sign-off run holds them on the drawn core (README).

## Crossings of the specification's ranges

Each block's shortest bench was run once, outside CI, on the schematic at the crossings that the specification's ranges allow, with `signoff sim` on a scratch configuration that adds these corners. The slow and cold crossing (ss, 1.62 V, -20 C) is the ss_cold corner itself, whose figures are in the README. The startup, headroom and comparator_delay figures below are from the design before the NMOS mirror was made less dense, whose bias core, sensor loop and comparators are those of this design. The stability, mirror_ratio and range_low_bias figures are from this design (commit 54584a7), on the schematic unless marked drawn.

| Block and bench | Figure | ff, 1.62 V, 85 C, res and cap low | ss, 1.62 V, -20 C, res and cap low | ff, 1.98 V, 85 C, res and cap high |
|---|---|---|---|---|
| bias_core, `startup` | settling after release and after the supply ramp (us) | 2.21 and 5.12 | 1.91 and 4.31 | 3.05 and 5.90 |
| sensor_bias, `headroom` | largest SENSE error (mV) | 0.746 (1.198 before M13 was narrowed) | 0.189 (0.116) | 0.387 (0.558), and 0.907 at 1.62 V |
| | smallest pass-device VDS and tail VSD (V) | 0.511 and 0.543 | 0.432 and 0.280 | 0.874 and 0.866 |
| sensor_bias and sensor_mirror, `stability` | smallest margin of the sensor loop, the MG loop, the NX loop, and 33 MOhm at 50 mV (deg) | 59.7, 51.9, 60.2, 56.3 | 66.5, 48.1, 58.2, 60.9 | 64.2, 55.5, 60.3, 64.3 |
| sensor_mirror, `mirror_ratio` | ratio spread and low-end error (%) | 0.128 and 0.387 | 0.044 and 0.093 | 0.135 and 0.421 |
| osc_core, `range_low_bias` | 33 MOhm at 50 mV against the range line (%) | 5.55, drawn 3.52 | 1.36, drawn 1.26 | 5.65, drawn 3.66 |
| comparators and latch, `comparator_delay` | delay at 0.83 V/us and 0.83 mV/us (ns) | 8.98 and 446 | 10.4 and 544 | 9.27 and 274 |

One crossing missed a row, the SENSE error at ff, 1.62 V and 85 C (1.198 mV, see the second cut of sensor_bias). That crossing is now the row `sense_accuracy_low_supply`, which CI runs. The third attempt to mend it, a narrower M13, is kept.

The schematic of osc_core misses the 5% of `range_33m_low_bias` at the two fast crossings, and at ff_hot itself (5.78%), where the drawn core, which the row holds, reads 3.52, 3.66 and 3.70%. On the schematic both halves of the period are short alike (29.51 and 29.53 ms at ff, 1.62 V and 85 C against 31.25 ms on the line), so the copies carry about 5% more than a tenth of the 1.5 nA input while the sink stays at twice the diode. Where that excess comes from, and why the drawn core has less of it, is not settled. The case is listed in the pending list.

## 1 kOhm at 0.5 V of bias (unmet)

The specification's sensor range (1 kOhm to 33 MOhm) and bias range (50 mV to 0.5 V) allow 1 kOhm at 0.5 V together, 500 uA of sensor current, and the macro does not convert it. The row `range_1k_full_bias` holds the settled period there to 5% of the line through the 100 kOhm and 1 MOhm periods at 0.5 V, as the range row holds its ends, and `conversion_1k_full_bias` holds a conversion there through the control. Both stand on the pending list. The figures below are from single `signoff sim` runs of `range_full_bias` and `convert_1k` on commit 03241ea, before the NMOS mirror was made less dense (see the mirror section), with the drawn core extracted and bias_core and sensor_bias on the schematic. The CI run of commit 3c47c29 reads 239, 252 and 202% on the present design:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settled period (us) | 1.0985 | 1.2921 | 0.8669 |
| Line at 1 kOhm (us) | 0.321 | 0.366 | 0.286 |
| Error (%) | +242 | +253 | +203 |
| Conversion | DONE, FAULT low, COUNT within 0.29 counts of its periods | DONE, FAULT low, within 0.30 counts | FAULT, 13.9 cycles a period |

The cause is the pass-gate drive limit, which holds a shorted sensor near 110 uA (row `shorted_sensor_current`, at most 150 uA) and holds this sensor there too: SENSE sits at 0.110 V at tt, so the mirrors copy about a fifth of VBIAS / R. At tt and ss_cold the period lies above the control's 16-cycle floor, and COUNT reads like a sensor of about 4.4 kOhm.

Three attempts were made on scratch copies of the netlist that signoff extracts, each a run of the whole macro at 1 kOhm and 0.5 V at the three corners, timed 20 to 45 us after release. None is kept.

- Attempt 1: the drive-limit replica M16 at W = 0.42 um and L = 2 um, so that the limit is 381 times the capped pull-up instead of 50 times. At ff_hot SENSE then holds 0.4995 V and the period reads 0.2504 us, 12.4% under the line. At tt the gate drive reaches 1.33 V and SENSE only 0.426 V, and the period reads 0.3232 us, 0.7% over the line because the low bias cancels the short period below. At ss_cold SENSE reads 0.363 V and the period 0.479 us (+30.8%).
- Attempt 2: attempt 1 with a pass device four times as wide (W = 160 um, nf = 16) and the replica at W = 0.42 um, L = 0.5 um (the same 381 ratio), so that the gate drive suffices at 500 uA. SENSE then lies within 0.3 mV of 0.5 V at every corner, and the periods read 0.2867 us at tt (-10.6%), 0.4290 us at ss_cold (+17.2%) and 0.2503 us at ff_hot (-12.4%). At ss_cold MG sits at 18 mV, so the mirror input and its cascode run out of headroom and the charge copy weakens near the top of the ramp. The shorted sensor then draws 722 uA at tt and 725 uA at ff_hot against the 150 uA of the shorted-sensor row.
- Attempt 3: attempt 2 with the NMOS cascode diode M25 five times as wide (W = 2 um), because at 500 uA its 25 uA lifted VCN to 1.35 V and pushed the sink's internal node above CAP's lowest level. VCN fell to 0.92 V at tt, but the periods barely moved: 0.2839 us at tt (-11.5%), 0.4305 us at ss_cold (+17.6%) and 0.2477 us at ff_hot (-13.3%).

The best figures are those of attempt 2, -10.6%, +17.2% and -12.4%. What keeps the row out of reach at tt and ff_hot is the comparators' delay law, not the bias. The line through 100 kOhm and 1 MOhm carries the delays of those slow ramps, and its intercept is 94 ns at tt, 29% of its value at 1 kOhm. At 7.2 V/us the comparators and latch add much less: CAP overshoots VTH_HI by about 60 mV and undershoots VTH_LO by about 105 mV. The drawn core alone, fed an ideal 500 uA from DRAIN at tt, runs at 0.2840 us against 0.3232 us on the line through its own 5 uA and 500 nA periods, 12.1% under it, so no sensor loop can bring the period within 5%. That would take a delay nearly constant from 7 V/us down to 8 mV/us, or about a fifth of today's delay at the slow ramps, which the comparators' current budget cannot buy, or a second current range (a copy ratio of 100 above 50 uA), which would be a new feature. At ss_cold the mirror input also runs out of headroom. The conversion row would need the control to accept about 4.6 clock cycles a period at ff_hot, which leaves no period floor under which a shorted sensor is flagged.

## Layout of the oscillator core

![osc_core layout](osc_core_layout.png)

osc_core is drawn by a Magic script, `layout/osc_core.tcl`, which `make layout` runs in batch to write `build/layout/osc_core.gds`. The script reads the netlist that LVS compares with (`build/xschem/osc_core.spice`), so every device takes its W, L and nf from the schematic generator. To change a size, you edit `tools/osc_schematics.py`, run `make schematics` and `make layout`, and the rows grow or shrink around the new devices. Each size is drawn once by the kit's generator as a cell of its own, with the gate contacts on top only. The script places and wires these cells. It holds no router and no general cell library.

Each leaf is a stack of rows, and each row is a list of device names from left to right. A name that appears k times in a leaf is split into k units of nf/k fingers, so an interdigitated or common-centroid pattern is written out in the list (`d M2 M3 M3 M2 d`). A unit named `d` is a dummy of its neighbour's size with every terminal on the row's body net, and a unit named `t` is a tap column from the lower body tap to the upper one. A poly resistor can stand in a row like a transistor: its lower head is wired down like a drain and its upper head up like a gate, and each end goes to the side where the row already carries that net, so a chain of segments needs no spine. Every unit of a row shares one body net, so a row is one well. An NMOS row whose body is not VSSA gets its own p-well in a deep n-well, with an n-well ring tapped to VDDA. The wiring follows one pattern everywhere:

| Layer | Use |
|---|---|
| li, metal1 | body tap below each row (with a metal2 track) and a second tap strip above the gates, joined at the row ends and by the tap columns |
| metal1 | stubs from every source, drain, gate bar and resistor head to its track |
| metal2 | source and drain tracks below each row, gate tracks above it |
| metal3 | one vertical spine for each net of a leaf, placed over its own tracks and clear of the MIM plates, and the lines of the shared nets in the channel |
| metal4 | MIM top plate and its strap, straps between the two halves of the channel, capacitor strips |

The floorplan keeps the matched mirror away from the latch:

| Region | Contents |
|---|---|
| lower left | the capacitor row with the MOS capacitors M14 and M22 between tap columns, R2, R3 and the five segments of R1, and the 6 pF cap_mim_m3_1 (four units of 27.2 um in a 2 x 2 array, bottom plates on VSSA) over the left half of that row |
| upper left, bottom to top | the small NMOS devices of sensor_mirror, M9 in its deep n-well, the NMOS array with its cascodes and followers, the two rows of the PMOS array with its cascodes |
| middle | channel of metal3 lines, one set for the mirror and one for the right-hand column, joined by metal4 straps above the rows; the ports are labelled on these lines at the top edge |
| right, bottom to top | ramp_latch, comparator_lo, comparator_hi, each inside a p+ guard ring on VSSA |

M1, M2 and M3 form one common-centroid array of 1-finger units in two rows, `d M1 M1 M1 M1 M1 M2 M3 M1 M1 M1 M1 M1 d` below and the same with M2 and M3 exchanged above, so both copies sit at the centre of the input. The cascodes M4, M5 and M6 follow in the same rows behind a second dummy. M16 and M18 form one row, `d M18 M18 M16 M18 M16 M18 M18 M16 M18 M16 M18 M18 d`, with M17 and M15 beside them. M17 is one two-finger unit around a shared drain, so that SINK carries one drain diffusion, as NIN does, and the sink's internal node carries twice the diffusion of the diode's. The capacitor row is no taller than the MIM, so the MOS capacitors and R1 take only the space under and beside it, and the MIM's bottom plate on VSSA shields what lies under it from CAP. In the channel, SINK lies far from MG and a quiet line (NBIAS, PBIAS) lies between DRAIN and DRAIN_SENSE and between NIN and NIN_SENSE. These pairs are separate ports, joined one level up, and each is labelled on its own line.

The comparator input pairs are ABBA arrays with a dummy at each end (`d M2 M3 M3 M2 M2 M3 M3 M2 d` in comparator_lo). Their poly loads stand in one row of single segments, interleaved in a common-centroid order between dummies (`d R2 R6 R8 R4 R3 R7 R5 R1 d` in comparator_hi), on a substrate tap. The second stage and the output stage sit in rows of their own just above the pair, so the fast nodes N2, NC and N3 stay on short tracks next to their devices. ramp_latch keeps its devices in one NMOS and one PMOS row; the arming devices start the rows and the steering pair M23 and M25 ends the NMOS row.

Two sizes follow the layout. R1 is five straight segments of 40 um in series, the height of the capacitor row. LVS merges them, and the schematic has the same five segments, so both views carry the four inner heads (about 2% of R1). M10 has ten 20 um fingers instead of two of 100 um.

**Fingers out of latch-up reach.** Magic's full rules want every n-diffusion within 15 um of a p-tap contact (LU.2). With taps only below and above the row, M14 (45 um fingers) gave 12 such errors, and M10 with two 100 um fingers gave 51 and a row 111 um high. Tap columns between the units of M14 and M22 fix the first. M10 was cut into 20 um fingers.

### Results

Each figure below is from the extracted netlist of the layout of commit 54584a7 (`signoff extract signoff/osc_core.toml`), with the capacitors on each net summed, and from the CI run of commit 3c47c29, which has the same layout.

| Figure | Value |
|---|---|
| DRC (KLayout deck and Magic's full rules) and LVS | clean, 121 devices and 13 ports |
| Area | 79,835 um2 as signoff measures it; the script reports 263.1 x 301.7 um |
| Wiring capacitance on CAP | 420 fF, of which about 260 fF lie between the MIM plates |
| Wiring capacitance on MG | 343 fF |
| Wiring capacitance on NX | 131 fF |
| Wiring capacitance on DRAIN and DRAIN_SENSE | 103 fF and 91 fF |
| Wiring capacitance on the preamplifier outputs NA and NB | 11 fF in comparator_hi, 24 fF in comparator_lo |
| Wiring capacitance on the second-stage and output-stage nodes (N2, NC, N3) | 4 to 9 fF each |
| Wiring capacitance on HI, LO and OSC | 37 fF, 28 fF and 56 fF |

The 260 fF between the plates comes from Magic's extraction of the kit's MIM array, which adds the metal4-to-metal3 coupling of each top plate on top of the device (264 fF for the array cell extracted alone). With the rest of the CAP wiring it makes the drawn core's period about 6% longer than the schematic's (25.19 us against 23.66 us at 100 kOhm, `wake` at ss_cold), which is a gain error that the linearity row's fit takes out. MG drives 2,400 um2 of gate and NX 1,200 um2, so their wiring is a small part of their load.

## Benches

**Periods did not repeat within 0.05% at 100 kOhm.** With a 20 ns print step (which ngspice also takes as its largest step) and reltol 1e-4, the periods at 100 kOhm scattered by 0.15%, because the comparator trip was placed only to within a step. A step of T/4000 brings the scatter under 0.002%, at about 13 s for the wake bench. The period benches use that step. The 10 kOhm point then takes 91 s of the 180 s linearity run at tt. Gear integration with tight charge control (below) later made this bound unneeded.

**The longest run.** The 33 MOhm point of the range bench at ss_cold (20.9 ms of transient at steps of 1.6 us) took 10.3 s of wall-clock time on one core, run alone outside signoff. The whole range bench took 2 min 33 s there, most of it the 1 kOhm point at 0.5 ns steps.

**Leaves cannot be instantiated by a deck.** signoff includes only the listed cells that a deck instantiates, so a bench that names sensor_mirror directly fails. The loop benches use osc_core and hold its ramp node at 0.75 V through the internal net `cap`.

**Conversion runs ended before the settled periods.** The conversion bench times two periods after DONE. Stopping 3.2 nominal periods after DONE was too short at ss_cold, where the 100 kOhm period is 17% longer, and the measure failed. The run now stops 4.5 nominal periods after DONE.

**The NX loop at 33 MOhm and 50 mV has no unity-gain crossing at ff_hot.** On the drawn core the sign-off run's stability bench found no crossing for the NX loop at 1.5 nA, and the row failed for want of a value. Its loop gain there stays at or below -18.5 dB from 10 Hz to 1 GHz (scratch rerun of that deck), with -10 degrees at 10 Hz, so the loop cannot ring. The bench now prints a margin of 180 degrees for a loop whose gain stays below unity over the whole sweep, with a line that names the loop and its peak gain.

**Periods at 1 MOhm wandered by 0.07% in 7 of 30 mismatch samples.** On the drawn core the spread bench's stop rule (two periods within 0.05%) failed in samples 2, 6, 7, 9, 17, 25 and 29; the other 23 gave a sigma/mean of 0.0103. A scratch run of sample 2 over 1.6 ms showed no settling trend: the periods moved between 222.84 and 223.03 us. The comparator trips were steady (HI at 0.41 mV below VTH_HI every time), but the lowest point of CAP after the LO trip took one of two levels 1.5 mV apart: in some periods CAP stepped down by 1.7 mV within 2 ns of the switch. A step of about 11 fC on 6.4 pF at the switch, in some periods and not in others, is a numerical effect rather than a circuit one when the default charge tolerance of the step control is 10 fC. With a charge tolerance of 1e-16 the wander fell to 0.02%, and with Gear integration as well (`method=gear chgtol=1e-16 trtol=1`, as the comparator delay and mirror-ratio benches already used) all six periods read 223.032 us. The fixtures of the macro benches, the supply-ramp bench and the core's linearity bench now set these options.

**Start-up after the supply ramp jumped from 0.64 to 24.6 us at ss_cold.** After M13 was narrowed, the wake_ramp bench read 24.6 us at ss_cold on the drawn core, with 5 ns and 20 ns steps alike. In both designs the oscillation had settled before the ramp ended (the first full period within 0.7% of the final one). Now its last edge before the end of the ramp falls 0.4 us before it, so the row counts from the next edge, a period later. The figure can move by up to one period (25 us at 100 kOhm) with the phase of the oscillation at the end of the ramp, which still leaves it inside the 50 us limit.

**A sign-off run of 86 minutes.** The CI run of the design before M13 was narrowed took 86.5 minutes on 8 cores, 545 CPU minutes, against the 30 minutes that CI aims at. Most of it went to five benches, and each was made cheaper without a change to what it measures:

| Bench | Cause | Fix | Check |
|---|---|---|---|
| `comparator_offset` | every DC point needed gmin stepping (about 0.9 s a point, 444 points, 3 to 7 minutes a sample, 30 samples) | a slow ramp of 25 uV/us through each threshold in one transient, 9 s a sample | the first sample reads -3.226 and -1.669 mV against -3.23 and -1.69 mV from the 20 uV DC sweep |
| `linearity`, `range`, `osc_core_linearity` | steps bounded at T/4000 and T/16000, and 60 us of oscillation before the timed periods | a bound of T/1000, and timing from 35 us | periods at 10 kOhm, 300 kOhm and 10 MOhm moved by at most 0.0008% at tt, and the 10 kOhm periods settle within 0.01% 10 us after release |
| `mirror_ratio` | the release from power-down made three fifths of the steps of eight whole copies | start from the operating point and read after 0.8 ms | the same figures at all three corners (0.0615, 0.0406 and 0.1811%) in 3.4 minutes instead of 10 to 12 |
| `jitter` | every analysis repeated a failed operating point (see the jitter estimate) | trip found by bisection, 10 points a decade | 2.5 to 5 minutes a corner before M13 was narrowed; after that the search failed at tt and the run reached the 30-minute time-out, since mended (next paragraph) |
| `comparator_delay` | four whole cores for 4 ms under a 200 ns step bound | a 1 us bound | the same delays at tt (13.2 and 316 ns) |

The shorted-sensor current is now averaged 25 to 35 us after release, within 0.2% of its settled value, and the wake, supply-ramp, activity, spread and drift benches then bounded their steps at about a thousandth of a period (since relaxed up to 1 MOhm, next paragraph). One coarser bound failed and was taken back: at 7 us the 33 MOhm periods of the range bench differed by 0.11% at ss_cold and the stop rule failed the run, so that point keeps 0.4 us steps. signoff starts runs in the order of the rows, so the rows of the longest project benches now come first. The CI run of commit 9c61981 then took 39.8 minutes (266 CPU minutes), still above the aim: the macro's configuration ran 35.6 minutes, with the jitter run at tt (below) alone for its last 2.5, and the drawn core's configuration followed in 4.2 minutes. The largest benches left are the four-core delay bench (about 9 minutes a corner), the conversions with the 16 MHz clock (about 5 minutes each) and the linearity bench (about 8 minutes a corner).

**A sign-off run of 39.8 minutes.** After the cuts above, the CI run of commit 9c61981 still took 39.8 minutes. The jitter run at tt alone took 30 minutes (see the jitter estimate); the rest went to benches whose steps or windows were longer than their figures need. Each change below was checked against the figures before it, in single `signoff sim` runs on the drawn core:

| Bench | Cause | Fix | Check |
|---|---|---|---|
| `jitter` | the bisection's operating points failed at tt after M13 was narrowed, and the five noise sweeps ran from the failed point | ideal supplies for the two comparator cores (see the jitter estimate); the sweeps run only from a good operating point | tt in 2 minutes instead of the 30-minute time-out |
| `linearity`, `range`, `spread`, `drift`, `wake`, `wake_ramp`, `active`, `osc_core_linearity` | a step bound of a thousandth of the period at every resistance | a 250th of the period up to 1 MOhm (500 nA into the core), a thousandth above | periods of the linearity bench from 10 kOhm to 1 MOhm within 0.002% at tt, ss_cold and ff_hot; spread samples 1 to 3 within 0.0002% (run at 0.9 us and 600 us; the bench uses 0.8 us and 620 us); range at ss_cold 1.033% against 1.04%; drift 14.56 ppm/C; wake 12.17 us; core linearity 0.0831% against 0.0835% |
| `spread`, `drift` | 700 us at 1 MOhm, where the third edge after 55 us comes near 563 us (574 us in the slowest sample) | 620 us | the same periods |
| `comparator_delay` | the 5 uA and 500 nA ramps ran to 80 us and 700 us, and the run to 4 ms, while ss_cold passes the lower threshold at 31.8 us, 269 us and 2.60 ms | 40 us, 330 us and 3 ms, each also the end of its search, so that a slower core fails instead of reading late | 13.21 and 316 ns at tt, as before, in 5.3 minutes instead of 7 |
| `headroom`, `sense_offset` | 100 us of transient from the operating point, averaged from 80 us | 50 us, averaged from 40 us | all eleven headroom cases at tt within 0.4 nV; `sense_offset` has the same fixture and window and was not rerun on its own |
| `convert` | 4.5 periods after DONE for a settled check that only the 10 kOhm bench uses | the 100 kOhm run stops at DONE | count error as before |

Three cuts failed and were taken back. (1) Charge tolerance 1e-15 instead of 1e-16 made the linearity bench 40% cheaper and moved the periods up to 1 MOhm by at most 0.002%, but at ss_cold and ff_hot the 3 MOhm periods then wandered by 0.5% between periods, the symptom that set 1e-16 in the first place. (2) A bound of a 250th of the period at 3 and 10 MOhm, or 2 us, gave the same wander at ss_cold and ff_hot, so the slow ramps keep a thousandth. (3) The conversion benches spend about 30 steps on each cycle of the 16 MHz clock, most of a run. A digital clock from `d_osc` made Icarus report time reversals (analog steps taken back after the clock's event), and a triangular clock with two breakpoints a cycle instead of four lost clock edges (COUNT 856 instead of 1458), so the clock stays a pulse with 2 ns edges. Both configurations now run at once from the Makefile, each into its own log.

The CI run of commit a11a0aa then took 24.4 minutes (1464 s) on 8 cores: 23.7 minutes and about 182 CPU minutes of benches for the macro's configuration, with the drawn core's alongside it. Its figures match the run of 9c61981 except where a step bound changed: linearity 0.128, 0.138 and 0.167% (was 0.129, 0.138 and 0.168%), range ends 0.728, 1.03 and 0.576% (was 0.737, 1.04 and 0.576%), core linearity 0.0831, 0.0748 and 0.127% (was 0.0835, 0.0752 and 0.127%); the jitter estimate reads 0.0764% at tt and 0.0787% at ff_hot (was not measured and 0.0801%) with the ideal comparator supplies. The largest benches now are linearity (about 22 CPU minutes over three corners), spread (18), range (15), the 10 kOhm conversion (13) and the delay bench (12), measured from the run folders' times under a full load of eight runs.

## Schematic beside extracted

This comparison is of the design before the NMOS mirror was made less dense. `signoff sim signoff/aniro.toml` with every analog bench and `--schematic -j 8` on commit 63513bc (the circuit and benches of a11a0aa) ran osc_core as its schematic, with estimated wire loads, in 11.3 minutes (81 CPU minutes, against about 182 with the drawn core). Each cell gives the schematic figure, then the extracted one from the CI run of a11a0aa, at tt / ss_cold / ff_hot; a range is the least to the greatest value printed at that corner. Every row is met on both.

| Row | Schematic | Extracted |
|---|---|---|
| Wake-up at 100 kOhm (us) | 11.3 / 15.3 / 7.58 | 12.2 / 16.2 / 8.42 |
| Start-up after a supply ramp (us) | 19.1 / 17.2 / 2.93 | 2.69 / 24.7 / 7.00 |
| Power-down current at ff_hot (nA) | 3.17 | 3.35 |
| Active current at tt (uA) | 48.2 | 48.3 |
| Linearity (%) | 0.115 / 0.111 / 0.166 | 0.128 / 0.138 / 0.167 |
| Drift at tt (ppm/C) | 9.83 | 14.6 |
| Mismatch spread (sigma/mean) | 0.0120 | 0.0108 |
| Jitter, stretch (%) | 0.0387 / 0.0371 / 0.0415 | 0.0764 / 0.0398 / 0.0787 |
| Conversion at 100 kOhm (counts) | 0.201 / 0.0483 / 0.245 | 0.0158 / 0.262 / 0.563 |
| Conversion at 10 kOhm, settled (counts) | 0.439 / 0.577 / 0.231 | 0.102 / 0.0134 / 0.0339 |
| Range ends, worst (%) | 0.778 / 1.00 / 0.524 | 0.728 / 1.03 / 0.576 |
| Sensor loop phase margin, least (deg) | 64.9 / 70.4 / 59.2 | 64.9 / 70.4 / 59.3 |
| MG and NX loop phase margins, least (deg) | 54.9, 61.8 / 54.1, 61.5 / 54.4, 61.5 | 54.7, 61.5 / 53.9, 61.3 / 54.3, 61.3 |
| Sensor loop at 33 MOhm and 50 mV (deg) | 62.2 / 68.6 / 55.5 | 62.2 / 68.6 / 55.7 |
| Bias start-up settling (us) | 2.49-5.13 / 2.57-5.13 / 2.31-5.02 | the same |
| SENSE error, worst (mV) | 0.191 / 0.179 / 0.363; 0.746 at ff, 1.62 V | 0.191 / 0.179 / 0.367; 0.746 |
| Pass VDS and tail VSD, least (V) | 0.646, 0.566 / 0.432, 0.297 / 0.874, 0.847 | the same within 0.1 mV |
| Shorted-sensor current, worst (uA) | 112 / 105 / 128 | 112 / 105 / 128 |
| Mirror ratio spread and low end (%) | 0.063, 0.176 / 0.039, 0.094 / 0.157, 0.466 | 0.062, 0.144 / 0.041, 0.095 / 0.181, 0.553 |
| Comparator offsets hi, lo and SENSE offset at tt (mV sigma) | 1.35, 1.20, 1.23 | 1.42, 1.82, 1.23 |
| Comparator and latch delay at 0.83 V/us and 0.83 mV/us (ns) | 9.21, 292 / 11.4, 373 / 7.84, 319 | 13.2, 316 / 16.7, 399 / 11.2, 345 |
| DONE and FAULT after PD in the counted periods | set at every corner | set at every corner |

The drawn core is slower where its wiring loads the comparators and latch (delays up by 3 to 5 ns at the fast ramp), its period is about 7% longer (CAP's wiring, 413 fF), and the comparator_hi gain peak raises the jitter estimate (below). The supply-ramp start-up differs by up to a period in either direction, because it counts from the edge after the one just before the end of the ramp, whose phase differs between the two. The conversion errors differ within the one-count quantisation of COUNT against the timed periods.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter bench estimates the period jitter from `.noise`. Three noise runs give the spectra of the charge current, the sink current and the net discharge current with the ramp node held at 0.75 V. Two more give the input-referred noise of each comparator, held at its trip point and read at its first-stage node. tools/jitter.py weights each ramp's current noise with the window of an integration over the ramp and adds the timing noise of the crossings. The estimate leaves out the imaginary part of the cross-spectrum of the two ramp currents and the comparator delay.

**No operating point with the comparators held at their trip.** After the comparators were rebuilt, the bench gave no value at any corner. A loop through a 1e12 H choke used to hold each comparator's CAP at its trip, but the gain from CAP to HI is now above 3e7 (HI moves from 0.08 V to 1.74 V within 50 nV of CAP), and Newton iteration fails with that loop closed. Gmin and source stepping and node sets failed too, so ngspice fell back to a short transient for the operating point, which left the comparator outputs 0.9 V from half supply and SENSE 91 mV off, and every analysis repeated that failed search. The loops are gone. Each comparator core's CAP is a fixed source plus an offset, and the control section bisects both offsets over +-20 mV until each output lies within 1 mV of half supply (about 31 operating points), before the unchanged check of the operating point. With the wider M13 of that time the bench read 0.0768% at tt, 0.0398% at ss_cold and 0.0801% at ff_hot on the drawn core (single `signoff sim` runs, 2.5 to 5 minutes each), against the stretch goal of 0.05%. In the CI run of commit 9c61981, with M13 narrowed, ss_cold and ff_hot read the same, but at tt the operating points of the search failed again (gmin and source stepping) and the run reached signoff's 30-minute time-out, so the row is not measured there.

**The bisection did not close at tt (mended).** Each comparator core had its own supply through 1 Ohm. When the core's latch toggles, its supply current changes, and the drop across that 1 Ohm moves the comparator's input by microvolts, which a gain of 1e7 turns into hysteresis: near the trip the operating point landed on either side, the outputs stayed near the rails or stuck 0.22 V from half supply, and at tt on the drawn core the 40 steps never brought both within 1 mV. With ideal supplies for the two comparator cores (the ramp-current core keeps its 1 Ohm), the search closes in 31 steps and the whole bench runs in 2 minutes at tt: 0.0764% (single `signoff sim` run on the drawn core, schematic bias_core and sensor_bias), with 772 uV of input noise on the high comparator against 118 uV on the low one. The noise sweeps now run only from a good operating point, so a failed search ends the run at once instead of reaching the time-out.

One fault of the estimate remains open. On the drawn core the gain of comparator_hi from its input to N2 rises from 376 at low frequency to about 1450 between 1 and 10 MHz, likely through coupling from the later stages, which sit in their linear region at the held trip. The post script refers the noise at N2 to the low-frequency gain, which is right for the ramp itself (it reaches N2 through that gain), so at tt the comparator's input noise reads 772 uV on the drawn core against 158 uV on the schematic (schematic pass of commit 63513bc, which gives 0.0387, 0.0371 and 0.0415% at tt, ss_cold and ff_hot), and this term is most of the estimate there. Whether that excess noise shows in a real crossing, where the later stages leave their linear region within nanoseconds, has not been settled; until it is, the figures at tt and ff_hot may be pessimistic.

## Conversion control

**ivlng carries at most 32 bits a port.** A 34-bit output port hung ngspice 45 under d_cosim. The wrapper has one input vector and two output vectors, `status[1:0]` = {DONE, FAULT} and `count[31:0]`.

**Old results after a sleep with CLK stopped.** The control sampled PD only with CLK, so a node that stops CLK in power-down saw no release and read the previous COUNT as new. PD's falling edge now sets a release flag without CLK, and DONE, FAULT and COUNT read zero while it is set.
