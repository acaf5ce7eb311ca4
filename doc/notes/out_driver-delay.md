# out_driver: delay of the first cut

## 1 Failure

The driver alone takes 1.7 to 1.8 ns from the input differential crossing zero to out rising, against about 1 ns intended for the gain stage, the regenerating stage and the gates together. The figures below are from `signoff sim build/dev/out_driver.toml out_driver --corner CORNER` with benches/out_driver.sp, and are listed in the following table.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| a3 | 2.24 | 2.68 | 1.79 |
| delay_ns (25 mV/ns) | 1.74 | 1.77 | 1.78 |
| delay_fast_ns (75 mV/ns) | 1.48 | 1.56 | 1.47 |
| trip_mv | 0.20 | -0.35 | 0.73 |
| hys_mv | 1.07 | 0.85 | 1.90 |
| hold_ns | 297 | 350 | 261 |
| blank_ok | 1 | 1 | 1 |
| idd_ua | 113 | 108 | 116 |

## 2 Cause

A transient printout of the internal nodes at tt (25 mV/ns ramp) splits the delay as follows.

| Step | Time |
|---|---|
| gain-stage output lag, 4 kOhm against about 115 fF | 0.47 ns |
| regenerating stage, from its input crossing zero to its latch nodes crossing | 0.6 to 0.8 ns |
| single-ended node, decb and the output NOR into 30 fF | 0.3 ns |

The gain-stage node carries more than the 0.1 pF of the budget. The 8 um^2 pair of the regenerating stage alone gives about 43 fF (the kit's Cgg is about 5.4 fF/um^2 in weak inversion), and its Cgd is multiplied by the gain to the latch nodes. A 4 um^2 pair saved only 40 ps, so the Miller part and the gain stage's own drains dominate.

The regenerating stage is slow because a light positive feedback regenerates slowly. The latch nodes swing about 0.5 V, and the weak-inversion pair needs some 50 mV at its input before it steers most of its tail. A cross-coupled ratio of 1.5 regenerates harder but gives 10 mV of hysteresis at the driver input, so the ratio was kept at 1.4 (2.4 mV at the stage input, against about 6 mV intended).

## 3 Choices and open levers

The regenerating stage's tail was raised from 15 uA to 40 uA, which took the delay from 1.9 to 1.6 ns and the static current to 113 uA, over the 80 uA of the budget. The gain stage has 4 kOhm loads, because 5 kOhm added about 0.2 ns of lag, and the kit's gm/I of 19 /V at ff_hot then gives a gain of 1.8 there instead of 3.

The levers not yet tried are neutralising capacitors on the regenerating pair (to remove its Miller part from the gain-stage node), a lower swing on the latch nodes (clamped loads), and taking the single-ended output from both latch nodes so that the sink does not delay the rising edge.
