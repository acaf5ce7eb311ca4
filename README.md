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

The following table gives the figures of this landing. The spread comes from the threshold bench's 30 mismatch samples at each corner in `signoff run signoff/limen.toml`, with the drawn core extracted. The other figures come from `signoff sim` of each bench at each corner with `--samples 0` on the schematic, except the extracted delay at ss_cold, which is the node study of doc/spread.md. Rows that are not met stand in `signoff/pending` with their reasons.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Missed hits and extra edges from power-up | channel | 0 | 0 | 0 | 0 |
| Acquisition time from the supply's 90 % point | channel | 8.1 us | 13.1 us | 15.6 us | at most 20 us |
| Threshold at code 64 | threshold | 59.0 mV | 55.3 mV | 63.4 mV | 45 to 75 mV |
| Threshold spread, one sigma | threshold | 1.22 mV | 1.13 mV | 1.44 mV | at most 1.0 mV |
| Delay at 20 fC | delay | 3.75 ns | 3.78 ns (4.22 ns extracted) | 4.01 ns | at most 3 ns |
| Walk, 20 fC less 80 fC | delay | 0.48 ns | 0.40 ns | 0.64 ns | at most 1.2 ns |
| Hysteresis at code 15 | hysteresis | 22.5 mV | 22.3 mV | 23.6 mV | 14 to 26 mV |
| Hysteresis at code 0 | hysteresis_zero | 3.4 mV | 3.0 mV | 4.1 mV | reported |
| Power, 80 fC at 400 kHz, hysteresis code 15 | power | 665 uW (682 uW on the schematic) | | | at most 650 uW |
| Servo phase margin, normal mode | servo_loop | 75.4 deg | 73.1 deg | 77.9 deg | at least 60 deg |
| Servo phase margin, fast mode | servo_loop | 71.6 deg | 66.2 deg | 74.1 deg | at least 60 deg |
| Preamplifier gain A1 | preamp | 1.52 | 1.53 | 1.50 | 1.35 to 1.65 (project row) |
| Clip margin at code 255, worst of 30 samples | clip_margin | 23.9 % | 25.1 % | 23.3 % | at least 20 % (project row) |

The DAC rows (DNL and reversals) are judged in the same signoff run. An empty cell was not printed by that run. The datasheet, which will carry every figure with its source, is not written yet.

## 3 Use

The tools are those of the chip machine: xschem, ngspice with its Icarus co-simulation, Icarus Verilog, Magic, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with pytest and the klayout module, and `signoff`. signoff is the project's sign-off tool and must be installed. Only a last line of SIGNOFF PASS from it is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

`make sim` builds the netlists and the logic, then runs the whole channel with disc_ctrl from a supply ramp at the typical corner and prints its figures. `make check` is the test command: it builds the netlists, the logic and the layouts, runs the pytest suite and then `signoff run` on every configuration in `signoff/` (the channel in limen.toml, and the drawn preamp and thr_stage alone).
