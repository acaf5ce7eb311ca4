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

## 4 Degeneration zeros and the driver

The delay step added a cap_cmim across each degeneration, put the preamplifier at half its current with its resistors doubled, hung PMOS sources from pbias under the thr_stage loads (loads 1.44 times longer) and filtered the bias reference. The following table gives each block's spread line at ff_hot after that step, each from `make spread GROUP=CELL CORNER=ff_hot` with 30 samples on the schematic of that block's own cut.

| Block | Budget (mV) | ff_hot (mV) | Change |
|---|---|---|---|
| preamp | 0.18 | 0.182 | rhigh at eight times its first area |
| thr_stage | 0.40 | 0.591 | pair 0.484 of it, PMOS sources added |
| thr_dac | 0.15 | 0.106 | static cascodes over the sinks |
| bias_gen | 0.15 | 0.39 | as landed; the 0.30 mV cut with pbias devices at L = 4 um stopped the servo nulling at ss_cold |
| out_driver, as kept | 0.55 | 1.03 | landed driver |
| out_driver, faster cut not kept | 0.55 | 0.61 | chatters on a slow release |

The following table gives the trade of the step on the whole channel (schematic of every cell, `signoff sim` of delay and pulse_window at each corner on copies of the netlists). The pulse_window column counts edges on the 0.96 pulses and missing edges on the 1.04 pulses at codes 64 and 192.

| Variant | 20 fC delay, tt / ss_cold / ff_hot | Walk, tt / ss_cold / ff_hot | pulse_window errors |
|---|---|---|---|
| preamp zero 1.2 pF alone, half current | 3.31 / 2.99 / 3.92 ns | 0.18 / -0.13 / 0.53 ns | 0 / 0 / 2 |
| thr_stage zero 0.65 pF alone, full-current preamp | 3.58 / 3.38 / 4.01 ns | 0.31 / 0.07 / 0.57 ns | 0 / 0 / 0 |
| both, 1.2 and 0.4 pF, landed driver | 3.38 / 2.86 / 4.18 ns | 0.19 / -0.20 / 0.64 ns | 0 / 0 / 2 |
| both, 1.2 and 0.65 pF, landed driver (kept) | 2.98 / 2.43 / 3.82 ns | -0.01 / -0.43 / 0.46 ns | 0 / 2 / 2 |
| both, 1.2 and 0.65 pF, faster driver | 3.01 / 2.55 / 3.66 ns | 0.08 / -0.33 / 0.50 ns | 0 / 2 / 2 |

With the core extracted the kept cut gives 3.35, 3.29 and 4.15 ns at 20 fC (`signoff sim signoff/limen.toml delay --corner tt,ss_cold,ff_hot --samples 0`). The zeros' advance is largest at ss_cold and smallest at ff_hot, where the lag of the chain is largest, so every fixed pair of capacitors either fires a 0.96 pulse at ss_cold or misses a 1.04 pulse at ff_hot. The faster driver bought only 0.16 ns at ff_hot, which shows that the ff_hot delay is set by the stage gains in front of the driver, which fall there with gm/I and the bcs resistors.
