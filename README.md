# Aniro

Aniro is a duty-cycled resistance-to-period converter macro on SKY130 for room-temperature chemiresistive gas sensors from 1 kOhm to 33 MOhm. A two-stage OTA and an NMOS pass device hold the bias voltage VBIAS across the sensor. A regulated pfet_01v8 mirror copies the sensor current, divided by ten, onto a 6 pF MIM capacitor. A cascoded sink of twice that current never switches: a steering pair sends it into the capacitor while the latch discharges and into a dump node at VDDA while it charges. Two continuous-time comparators, each a poly-load preamplifier ahead of a fast second stage, and a latch make the capacitor swing between VTH_LO (0.339 V) and VTH_HI (1.16 V), so the period is

    T = 2 * GAMMA * C * (VTH_HI - VTH_LO) * R / VBIAS + t_delay(R)

with GAMMA = 10, or about 0.197 ns per ohm at 0.5 V of bias. The conversion control, in SystemVerilog, counts a 16 MHz clock over 4 to 64 periods.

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
| SENSE | inout | sensor terminal, with the sensor's other end on VSSA |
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

The figures below come from the CI run of commit 59b10b9 (`bash .ci/run` on a clean clone with an empty HOME), which ended SIGNOFF FAIL on two items that the next commit addresses: the range bench at ff_hot (the 1 kOhm, 50 mV period still settling, caused by a smaller tail cap in the sensor loop that was then taken back) and the stability rows at ff_hot (the NX loop at 33 MOhm and 50 mV has no unity-gain crossing, which the bench now prints as 180 degrees). The sensor-loop figures below are therefore from the smaller tail cap; the design notes give the figures of the current one where they differ. osc_core is simulated drawn and extracted (capacitance only); bias_core and sensor_bias are schematics with estimated wire loads, so signoff labels each macro row "on the schematic". The aniro configuration took 61 minutes on 8 cores. A blank cell is a corner at which the row does not apply.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Wake-up at 100 kOhm (us) | at most 50 | 20.2 | 27.9 | 15.0 |
| Start-up after a supply ramp (us) | at most 50 | 8.80 | 6.89 | 10.0 |
| Power-down current (nA) | at most 100 | | | 3.35 |
| Active current (uA) | at most 70 | 48.0 | | |
| Linearity, 10 kOhm to 10 MOhm (%) | at most 1 | 0.113 | 0.126 | 0.148 |
| Drift at 1 MOhm (ppm/C) | at most 200 | 14.9 | | |
| Mismatch spread at 1 MOhm, sigma/mean of 30 samples | at most 0.0167 | 0.0108 | | |
| Conversion at 100 kOhm (counts) | at most 2 | 0.046 | 0.309 | 0.448 |
| Conversion at 10 kOhm against the settled period (counts) | at most 2 | 0.079 | 0.033 | 0.060 |
| Bias start-up settling (us) | 0 to 10 | 5.13 | 5.13 | 5.02 |
| SENSE error over the operating range (mV) | at most 1 | 0.093 | 0.093 | 0.226 |
| SENSE error at ff, 1.62 V, 85 C (mV) | at most 1 | | | 0.472 (smaller tail cap; 1.198 on the current design, pending) |
| Pass-device VDS and OTA tail VSD (V) | at least 0.1 and 0.15 | 0.645, 0.631 | 0.432, 0.354 | 0.874, 0.920 |
| Shorted-sensor current (uA) | at most 150 | 113 | 107 | 129 |
| Mirror ratio spread and low end (%) | at most 0.2 and 1 | 0.062, 0.144 | 0.041, 0.095 | 0.181, 0.553 |
| Comparator offsets hi, lo and SENSE offset, sigma of 30 samples (mV) | at most 2, 2, 1.5 | 1.42, 1.83, 1.23 | | |
| Comparator and latch delay at 0.83 V/us and 0.83 mV/us (ns) | at most 20 and 650 | 13.2, 316 | 16.7, 399 | 11.1, 345 |
| DONE and FAULT after PD inside the counted periods | both set | set | set | set |
| Logic bench failures, unknown outputs after reset, flow violations | 0 | 0, 0, 0 | | |
| Slack at the slow and fast Liberty corners (ns) | at least 0 | 0.815, 0.191 | | |

The range row (range_ends) read 0.99% at ss_cold in a run of one bench on the drawn core; the loop-stability rows were met at tt and ss_cold in that CI run. The drawn core's own configuration (`signoff/osc_core.toml`: DRC, LVS, extraction, the core linearity row and the planted missing-via fault) was not reached by that CI run; run alone, its checks passed (core linearity 0.075% at ss_cold). Rows that are missed stand in `signoff/pending` with their reasons.

## Quick start

You need the tools listed below on PATH and the SKY130 kit under `$PDK_ROOT`. The first command builds everything from source and runs the whole circuit with the conversion control at the typical corner, printing the period, the count and the wake-up time:

    make demo

The second command is what CI runs. It installs the Python packages, builds from source, runs the unit tests and then `signoff run` on every configuration in `signoff/`:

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
