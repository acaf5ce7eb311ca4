# Preamplifier gain over corners

## Failure

The first preamplifier (pair W = 20 um, L = 0.5 um, degeneration 0.8 kOhm, loads 2.8 kOhm) gave A1 = 2.05 at tt, 2.31 at ss_cold and 1.77 at ff_hot from `signoff sim signoff/limen.toml preamp --corner CORNER`, outside 10 % of its target. Its load drop of 333 mV also left no room for the revised plan's clip margin at 1.08 V.

## Cause

The pair's 2/gm was about 70 % of the degeneration, so gm set the gain and gm moves with process and temperature.

## Fix

The revised plan lowers A1 to 1.5. The pair was widened to W = 40 um (gm/I near 13 /V at 120 uA), the loads became 2.0 kOhm and the degeneration 1.2 kOhm, so R_S/2 is about 45 % of R_L / A1 and 1/gm the rest. The same bench (now `benches/preamp.sp` with bias_gen) gives A1 = 1.52, 1.665 and 1.353 at tt, ss_cold and ff_hot, so ss_cold lies just outside the project row of 1.35 to 1.65, which stays in signoff/pending. The gain is still about half set by gm, but the input-referred threshold 2 n I_thr R_T / A1 tracks it, because the resistor corner that raises A1 at ss_cold (wcs) raises R_T by the same 10 %.
