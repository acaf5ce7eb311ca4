# No operating point at codes 15 and 16 at ss_cold

## 1 Failure

The model bench stopped at ss_cold with "threshold_15: the operating point failed and became a transient one". Gmin stepping and source stepping both failed at codes 15 and 16. At code 16 the transient operating point also failed with "timestep too small", so the run left no transient at all. Codes 31, 32, 64 and 192 converged directly at the same corner, as did codes 15 and 16 at tt.

## 2 Cause

The cause was not isolated. At both codes the trip lies within 15 mV of the servoed input, so the held-servo solution described in doc/notes/model-held-servo.md is a possible attractor for the stepping methods.

## 3 Fix

The segment boundary of the threshold fit is taken at codes 31 and 32 instead. A transient operating point is now accepted in the threshold, delay and hysteresis decks only when the run starts with out low and the preamplifier's differential output within 2 mV of zero, and the servo deck still requires a true operating point.

## 4 Command

```
signoff sim build/dev/model.toml model --corner ss_cold --samples 0 -j 1 --out build/dev/model_ss_cold
```

build/dev/model.toml adds the model bench to the cells and layouts of signoff/limen.toml, and measure/model.py held THRESHOLD_CODES = [15, 16, 64, 192] at the time.
