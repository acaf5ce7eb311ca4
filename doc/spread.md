# limen threshold spread and delay, block by block

## 1 Spread by block

The code-64 threshold spread is measured by the threshold bench with the mismatch of one block's devices at a time. `tools/mismatch_only.py` writes copies of the netlists in which every device outside the chosen block has its mismatch draw switched off (mm_ok=0), and `make spread GROUP=CELL CORNER=C` runs the bench with 30 samples on them through `studies/spread.toml` (schematic netlists, hysteresis code 0). `python3 -m measure.spread` then prints the sigma of thr_mv over the samples whose operating point converged. A group can be narrowed to some instances with PATTERN (for example `make spread GROUP=out_driver PATTERN='^XM(GP|GN)$'`).

The following table gives each block's sigma at the input next to its budget line, with the servo OTA as now built (undivided output, section 4 of doc/notes/servo_ota-normal-mode-offset.md). Every run had 30 samples and none failed its operating point. A dash is a run that was not made.

| Block | Budget (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| servo_ota | 0.20 | 0.166 | 0.203 |
| out_driver (gain stage and regenerating stage) | 0.75 | 1.123 | 2.664 |
| thr_stage (pair, loads, degeneration) | 0.45 | 0.432 | 0.535 |
| thr_dac (cells and its own reference) | 0.30 | 0.132 | - |
| preamp (A1 ratio) | 0.20 | 0.179 | - |
| bias_gen (DAC reference copy) | 0.15 | 1.934 | - |
| Preamplifier offset left by the loop | 0.05 | within servo_ota | within servo_ota |

Before the servo change the servo OTA alone gave 1.09 mV at ss_cold (1.76 mV at the preamplifier output), from its divided normal-mode output. The sum of the squares of the measured lines is 2.3 mV at ss_cold, against 1.0 mV for the whole channel.

## 2 Lines over budget

Two lines set the spread.

The bias_gen line is the threshold's scale error. The DAC's 10 uA reference (idac) is a copy of the bench current made by a 2/1 um NMOS from the 2/1 um diode that also sets nbias for every block, so the two devices' VT mismatch (about 5.5 mV between them) moves every DAC current by about 3 %, and the code-64 threshold with it. The fix is a reference copy with large devices on both sides, which needs the nbias diode itself to grow and every nbias copy to move to the same length.

The out_driver line is larger than planned at both corners and three times the budget at ff_hot. A run at ss_cold with the first version of the servo split it into the gain-stage pair (36/0.5 um, about 0.87 mV), the regenerating pair (8/1 um, about 0.61 mV) and the minimum-length PMOS loads of the regenerating stage (about 0.62 mV). Larger devices there slow the two output nodes, which already miss the delay row (section 3), so this line is traded against delay_20fc.

## 3 Delay by node

The 20 fC delay at ss_cold is split node by node by `studies/node_delay.sp`: every node's own trip level is read at the output edge of a slow probe, and the node's crossing of that level is timed on the 20 fC hit. It was run on the extracted core with `signoff sim studies/nodes.toml node_delay --corner ss_cold --samples 0`. The resistances are the design values. The capacitance is the effective one that the delay implies (delay over resistance), not an extraction figure.

| Node | Resistance | Effective capacitance | Delay, simulated | Delay, planned |
|---|---|---|---|---|
| preamplifier output | 2.0 kOhm | 0.36 pF | 0.71 ns | 0.72 ns |
| thr_stage output | 5.3 kOhm | 0.24 pF | 1.30 ns | 1.06 ns |
| driver gain stage output | 3.9 kOhm | 0.14 pF | 0.54 ns | 0.40 ns |
| regenerating stage and inverters into 30 fF | | | 1.37 ns | 0.70 ns with the overdrive build-up |
| Total | | | 3.92 ns | 2.9 ns |

The output stage takes twice its planned share, and the thr_stage output node a quarter more. The extracted wiring of the drawn thr_stage puts about 18 fF on each output node (20 fF was estimated).
