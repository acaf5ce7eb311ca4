# thr_stage pair headroom at code 255

## Failure

At ff_hot and code 255 the high-side pair device has 6.4 mV between its VDS (148 mV) and its VDSS (141 mV). The bench was `signoff sim build/dev/thrE.toml stageprobe --corner ff_hot --samples 0`, a copy of benches/thr_stage.sp that prints the pair's operating point.

## Cause

Two effects add up. The DAC's NMOS halves sink about 16 % more than its PMOS halves deliver at every code (92.2 uA against 79.4 uA at code 255, ff_hot). The difference is drawn through the pair, so the pair carries 71.7 uA at code 255 against a tail of 59.0 uA, and the loads drop 0.173 V instead of 0.155 V. The rest is the stage's own trade: with gm/I fixed by the pair, A2 = R_L / (R_T + 1/gm) equals the load drop divided by (I R_T + I/gm), so each millivolt of drop that is given back to the pair costs gain in proportion.

## Fix

Not yet made. Matching the NMOS copy of the DAC reference to the PMOS one would return about 18 mV at ff_hot at no cost in gain, and needs the reference rescaled to keep 90 mV at code 64. The remaining 30 mV cannot be taken from the load drop without A2 falling to about 1.0 at ff_hot.

## Outcome

With the DAC halves matched by static sink cascodes and the PMOS load sources carrying part of each side's current, the pair keeps 51 mV of margin at code 255 at ff_hot (40 mV at hysteresis code 15), and the loads drop 142 mV (154 mV at hysteresis code 15). The figures come from benches/thr_stage.sp on the schematic.
