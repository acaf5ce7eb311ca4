# Preamplifier gain over corners

## Failure

The first preamplifier cut (main pair W = 20 um, L = 0.5 um, 80 uA split tails) gave A1 = 1.60 and a load drop of 384 mV at tt, against 2.0 and 330 mV. The bench is `signoff sim signoff/limen.toml preamp` at each corner.

## Cause

The loads carry about 117 uA each at tt rather than the planned 100 uA, and the pair's 2/gm (about 2.1 kOhm) was left out of the degeneration sum.

## Fix

The loads were cut to 2.8 kOhm and the degeneration to 0.8 kOhm. The same bench then gave A1 = 2.05, 333 mV and 566 mV of differential swing at tt. It still gave A1 = 2.31 at ss_cold and 1.77 at ff_hot, outside 10 %, because 2/gm is now most of the degeneration. A wider pair or a larger degeneration with larger loads is the next step. The row preamp_gain stays in signoff/pending until then.
