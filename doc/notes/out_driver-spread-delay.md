# out_driver: spread, delay and power

## 1 Design kept

The driver keeps the first-cut structure (resistively loaded gain stage, regenerating stage, single-ended node, decision inverters, output NOR, blanking latch, hold one-shot). Three changes are made in tools/out_driver_sch.py, and are listed in the following table.

| Device | First cut | Now | Reason |
|---|---|---|---|
| RDP, RDN (gain loads) | rppd 2/30 um, about 4 k | rppd 2/36 um, about 4.8 k | a gain stage gain 20 % higher divides the regenerating stage's offset further |
| MLA, MLB, MXA, MXB (regenerating loads) | 1 and 1.4 um at L = 0.13 um | 1.5 and 2.1 um at L = 0.2 um | the length and VT mismatch of the 0.13 um loads set most of the ff_hot spread |
| CNP, CNN (new) | none | cap_cmim 6 x 6 um from o2p to gain_p and from o2n to gain_n | neutralising capacitors, which take the pair's gate charge off the thr_stage output |

The gain pair (36/0.5 um, ng = 4), both tails and the output path are unchanged. CH is 28.4 um square as found in the working tree during this work, so the hold lasts about 1.1 us and the block bench's hold_ns window (2.95 to 3.5 us) finds no falling edge.

## 2 Figures

The figures of the kept design and of the first cut on the same state of the other cells are given in the following table. The spread is the code-64 threshold sigma with mismatch on the driver's devices only. The delay bench prints delay_20fc_ns, delay_80fc_ns, walk_ns and thr_mv and then stops on the preamplifier probe (section 4), so its figures are read from its run.log.

| Figure | First cut | Now | Target | Command |
|---|---|---|---|---|
| spread ss_cold | 1.12 mV | 0.61 mV | 0.6 mV | `make spread GROUP=out_driver CORNER=ss_cold JOBS=2` |
| spread ff_hot | 2.66 mV | 0.98 mV | 0.6 mV | `make spread GROUP=out_driver CORNER=ff_hot JOBS=2` |
| delay_20fc tt | 3.82 ns | 4.13 ns | 3.0 ns | `signoff sim signoff/limen.toml delay --corner tt --samples 0 -j 1 --out build/dev/od_delay_tt` |
| delay_20fc ss_cold | | 4.28 ns | 3.0 ns | same, `--corner ss_cold` |
| delay_20fc ff_hot | | 4.32 ns | 3.0 ns | same, `--corner ff_hot` |
| walk tt / ss_cold / ff_hot | 0.65 ns at tt | 0.58 / 0.50 / 0.74 ns | 1.2 ns | delay bench |
| node delay ss_cold (preamp, stage, gain, output, total) | 0.71, 1.30, 0.54, 1.37, 3.92 ns | 0.58, 0.94, 0.68, 1.63, 3.83 ns | gain + output 1.3 ns | `signoff sim build/dev/od/nodes.toml node_delay --corner ss_cold --samples 0` |
| static current (block bench, tt) | 113 uA | 115 uA | 80 uA | `signoff sim build/dev/od/od.toml out_driver --corner tt --samples 0` |
| hys_top_mv tt | | 23.1 mV | 14 to 26 mV | `signoff sim signoff/limen.toml hysteresis --corner tt --samples 0` |
| hys_zero_mv tt | | 3.59 mV | printed | `signoff sim signoff/limen.toml hysteresis_zero --corner tt --samples 0` |

The first-cut node delays are the earlier study's, taken before the preamplifier and thr_stage changed. The block bench at tt gives a3 = 2.59, trip_mv = 1.83, hys_mv = 3.62, delay_ns = 2.37 (1.74 for the first cut) and blank_ok = 1. The channel bench was not run.

Spread is met at ss_cold within 0.01 mV and missed at ff_hot. Delay and power are missed. Compared with the first cut, the kept design trades 0.31 ns of delay at tt for the spread.

## 3 Attempts

### 3.1 Two-stage comparator in place of the regenerating stage

The regenerating stage was replaced by a mirror-loaded NMOS pair (4/2 um, 10 uA tail), a common-source PMOS and an NMOS sink at twice the mirror's current, so that the single-ended node balances where the pair does at every corner. The gain pair went to 36/1 um (36 um^2) on 50 uA with 6 k loads and neutralising capacitors. The figures are from build/dev/od/ramp.sp (25 mV/ns behind 5.3 k and 0.1 pF, times from the input crossing zero to out) at tt, run with `signoff sim build/dev/od/od.toml ramp --corner tt --samples 0`.

| Variant | out delay | Static current |
|---|---|---|
| as first drawn | 15.1 ns (block bench) | 76 uA |
| 4 k common load, mirror 4/1 um | 4.48 ns | 67 uA |
| pair inputs swapped, so the mirror output rests low | 4.02 ns | 77 uA |
| mirror 2/0.5 um | 3.85 ns | 77 uA |
| comparator tail 20 uA, gain tail 40 uA, mirror 4/0.5 um | 3.70 ns | 82 uA |

As first drawn the comparator pair had no drain headroom (mirror node 0.50 V, tail 0.48 V at tt). Once it had, the mirror output still had to slew 0.2 to 0.5 V from its rest level to its trip level on about 30 fF (the output PMOS gate and its Miller part) with 5 to 10 uA, and the mirror pole (about 1.6 ns at 4 um^2 and 5 uA) sat in the pull-up path. Faster mirror devices need less area and so give more offset, so this stage was dropped. Its script is kept as build/dev/od/out_driver_sch.mirror_comp.py.

### 3.2 Neutralising capacitors alone

Capacitors from each input to the gain-stage output of its own side carry the stage gain back onto the input, so the thr_stage output sees C (1 - A3) instead of C. On the first cut (ramp deck, tt) the output edge moved earlier by 0.10 ns with 4 um square and by 0.21 ns with 6 um square, while the gain node's own lag grew from 0.48 to 0.58 ns. In the channel, 6 um square gave delay_20fc = 3.71 ns at tt against 3.82 ns for the first cut (`python3 tools/out_driver_sch.py wn=6 ll=0.13 wl=1 wx=1.4 rdl=30`, then the delay bench). The spread is the first cut's, since the capacitors do not move the DC trip.

### 3.3 Longer regenerating loads

With the capacitors, loads of 1.5/0.2 and 2.1/0.2 um and 4.8 k gain loads gave the spread of section 2 and 2.29 ns on the ramp deck (1.82 ns with the capacitors alone). Loads of 1.2/0.16 and 1.7/0.16 um with 4 k gave 2.03 ns, and 1.5/0.2 and 2.1/0.2 um with a 50 uA regenerating tail gave 2.00 ns at 131 uA. Their spread was not measured.

## 4 Open items

The driver's share of the delay is 2.31 ns at ss_cold against about 1.3 ns, and the static current is 115 uA against 80 uA. The regenerating stage is the cause of both, and section 3.1 shows that a low-current comparator after the gain stage is slower still. With A1 A2 near 1.5 (the gain pair alone gives 0.91 mV at the input at ff_hot), a spread of 0.6 mV at ff_hot needs a gain pair of about 40 um^2, which the thr_stage output cannot carry within the delay row without more neutralisation.

The delay bench stops at overload_tail_v_mv, because v(xdut.xpre.sp) is missing in the extracted preamplifier, so signoff reports its rows as not measured although the delay figures are in run.log. The hold one-shot is 1.1 us long with CH at 28.4 um square, and the block bench's hold window does not cover it. The stand-ins of the driver's input in benches/thr_stage.sp, benches/thr_stage_cell.sp and benches/dac.sp do not carry the neutralising capacitors.
