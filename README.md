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

Every figure below comes from one `signoff run signoff/aniro.toml` of this commit, which ends SIGNOFF OPEN. The whole CI run (`bash .ci/run` in a clean clone with an empty HOME) took 9 minutes 40 seconds of wall-clock time on 8 cores. The analog figures are simulated on the schematic (xschem netlists with junction areas and estimated wire loads), because no layout is drawn yet. The logic figures come from Icarus and from the OpenROAD flow. A blank cell is a corner at which the specification does not hold the row. Rows that are missed stand in `signoff/pending`, which gives the reason for each.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Wake-up at 100 kOhm (us) | at most 50 | 25.7 | 28.5 | 18.5 | met on the schematic |
| Power-down current (nA) | at most 100 | | | 25.5 | met |
| Active current at 100 kOhm, less the sensor and its copies (uA) | at most 70 | 40.6 | | | met |
| Linearity, 10 kOhm to 10 MOhm (% of reading) | at most 1 | 0.49 | 1.03 | 34.6 | missed at ss_cold and ff_hot, pending |
| Drift at 1 MOhm, -20 to 85 C (ppm/C) | at most 200 | 7.67 | | | met |
| Mismatch spread at 1 MOhm, sigma/mean of 30 samples | at most 0.0167 | 0.0283 | | | missed, pending |
| Model against transistors at 100 kOhm (%) | at most 1 | | | | model not built, pending |
| Period jitter at 1 MOhm, estimate from .noise (%) | at most 0.05 (stretch) | 0.087 | 0.087 | 0.106 | missed, gates nothing |
| Conversion at 100 kOhm, NPER = 4 (counts) | at most 2 | 0.37 | 0.11 | 0.28 | met |
| Range ends, 1 kOhm at 50 mV and 33 MOhm (%) | at most 5 | 4.34 | 9.17 | 72.5 | missed at ss_cold and ff_hot, pending |
| Loop phase margin, six sensor points (deg) | at least 45 | 66.1 | 72.0 | 52.8 | met |
| Bias start-up settling (us) | 0 to 10 | 5.13 | 5.13 | 5.02 | met |
| Logic bench failures | 0 | 0 | | | met (Icarus) |
| Unknown outputs after reset | 0 | 0 | | | met (Icarus) |
| Flow violations | 0 | 0 | | | met (OpenROAD) |
| Slack at the slow Liberty corner, 5% derate (ns) | at least 0 | 0.815 | | | met (OpenROAD) |
| Slack at the fast Liberty corner, 5% derate (ns) | at least 0 | 0.191 | | | met (OpenROAD) |

The project adds its own rows from the design review:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| SENSE error against VBIAS (mV) | at most 1 | 0.33 | 0.28 | 0.42 | met |
| Pass-device VDS (V) | at least 0.1 | 0.70 | 0.37 | 1.06 | met |
| OTA tail VSD (V) | at least 0.15 | 0.51 | 0.24 | 0.79 | met |
| Comparator and latch delay at 0.83 V/us (ns) | at most 20 | 15.2 | 18.7 | 12.7 | met |
| Comparator and latch delay at 0.83 mV/us (ns) | at most 650 | 233 | 444 | 122 | met |
| Conversion at 10 kOhm against the settled period (counts) | at most 2 | 0.25 | 0.44 | 0.90 | met |
| DONE and FAULT after PD inside the counted periods | both set | set | set | set | met |

Two planted faults are caught by the run: a start-up left armed in power-down fails the power-down row, and an OSC synchroniser one flop shorter than PD's fails the logic bench.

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
