# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix that was taken. Figures name the run that gave them and come from the schematic (xschem netlists with junction areas and estimated wire loads) unless an entry says otherwise.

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

**Loop gain is taken from the closed loop.** The loop closes inside sensor_bias, where the OTA input and the pass source share SENSE, so the stability bench cannot insert a Tian probe. Because the OTA inputs are gates and SENSE is fed back at unity gain, the return ratio is T = H / (1 - H) from the closed-loop response to VBIAS. On a copy of the cell with the feedback gate on its own pin, a voltage-injection break gave margins within 0.2 degrees of this method at tt (76.9 against 77.1 degrees at 100 kOhm, 58.3 against 58.5 degrees at 33 MOhm).

## Benches

**Periods did not repeat within 0.05% at 100 kOhm.** With a 20 ns print step (which ngspice also takes as its largest step) and reltol 1e-4, the periods at 100 kOhm scattered by 0.15%, because the comparator trip was placed only to within a step. A step of T/4000 brings the scatter under 0.002%, at about 13 s for the wake bench. The period benches use that step. The 10 kOhm point then takes 91 s of the 180 s linearity run at tt.

**Leaves cannot be instantiated by a deck.** signoff includes only the listed cells that a deck instantiates, so a bench that names sensor_mirror directly fails. The loop benches use osc_core and hold its ramp node at 0.75 V through the internal net `cap`.

## Conversion control

**ivlng carries at most 32 bits a port.** A 34-bit output port hung ngspice 45 under d_cosim. The wrapper has one input vector and two output vectors, `status[1:0]` = {DONE, FAULT} and `count[31:0]`.

**Old results after a sleep with CLK stopped.** The control sampled PD only with CLK, so a node that stops CLK in power-down saw no release and read the previous COUNT as new. PD's falling edge now sets a release flag without CLK, and DONE, FAULT and COUNT read zero while it is set.
