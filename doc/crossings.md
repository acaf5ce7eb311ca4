# limen at the range crossings

## 1 Runs

The crossings are the corners that the locked set leaves out: slow transistors at 85 C and 1.08 V, fast transistors at 1.08 V and 85 C, and the passives at the opposite corner to the transistors (ss with bcs resistors and capacitors, ff with wcs). `make crossings` runs the shortest bench of every block at each of them. The first two use signoff/limen.toml with `--corner ss_cold --at temp=85` and `--corner ff_hot --at vdd=1.08`, and the last uses studies/crossings.toml, which adds the corners ss_bcs and ff_wcs and is kept outside signoff/ so that CI does not run it. preamp and thr_stage are simulated from their extraction. The figures below come from one run of `make crossings` with the servo OTA of doc/notes/servo_ota-normal-mode-offset.md.

## 2 Results

The following table gives the figures. A figure outside its row is marked with an asterisk.

| Figure | ss, 1.08 V, 85 C | ff, 1.08 V, 85 C | ss, bcs | ff, wcs |
|---|---|---|---|---|
| preamp gain | 1.433 | 1.321 * | 1.527 | 1.475 |
| preamp clip_mv | 502 | 422 | 428 | 518 |
| thr_mv (code 64) | 67.5 | 65.3 | 46.8 | 78.3 * |
| delay_20fc_ns | 4.51 * | 4.07 * | 3.72 * | 4.24 * |
| walk_ns | 0.72 | 0.72 | 0.53 | 0.82 |
| hys_top_mv | 24.9 | - | - | - |
| pm_slow_deg | 79.0 | 78.4 | 76.2 | 76.3 |
| pm_fast_deg | 67.3 | 67.3 | 59.7 * | 61.7 |
| residual_00_mv | 0.037 | 0.049 | -0.008 | 0.083 |

## 3 Misses

The delay misses everywhere, as it does at the locked corners (doc/spread.md, section 3). The code-64 threshold at ff with wcs passives is 78.3 mV, 3.3 mV over its row, because R_T is at its high end (wcs) while A1 stays at 1.475, so the two do not cancel as they do when resistors and transistors move together. This is the preamplifier's gain spread of signoff/pending (preamp_gain), where 1/gm takes about half of R_L / A1. The servo's fast-mode phase margin at ss with bcs passives is 59.7 degrees, 0.3 degrees short, with the smaller integrating capacitor. These three stay in signoff/pending under crossings. A dash marks a run that did not finish before this record was written.
