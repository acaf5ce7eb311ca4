# limen

limen is the leading-edge timing discriminator of one channel of a drift-tube muon readout chip on IHP SG13G2. It compares the shaper's differential bipolar pulse with an 8-bit threshold and gives one CMOS pulse per hit to a TDC input. A continuous gm-C offset servo around the preamplifier removes the offsets of the preamplifier and of the shaper while hits arrive, so the channel-to-channel threshold spread is set without trim. The threshold and the hysteresis are injected after the servoed stage, where the servo never sees them.

```
            +-----------+  o1p/o1n   +---------------+  o2p/o2n  +------------+
 inp/inn -->|  preamp   |----------->|   thr_stage   |---------->| out_driver |--> out (30 fF)
 (shaper)   | A1 = 1.5  |     |      | DAC current   |<----------| gain stage |
            +-----------+     |      | across R_T    |  dec/decb | to CMOS,   |
               ^ aux pair     |      | hysteresis    |           | blank, hold|
               | vc        rhigh     +---------------+               |
            +-----------+            ^        ^ hys[3:0]         hold |
            | servo_ota |<---------------------------------------------+
            | cap_cmim  |       +---------+
            +-----------+       | thr_dac |  thr_t[14:0] thr_b[3:0]
               ^ acq[1:0]       +---------+
            +----------------------------------------------------------+
            | disc_ctrl: code registers, thermometer decode,           |
            | acquisition sequencer, clock gate     clk rst_n load     |
            +----------------------------------------------------------+
            bias_gen: ibias (10 uA from the bench) to every block
```

## 1 Design

The leaves are xschem schematics in `xschem/` (four of them written by the generators in `tools/`, as their banners say), the analog top `limen_channel` is SPICE in `spice/`, and the logic `disc_ctrl` is SystemVerilog in `rtl/`. The core, preamp and thr_stage, is drawn by the Magic scripts in `layout/` and simulated from its extraction (doc/layout-preamp.png, doc/layout-thr_stage.png). Benches are plain ngspice decks in `benches/`, and `measure/` holds the Python that reads the channel bench's waveforms. The studies kept out of CI are in `studies/`: `make spread` (the spread block by block, doc/spread.md), `make crossings` (doc/crossings.md) and the node delay split.

## 2 Results

The following table gives the figures of the first-cut channel on the schematic. The corner columns come from one `signoff run signoff/limen.toml` (the spread from its 30 mismatch samples at each corner), except the rows marked with an asterisk, which come from `signoff sim signoff/limen.toml BENCH --corner CORNER --samples 0` after the servo's last change. Rows that are not met stand in `signoff/pending` with their reasons.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Missed hits and extra edges from power-up | channel | 0 | 0 | 0 | 0 |
| Acquisition time from the supply's 90 % point * | channel | 3.1 us | 8.1 us | 3.1 us | at most 20 us |
| Threshold at code 64 | threshold | 60.2 mV | 52.9 mV | 67.7 mV | 45 to 75 mV |
| Threshold spread, one sigma | threshold | up to 8.3 mV | | | at most 1.0 mV |
| DAC DNL, worst sample | dac | | 0.31 LSB | | at most 0.8 LSB |
| DAC reversals | dac | 0 | 0 | 0 | 0 |
| Delay at 20 fC | delay | 3.67 ns | 3.78 ns | | at most 3 ns |
| Walk, 20 fC less 80 fC | delay | | | 0.68 ns (worst) | at most 1.2 ns |
| Hysteresis at code 15 * | hysteresis | 18.7 mV | 18.1 mV | 20.4 mV | 14 to 26 mV |
| Hysteresis at code 0 * | hysteresis_zero | -0.02 mV | -0.26 mV | -0.03 mV | reported |
| Power, 80 fC at 400 kHz, hysteresis code 15 * | power | 677 uW | | | at most 650 uW |
| Servo phase margin, normal mode | servo_loop | 89.9 deg | 89.9 deg | 90.2 deg | at least 60 deg |
| Servo phase margin, fast mode | servo_loop | 76.5 deg | 61.7 deg | 79.6 deg | at least 60 deg |
| Preamplifier gain A1 | preamp | 1.52 | 1.67 | 1.35 | 1.35 to 1.65 (project row) |

An empty cell was not printed by that run. The datasheet, which will carry every figure with its source, is not written yet.

## 3 Use

The tools are those of the chip machine: xschem, ngspice with its Icarus co-simulation, Icarus Verilog, Magic, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with pytest and the klayout module, and `signoff`. signoff is the project's sign-off tool and must be installed. Only a last line of SIGNOFF PASS from it is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

`make sim` builds the netlists and the logic, then runs the whole channel with disc_ctrl from a supply ramp at the typical corner and prints its figures. `make check` is the test command: it builds the netlists, the logic and the layouts, runs the pytest suite and then `signoff run` on every configuration in `signoff/` (the channel in limen.toml, and the drawn preamp and thr_stage alone).
