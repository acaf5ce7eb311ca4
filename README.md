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

The leaves are xschem schematics in `xschem/`, edited by hand, the analog top `limen_channel` is SPICE in `spice/`, and the logic `disc_ctrl` is SystemVerilog in `rtl/`. The core, preamp and thr_stage, is drawn by the Magic scripts in `layout/` and simulated from its extraction. Benches are plain ngspice decks in `benches/`, the real-number model of the channel is in `model/` with its characterisation decks in `benches/model/`, the logic's testbenches are in `tb/`, and `flow/` runs disc_ctrl through the kit's stock OpenROAD flow. `measure/` holds the Python of the command benches and post scripts. The studies kept out of CI are in `studies/`: `make spread` (the spread block by block, doc/spread.md), `make crossings` (doc/crossings.md) and the node delay split. The datasheet is doc/datasheet.md.

## 2 Results

The following table gives the main figures, with the drawn core extracted, from the clean-clone CI of commit 93c6694 as the datasheet's section 5 gives them with their sources. Rows that are not met stand in `signoff/pending` with their reasons. "No value" marks a run that gave no figure (datasheet, section 11).

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Missed hits and extra edges from power-up | channel | 0 | 0 | 0 | 0 |
| Acquisition time from the supply's 90 % point | channel | 8.1 us | 5.6 us | 15.6 us | at most 20 us |
| Threshold at code 64 | threshold | 58.7 mV | 61.9 mV | 55.7 mV | 45 to 75 mV |
| Threshold spread, one sigma | threshold | 1.25 mV | 1.15 mV (29 samples) | 1.56 mV | at most 1.0 mV |
| DAC largest DNL, 30 samples | dac | 0.18 LSB | 0.21 LSB (29 samples) | 0.16 LSB | at most 0.8 LSB |
| Delay at 20 fC | delay | 3.41 ns | 2.96 ns | 4.20 ns | at most 3 ns |
| Walk, 20 fC less 80 fC | delay | 0.06 ns | -0.36 ns | 0.54 ns | at most 1.2 ns |
| Errors on 15 ns pulses at 0.96 and 1.04 of the threshold | pulse_window | 0 | 1 | 2 | 0 |
| Hysteresis at code 15, including the lag on the fast ramp | hysteresis | 21.9 mV | 22.7 mV | 21.4 mV | 14 to 26 mV |
| Hysteresis at code 0, measured as at code 15 | hysteresis_zero | 4.3 mV | 3.6 mV | 5.2 mV | reported |
| Power, 80 fC at 400 kHz, hysteresis code 15 | power | 506 uW | | | at most 650 uW |
| Servo phase margin, normal mode | servo_loop | 73.4 deg | 71.1 deg | 76.0 deg | at least 60 deg |
| Servo phase margin, acquisition | servo_loop | 69.1 deg | 63.3 deg | 71.8 deg | at least 60 deg |
| Clip margin at code 255, worst of 30 samples | clip_margin | 23.5 % (29 samples) | 20.3 % | 25.7 % | at least 20 % |
| Input-referred noise to 100 MHz, estimate | noise | 176 uV | 176 uV | 170 uV | at most 500 uV |
| 20 fC delay, model less transistors | model | 49 ps | no value | 54 ps | at most 200 ps |
| Baseline shift, 80 fC at 400 kHz (model) | model | 0.54 mV | no value | 0.52 mV | under 1 mV, stretch |
| disc_ctrl slack, slow and fast corners, 5 % derate | flow | setup 16.8 and 18.5 ns, hold 0.50 and 0.15 ns | | | at least 0 |

Both hysteresis rows take the rising trip on a 200 mV/us ramp and the falling trip on a 20 mV/us ramp, so the static hysteresis is smaller, and a slowly crossing input at hysteresis code 0 can give more than one edge, which no bench checks. A 15 ns pulse between about 0.92 and 1.06 of the threshold can give an edge at one corner and none at another (datasheet, section 11).

## 3 Use

The tools are those of the chip machine: xschem, ngspice with its Icarus co-simulation, Icarus Verilog, Magic, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with pytest and the klayout module, and `signoff`. signoff is the project's sign-off tool and must be installed. Only a last line of SIGNOFF PASS from it is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

`make sim` builds the netlists and the logic, then runs the whole channel with disc_ctrl from a supply ramp at the typical corner and prints its figures. `make check` is the test command: it builds the netlists, the logic and the layouts, runs the pytest suite and then `signoff run` on every configuration in `signoff/` (the channel in limen.toml, and the drawn preamp and thr_stage alone). `make flow` runs disc_ctrl through the OpenROAD flow alone, and `make model-plots` redraws the model plots of the datasheet from a model run at tt.
