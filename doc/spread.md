# limen threshold spread and delay, block by block

## 1 Spread by block

The code-64 threshold spread is measured by the threshold bench with the mismatch of one block's devices at a time. `tools/mismatch_only.py` writes copies of the netlists in which every device outside the chosen block has its mismatch draw switched off (mm_ok=0), and `make spread GROUP=CELL CORNER=C` runs the bench with 30 samples on them through `studies/spread.toml` (schematic netlists, hysteresis code 0). `python3 -m measure.spread` then prints the sigma of thr_mv over the samples whose operating point converged. A group can be narrowed to some instances with PATTERN (for example `make spread GROUP=out_driver PATTERN='^XM(GP|GN)$'`).

The following table gives each block's sigma at the input next to its budget line, for the circuit of this landing (undivided servo OTA, large-device DAC reference in bias_gen, the matched out_driver of doc/notes/out_driver-spread-delay.md). Every run had 30 samples. A run at ss_cold lost up to 2 samples to a failed operating point, which `measure.spread` leaves out and counts. The preamp line at ss_cold and the bias_gen line at ss_cold were run one step earlier, with the preamplifier's rppd-only degeneration and the 28/24 um reference devices.

| Block | Budget (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| servo_ota | 0.20 | 0.165 | 0.196 |
| out_driver (gain stage and regenerating stage) | 0.75 | 0.620 | 1.114 |
| thr_stage (pair, loads, degeneration) | 0.45 | 0.437 | 0.531 |
| thr_dac (cells and its own reference) | 0.30 | 0.132 | 0.117 |
| preamp (A1 ratio) | 0.20 | 0.183 | 0.304 |
| bias_gen (DAC reference copy) | 0.15 | 0.467 | 0.388 |
| Preamplifier offset left by the loop | 0.05 | within servo_ota | within servo_ota |

Before this landing the servo OTA alone gave 1.09 mV at ss_cold from its divided normal-mode output, bias_gen 1.93 mV from a 2/1 um reference copy, and out_driver 1.12 and 2.66 mV. The root sum of squares of the lines above is 0.93 mV at ss_cold and 1.34 mV at ff_hot, against 1.0 mV. The whole-channel figure of the threshold_spread row comes from the same bench with every block's mismatch at once.

## 2 Lines over budget

The out_driver line sets the spread at ff_hot. Its gain stage (a 36/0.5 um pair) has only A1 A2, about 2, in front of it, and ff_hot has the lowest A2. A larger pair would meet the line but loads the thr_stage output, which already misses the delay row (section 3), so this line and delay_20fc are one trade. The records of three attempts are in doc/notes/out_driver-spread-delay.md.

The bias_gen line is the threshold's scale error that is left once idac is copied by large devices. The rest comes from the small nbias and pbias diodes, which move the preamplifier and thr_stage currents with every copy.

The preamp line rose from 0.18 to 0.30 mV at ff_hot when rhigh was put in parallel with the rppd degeneration, because rhigh matches worse than rppd. That change holds A1 within 10 % at every corner and crossing (doc/notes/preamp-gain-over-corners.md).

## 3 Delay by node

The 20 fC delay at ss_cold is split node by node by `studies/node_delay.sp`: every node's own trip level is read at the output edge of a slow probe, and the node's crossing of that level is timed on the 20 fC hit. It was run on the extracted core with `signoff sim studies/nodes.toml node_delay --corner ss_cold --samples 0`. The resistances are the design values. The capacitance is the effective one that the delay implies (delay over resistance), not an extraction figure.

| Node | Resistance | Effective capacitance | Delay, simulated | Delay, planned |
|---|---|---|---|---|
| preamplifier output | 2.0 kOhm | 0.37 pF | 0.74 ns | 0.72 ns |
| thr_stage output | 5.3 kOhm | 0.18 pF | 0.96 ns | 1.06 ns |
| driver gain stage output | 4.8 kOhm | 0.15 pF | 0.72 ns | 0.40 ns |
| regenerating stage and inverters into 30 fF | | | 1.79 ns | 0.70 ns with the overdrive build-up |
| Total | | | 4.22 ns | 2.9 ns |

The output stage takes two and a half times its planned share. The neutralising capacitors across the driver's gain pair took the thr_stage node under its budget, and the longer loads of the regenerating stage, which halved its offset, slowed it. Before those changes the same study gave 0.71, 1.30, 0.54 and 1.37 ns (3.92 ns). The extracted wiring of the drawn thr_stage puts about 18 fF on each output node (20 fF was estimated).
