# Aniro

Aniro is a duty-cycled resistance-to-period converter macro on SKY130 for room-temperature chemiresistive gas sensors from 1 kOhm to 33 MOhm. A two-stage OTA and an NMOS pass device hold the bias voltage VBIAS across the sensor. A PMOS mirror copies the sensor current, divided by ten, onto a 6 pF MIM capacitor, and a sink of twice that current discharges it. Two continuous-time comparators and a latch make the capacitor swing between VTH_LO (0.339 V) and VTH_HI (1.16 V), so the period is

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

## Results

RESULTS_TABLE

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
| Icarus Verilog 13 | The conversion control's testbench, reset test and co-simulation |
| OpenROAD flow scripts, Yosys | The conversion control on sky130_fd_sc_hd |
| Python 3 with NumPy and pytest | Measurements on the waveforms and their tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bias_core, sensor_bias, sensor_mirror, comparator_hi, comparator_lo, ramp_latch |
| `spice/` | SPICE levels above the leaves: osc_core and aniro |
| `rtl/` | conversion_control and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per figure |
| `tools/` | Measurements that turn waveforms into figures |
| `tests/` | Unit tests, the conversion control's Icarus benches and the planted faults |
| `flow/` | OpenROAD flow configuration of the conversion control |
| `signoff/` | Sign-off configuration, the specification's limits and the pending list |
| `doc/` | Design review table and design notes |
