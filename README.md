# Aniro

Aniro is a duty-cycled resistance-to-period converter macro on SKY130 for room-temperature chemiresistive gas sensors from 1 kOhm to 33 MOhm. A two-stage OTA and an NMOS pass device hold the bias voltage VBIAS across the sensor. A regulated pfet_01v8 mirror copies the sensor current, divided by ten, onto a 6 pF MIM capacitor. A cascoded sink of twice that current never switches: a steering pair sends it into the capacitor while the latch discharges and into a dump node at VDDA while it charges. Two continuous-time comparators, each a poly-load preamplifier ahead of a fast second stage, and a latch make the capacitor swing between VTH_LO (0.339 V) and VTH_HI (1.16 V), so the period is

    T = 2 * GAMMA * C * (VTH_HI - VTH_LO) * R / VBIAS + t_delay(R)

with GAMMA = 10, where C is the whole capacitance on CAP: the MIM capacitor together with the comparators' inputs and the wiring, about 6.9 pF on the drawn core. At 0.5 V of bias the drawn core's period at 100 kOhm is 22.78 us at tt, 25.18 us at ss_cold and 20.51 us at ff_hot (`wake` bench), and the slope of its best-fit line is 0.227, 0.251 and 0.204 ns per ohm (`linearity` bench, CI run of commit 3c47c29, drawn core extracted), so set NPER, the count range and the 16-cycle floor from these figures rather than from 6 pF. The conversion control, in SystemVerilog, counts a 16 MHz clock over 4 to 64 periods.

Wake-up is the main figure. In power-down the capacitor is clamped, the latch is held in its charging state with OSC low, the bias core is off with its start-up disarmed, and the pass gate and the mirror gate line are parked. At release the bias and the sensor loop settle during the first ramp, so the first toggle already starts a settled period.

```
            VBIAS   SENSE (sensor to VSSA)
              |       |
  PD --> [bias_core]  |
           | NBIAS/PBIAS
           v          v
        [sensor_bias: OTA + pass device] --DRAIN/MG--> [osc_core]
                                                        sensor_mirror
                                                        comparator_hi  <- VTH_HI
                                                        comparator_lo  <- VTH_LO
                                                        ramp_latch (6 pF MIM) --> OSC
                                                                                   |
  CLK, RST_N, NPER[6:0] --> [conversion_control] <---------------------------------+
                              DONE, COUNT[31:0], FAULT
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 V to 1.98 V |
| VDDD, VSSD | supply | conversion control, the same rail as VDDA on its own pins |
| SENSE | inout | sensor terminal, with the sensor's other end on VSSA; at most 5 pF of pad, wiring and sensor capacitance |
| VBIAS | input | sensor bias reference, 50 mV to 0.5 V, gate load only |
| VTH_HI, VTH_LO | input | comparator thresholds, 1.16 V and 0.339 V, gate load only |
| PD | input | power-down, active high, VDDA level |
| OSC | output | high while the capacitor charges, low in power-down |
| CLK | input | 16 MHz count clock |
| RST_N | input | reset of the conversion control, active low |
| NPER[6:0] | input | periods to count, 4 to 64, other values clamped to the nearest end |
| DONE | output | a result is ready |
| COUNT[31:0] | output | CLK cycles over NPER periods |
| FAULT | output | raised with DONE when the result is not valid |

After PD is released, the conversion control ignores OSC for 800 clock cycles (50 us), discards the first period that follows and counts CLK between falling edges of OSC over NPER periods. FAULT rises with DONE when PD returns before DONE, when no OSC edge comes for 2^22 cycles, or when a period is shorter than 16 cycles. DONE, COUNT and FAULT hold through the next power-down and read zero from the moment PD is released, even if CLK was stopped during the power-down, so an old result is never taken for a new one.

## Results

The figures below come from the CI run of commit 3c47c29 (`bash .ci/run` on a clean clone with an empty HOME). The macro's configuration ended SIGNOFF OPEN: its failed rows are model_agreement, because the model is not built yet, and the two rows of 1 kOhm at 0.5 V of bias, and all three stand on the pending list. osc_core is simulated drawn and extracted (capacitance only) in every macro row. bias_core and sensor_bias are schematics with estimated wire loads, so signoff labels each macro row "on the schematic". A blank cell is a corner at which the row does not apply.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Wake-up at 100 kOhm (us) | at most 50 | 12.2 | 16.3 | 8.50 |
| Start-up after a supply ramp (us) | at most 50 | 2.80 | 0.0178 | 7.22 |
| Power-down current (nA) | at most 100 | | | 2.83 |
| Active current (uA) | at most 70 | 47.6 | | |
| Linearity, 10 kOhm to 10 MOhm (%) | at most 1 | 0.138 | 0.144 | 0.161 |
| Drift at 1 MOhm (ppm/C) | at most 200 | 14.9 | | |
| Mismatch spread at 1 MOhm, sigma/mean of 30 samples | at most 0.0167 | 0.0102 | | |
| Jitter at 1 MOhm, stretch (%) | at most 0.05 | 0.0775 | 0.0391 | 0.0780 |
| Conversion at 100 kOhm (counts) | at most 2 | 0.365 | 0.196 | 0.144 |
| Conversion at 10 kOhm against the settled period (counts) | at most 2 | 0.120 | 0.0438 | 0.0192 |
| Range ends, 1 kOhm at 50 mV and 33 MOhm (%) | at most 5 | 0.855 | 1.12 | 0.306 |
| 33 MOhm at 50 mV against the same line (%) | at most 5 | 1.86 | 1.28 | 3.70 |
| 1 kOhm at 0.5 V against the same line (%), unmet | at most 5 | 239 | 252 | 202 |
| Conversion at 1 kOhm and 0.5 V (counts), unmet at ff_hot | at most 2 | 0.357 | 0.040 | FAULT |
| Sensor loop phase margin, 5 pF on SENSE (deg) | at least 45 | 64.9 | 70.4 | 59.3 |
| MG and NX loop phase margins, 5 pF on SENSE (deg) | at least 45 | 52.1, 59.5 | 50.4, 58.5 | 52.8, 60.1 |
| Sensor loop margin at 33 MOhm and 50 mV, 5 pF on SENSE (deg) | at least 45 | 62.2 | 68.6 | 55.7 |
| Bias start-up settling (us) | 0 to 10 | 5.13 | 5.13 | 5.02 |
| SENSE error over the operating range (mV) | at most 1 | 0.191 | 0.179 | 0.367 |
| SENSE error at ff, 1.62 V, 85 C (mV) | at most 1 | | | 0.746 |
| Pass-device VDS and OTA tail VSD (V) | at least 0.1 and 0.15 | 0.639, 0.566 | 0.424, 0.297 | 0.868, 0.847 |
| Shorted-sensor current (uA) | at most 150 | 112 | 105 | 128 |
| Mirror ratio spread and low end (%) | at most 0.2 and 1 | 0.0521, 0.143 | 0.0343, 0.0896 | 0.0678, 0.175 |
| Comparator offsets hi, lo and SENSE offset, sigma of 30 samples (mV) | at most 2, 2, 1.5 | 1.11, 1.85, 1.23 | | |
| Comparator and latch delay at 0.83 V/us and 0.83 mV/us (ns) | at most 20 and 650 | 13.2, 316 | 16.7, 400 | 11.2, 345 |
| DONE and FAULT after PD inside the counted periods | both set | set | set | set |
| Logic bench failures, unknown outputs after reset, flow violations | 0 | 0, 0, 0 | | |
| Slack at the slow and fast Liberty corners (ns) | at least 0 | 0.815, 0.191 | | |

1 kOhm at 0.5 V of bias, 500 uA, is not converted, although the sensor range and the bias range allow it together. The pass-gate drive limit that holds a shorted sensor near 110 uA holds this sensor there too, so the period reads 239, 252 and 202% over the line through 100 kOhm and 1 MOhm at tt, ss_cold and ff_hot. At tt and ss_cold a conversion ends with DONE, FAULT low and a COUNT that reads like about 4.4 kOhm, and at ff_hot it ends with FAULT. Three attempts that let 500 uA through left the period 10.6 to 17.2% off the line at best, mostly through the comparators' delay law (design notes, 1 kOhm at 0.5 V of bias), so keep VBIAS / R at 50 uA or less and read 1 kOhm at 50 mV, which the range row holds.

The jitter row is a stretch goal and gates nothing. On the drawn core it is missed at tt and ff_hot, mostly through the input noise of comparator_hi, which may read pessimistic there (design notes, Jitter estimate). The supply-ramp start-up counts from the edge after the one that falls just before the end of the ramp, so it can move by up to a period with the phase of the oscillation there. The drawn core's own configuration (`signoff/osc_core.toml`) ran in the same CI run: DRC and LVS clean, extraction, the core linearity row (0.0930, 0.0819 and 0.101% at tt, ss_cold and ff_hot) and the planted missing-via fault all passed (SIGNOFF PASS), with osc_core at 79,835 um2. The two configurations run at once. The CI run of commit 257dcde, whose circuit is that of 3c47c29 with the longest new benches started first, gave every figure above again and took 43.9 minutes on 8 cores, about 331 CPU minutes, against the 30 minutes that CI aims at (the run of 3c47c29 took 59 minutes). The benches of the 1 kOhm and 33 MOhm rows at the other bias took about 94 of those CPU minutes, and the other benches about 299 against 182 in the CI run of commit a11a0aa. The shorted-sensor bench of a11a0aa's design, rerun beside this design's on the same machine, took as long (11.8 and 11.2 minutes at tt), so that difference lies with the machine rather than the circuit. The design notes (Schematic beside extracted) compare every row on the schematic and the drawn core for the design before the NMOS mirror was made less dense. Rows that are missed stand in `signoff/pending` with their reasons.

## Quick start

You need the tools listed below on PATH and the SKY130 kit under `$PDK_ROOT`. The first command builds everything from source and runs the whole circuit with the conversion control at the typical corner, printing the period, the count and the wake-up time:

    make demo

The second command is what CI runs. It installs the Python packages, builds from source, runs the unit tests and then `signoff run` on every configuration in `signoff/`, all at once, each into `build/signoff-NAME.log`, printing each log when its run ends:

    bash .ci/run

While you design, `make bench BENCH=wake CORNER=ss_cold` runs one bench at one corner.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs every bench at the corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with d_cosim | Every analog bench, and the whole circuit with the conversion control in Icarus |
| xschem | Netlists of the leaf cells |
| Magic 8.3 and netgen | The osc_core layout, drawn from the kit's device generators, its extraction and LVS |
| KLayout with its Python module | The kit's DRC deck, and the layout picture (`make picture`) |
| Icarus Verilog 13 | The conversion control's testbench, reset test and co-simulation |
| OpenROAD flow scripts, Yosys | The conversion control on sky130_fd_sc_hd |
| Python 3 with NumPy and pytest | Measurements on the waveforms and their tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bias_core, sensor_bias, sensor_mirror, comparator_hi, comparator_lo, ramp_latch |
| `spice/` | SPICE levels above the leaves: osc_core and aniro |
| `layout/` | Magic script that draws osc_core (`make layout`); GDS and extraction output stay in `build/` |
| `rtl/` | conversion_control and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per figure |
| `tools/` | Measurements that turn waveforms into figures |
| `tests/` | Unit tests, the conversion control's Icarus benches and the planted faults |
| `flow/` | OpenROAD flow configuration of the conversion control |
| `signoff/` | Sign-off configurations of the macro (`aniro.toml`) and of the drawn core alone (`osc_core.toml`), the specification's locked limits and the pending list |
| `doc/` | Design review table, design notes and the layout picture with its generator in `tools/layout_png.py` |
