# Preamplifier gain over corners

## 1 Design

The gain is A1 = R_L' / (n R_S / 2 + 1/gm), where R_L' is the 2.0 kOhm rppd load in parallel with the degenerated pair's output resistance (about 27 kOhm, so R_L' is 7 % below R_L), n is 1.10 from the pair's body effect, and R_S is the degeneration between sp and sn. The loads move 9 % either way over the resistor corners, so A1 holds only if the denominator moves with them. The pair's 1/gm does the opposite: at a fixed tail current it is 12 % lower at ss_cold and 15 % higher at ff_hot than at tt, because gm/I rises in the cold.

Two changes make the denominator follow R_L. R_S is now 2.8 kOhm of rppd (w = 1 um, l = 10.5 um) in parallel with 2.1 kOhm of rhigh (w = 2 um, l = 2.8 um), 1.18 kOhm at tt. rhigh carries 57 % of the conductance and moves 25 % over the resistor corners and -0.23 %/K with temperature, so R_S rises 24 % at ss_cold and falls 25 % at ff_hot, which is enough to carry 1/gm along with it. Each split tail (W = 25 um, L = 1 um, ng = 4) has 0.2 kOhm of rppd in its source (w = 1 um, l = 0.55 um). It runs at 4.5 uA/um against the 5 uA/um of the nbias diode, so the resistor takes the VGS difference and the tail current rises 4.5 % at ff_hot and falls 4 % at ss_cold. The tails exist for the clip margin (section 3), not for the gain. The pair, the loads and the auxiliary pair are unchanged.

## 2 Share of the gain set by the resistors

The following table splits the denominator at each corner. It comes from a parametric copy of the cell in the preamp_cell testbench (bench diode of W/L = 2/1 um at 10 uA, vc = vref = 0.60 V), with the resistances read from kit instances of the same size, n = 1 + gmb/gm and 1/gm of one pair device at its operating point. The resistor share is n R_S / 2 over the whole denominator. A1 is the testbench's own figure and is about 7 % below R_L / denominator because of R_L'.

| Corner | R_L (kOhm) | R_S (kOhm) | n R_S / 2 (Ohm) | 1/gm (Ohm) | Resistor share | R_L / denominator | A1 |
|---|---|---|---|---|---|---|---|
| tt | 2.01 | 1.18 | 653 | 570 | 53 % | 1.645 | 1.525 |
| ss_cold | 2.20 | 1.47 | 811 | 517 | 61 % | 1.655 | 1.544 |
| ff_hot | 1.83 | 0.89 | 490 | 639 | 43 % | 1.623 | 1.499 |
| tt, previous cell | 2.01 | 1.20 | 663 | 567 | 54 % | 1.635 | 1.520 |
| ss_cold, previous cell | 2.20 | 1.31 | 723 | 502 | 59 % | 1.792 | 1.667 |
| ff_hot, previous cell | 1.83 | 1.09 | 604 | 652 | 48 % | 1.458 | 1.358 |

The resistors set about half of the denominator in both cells. The difference is that the denominator of the new cell moves by +8.5 % and -7.7 % against R_L's +9.1 % and -8.9 %, while that of the previous cell stayed within 2 % of its tt value, so the previous gain followed R_L alone.

## 3 Clip margin

The clipped differential output at 80 fC is about 2 I_tail R_L', so it depends on the tail current and the loads and not on A1. The code-255 trip at the stage input is 347, 352 and 334 mV at tt, ss_cold and ff_hot with the present thr_dac and bias_gen. The previous cell with constant tails clipped at 415 mV at ff_hot (24 %) and at 479 mV at ss_cold (37 %). A plain source resistor on each tail moves current from ss_cold to ff_hot, which evens the two. A larger resistor (W = 48 um, 2.65 um of rppd, or W = 32 um, 1.4 um of rppd) flattens the gain further on its own but leaves ss_cold at 24 to 27 %. Raising R_L instead was not tried, because the preamplifier node already takes its whole 0.72 ns of the delay budget.

The spread over 30 mismatch samples is 3 to 4 % in sigma and comes from the clip (9 to 13 mV sigma) rather than the trip (2 to 3 mV). The tails' own mismatch moves their sum by well under 1 %, so most of the clip's spread is estimated to come from the nbias diode of bias_gen (W/L = 2/1 um, about 4 mV of VT sigma), which moves both tails together. This split was not simulated.

## 4 Results

The following table compares the previous and the new cell on the same netlists of the other cells, with bias_gen at the interface's nbias diode (W/L = 2/1 um at 10 uA). The row is the configuration that prints the figure. Schematic figures come from build/dev/pre.toml, which takes a fixed copy of the other cells' netlists, and extracted ones from build/dev/pre_ext.toml, which adds the layout of preamp.

| Figure | Testbench | Previous tt / ss_cold / ff_hot | New tt / ss_cold / ff_hot | Limit |
|---|---|---|---|---|
| A1, schematic | preamp | 1.514 / 1.650 / 1.359 | 1.520 / 1.532 / 1.500 | 1.35 to 1.65 |
| A1, extracted | preamp | 1.506 / 1.641 / 1.352 | 1.512 / 1.524 / 1.492 | 1.35 to 1.65 |
| A1, cell alone, extracted | preamp_cell | 1.509 / 1.656 / 1.345 | 1.514 / 1.534 / 1.485 | 1.35 to 1.65 |
| clip_margin_pct, extracted | clip_margin | 29.8 / 36.6 / 24.2 | 28.5 / 30.1 / 27.4 | at least 20 |
| thr_mv, extracted | threshold | 60.5 / 56.8 / 64.9 | 60.2 / 61.1 / 59.0 | 45 to 75 |
| idd_ua (preamp and bias_gen) | preamp | 291.1 / 280.5 / 298.5 | 289.6 / 272.5 / 305.3 | not above the previous at tt |
| load_drop_mv, extracted | preamp | 244.7 / 256.9 / 228.7 | 243.2 / 248.1 / 234.8 | |
| tail_v_mv, extracted | preamp | 331.0 / 264.0 / 403.7 | 331.4 / 266.2 / 401.6 | |
| aux_gain, extracted | preamp | -0.128 / -0.140 / -0.113 | -0.128 / -0.140 / -0.112 | about -0.13 |

The commands were

    signoff sim build/dev/pre.toml preamp preamp_cell clip_margin threshold --corner tt,ss_cold,ff_hot --samples 0 -j 2
    signoff sim build/dev/pre_ext.toml preamp preamp_cell clip_margin threshold --corner tt,ss_cold,ff_hot --samples 0 -j 2

and `signoff run signoff/preamp.toml` gives preamp_cell_gain from 1.485 to 1.534 on the extraction, with DRC and LVS passing and the layout fault caught. Over 30 mismatch samples of the extracted cell, `signoff sim build/dev/pre_ext.toml clip_margin --corner ss_cold --samples 30 -j 2` gave 23.3 to 41.6 % and the same at ff_hot gave 21.5 to 36.2 % in 29 samples. Sample 15 at ff_hot printed no figure, because its o1 baseline at time zero was 2.76 mV with vc 26 mV above vref, so the bench's 2 mV check refused it. The previous cell gave 18.3 to 33.2 % at ff_hot over its 30 samples. With the files in place and the other cells' netlists of build/xschem as they stood at the end, `signoff sim build/dev/pre_final.toml clip_margin --corner ff_hot --samples 30 -j 2` (the cells and layouts of signoff/limen.toml) gave 23.3 to 35.9 % with every sample printing, and 29.7, 31.4 and 28.3 % in the nominal run at tt, ss_cold and ff_hot.

At the range crossings the new cell gives the following, from build/dev/pre_cross.toml, which adds the corners ss_bcs and ff_wcs of studies/crossings.toml, and from `--corner ff_hot --at vdd=1.08` and `--corner ss_cold --at temp=85`.

| Crossing | A1 previous | A1 new | thr_mv previous | thr_mv new |
|---|---|---|---|---|
| ff, 1.08 V, 85 C | 1.315 | 1.452 | 64.0 | 58.2 |
| ss, 1.08 V, 85 C | 1.420 | 1.443 | 69.4 | 68.3 |
| ss with bcs passives | 1.511 | 1.546 | 51.0 | 49.9 |
| ff with wcs passives | 1.482 | 1.497 | 71.8 | 71.1 |

The node delay study on the extracted core (`signoff sim build/dev/pre_nodes.toml node_delay --corner ss_cold --samples 0`, a copy of studies/nodes.toml on the same netlists) gives preamp_ns = 0.782 ns against 0.731 ns for the previous cell. The node itself is not slower. The study's own code-64 level at the input is 67.0 mV instead of 61.8 mV, because A1 at ss_cold fell from 1.64 to 1.52, and the 20 fC pulse crosses the higher level where it is flatter. A copy of the new cell with its degeneration shortened by 20 % (A1 near 1.65 at ss_cold) gave 0.699 ns at 60.4 mV on the schematic, against 0.753 ns for the new cell on the schematic.

## 5 Attempts

Each attempt below was simulated through signoff with build/dev/pre.toml (schematic) unless it says otherwise.

| Attempt | Change | Figures (tt / ss_cold / ff_hot) | Kept |
|---|---|---|---|
| 1 | First cut: pair 20 um, 0.8 kOhm degeneration, 2.8 kOhm loads | A1 2.05 / 2.31 / 1.77 | no, outside 10 % of its target, and 333 mV of load drop left no clip margin at 1.08 V |
| 2 | A1 = 1.5: pair 40 um, loads 2.0 kOhm, degeneration 1.2 kOhm of rppd | A1 1.52 / 1.665 / 1.353 | replaced, ss_cold and ff_hot at the edges of the row |
| 3 | Pair 48 or 56 um at L = 0.5 um | ratio of ss_cold to ff_hot 1.225 and 1.220 against 1.231 | no, gm/I rises only slowly with W and the drains load o1 |
| 4 | Tails of W = 60 um with 3.25 um of rppd in their sources (pure source-degenerated copies of nbias) | A1 1.508 / 1.602 / 1.404, clip margin 30.4 / 24.6 / 38.9 % | no, ss_cold clip margin too low, and the ratio of 1.14 still tight |
| 5 | Tails of W = 48 um with 2.65 um of rppd, degeneration unchanged | A1 1.505 / 1.603 / 1.396, extracted clip margin 28.3 / 23.9 / 34.9 % | no, same reason |
| 6 | Attempt 5 with tails of W = 32 um and 1.4 um of rppd, and rhigh of 2.3 kOhm in parallel with the degeneration | A1 1.506 / 1.520 / 1.489, clip margin 28.1 / 26.6 / 30.8 %, 20.2 to 35.8 % over 30 samples at ss_cold | no, ss_cold clip margin one sample from its limit |
| 7 | Tails of W = 25 um with 0.55 um of rppd, R_S of 2.8 kOhm rppd in parallel with 2.1 kOhm rhigh | section 4 | yes |

Attempts 4 and 5 were run when bias_gen still took the bench current directly, so their figures are 1 to 2 % off those of section 4.

## 6 Open items

- signoff/pending still carries the rows preamp:spec:preamp_cell_gain and limen:spec:preamp_gain, which no longer fail, so `signoff run signoff/preamp.toml` ends in FAIL on the stale row alone. They must be removed.
- The clip margin spread is mostly the nbias diode of bias_gen against the tails. A larger nbias diode, as planned for the DAC reference, would narrow it, and the tails' source resistors would then be resized to the new mirror ratio.
- preamp_ns at ss_cold is 0.05 ns over its budget line for the reason given in section 4.
- `signoff sim build/dev/pre_final.toml threshold_range --corner tt --samples 0 -j 1` on the extracted core stops one transient of the code-255 search at 1.22 us with "Timestep too small ... trouble with node ibias", although the deck still prints thr_255_mv = 248.7 and errors_255 = 0, and signoff counts the run as failed. The same run passes at ss_cold and ff_hot, at tt with temp = 27.5 or vdd = 1.2005, on the schematics, and with the previous extracted cell. It is a numerical failure of that one transient, and the bench needs a remedy before the row runs at tt.
