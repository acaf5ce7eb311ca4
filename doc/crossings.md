# limen at the range crossings

## 1 Runs

The crossings are the corners that the locked set leaves out: slow transistors at 85 C and 1.08 V, fast transistors at 1.08 V and 85 C, and the passives at the opposite corner to the transistors (ss with bcs resistors and capacitors, ff with wcs). `make crossings` runs the shortest bench of every block at each of them. The first two use signoff/limen.toml with `--corner ss_cold --at temp=85` and `--corner ff_hot --at vdd=1.08`, and the last uses studies/crossings.toml, which adds the corners ss_bcs and ff_wcs and is kept outside signoff/ so that CI does not run it. preamp and thr_stage are simulated from their extraction. The figures below come from one run of `make crossings` on the circuit of this landing (undivided servo OTA, the preamplifier's rppd and rhigh degeneration, the matched out_driver).

## 2 Results

The following table gives the figures. A figure outside its row is marked with an asterisk.

| Figure | ss, 1.08 V, 85 C | ff, 1.08 V, 85 C | ss, bcs | ff, wcs |
|---|---|---|---|---|
| preamp gain | 1.435 | 1.441 | 1.542 | 1.484 |
| preamp clip_mv | 488 | 421 | 403 | 510 |
| thr_mv (code 64) | 66.9 | 56.5 | 49.1 | 69.6 |
| delay_20fc_ns | 4.94 * | 4.44 * | 4.01 * | 4.49 * |
| walk_ns | 0.68 | 0.66 | 0.44 | 0.71 |
| hys_top_mv | 24.4 | 20.5 | 19.0 | 26.6 * |
| pm_slow_deg | 79.4 | 79.0 | 75.4 | 76.7 |
| pm_fast_deg | 76.2 | 75.4 | 67.2 | 73.6 |
| residual_00_mv | 0.044 | 0.045 | -0.006 | 0.072 |

## 3 Misses

The delay misses everywhere, as it does at the locked corners (doc/spread.md, section 3), and most at ss with 85 C, where the slow transistors are also hot. The code-15 hysteresis at ff with wcs passives is 26.6 mV, 0.6 mV over its row, because the hysteresis current crosses R_T at its high end while A1 stays near 1.48. Both stay in signoff/pending under crossings. The threshold at code 64, the preamplifier gain and the servo's phase margins hold at every crossing. An earlier run, before the preamplifier's degeneration took rhigh, gave 78.3 mV at code 64 and a preamplifier gain of 1.321 at ff with 1.08 V.
