# Unknown model output in the logic testbench

## Failure

`python3 -m measure.logic` printed failures = 7 with the model as it stood at the time. Every logic check passed, but out of limen_model stayed X through the pulse checks, so the 40 fC pulse gave no rising edge.

## Cause

The model marks its inputs unknown with $isunknown on a concatenation of thr_t, thr_b, hys and acq. Icarus 13 returns 1 for such a concatenation even when every bit is 0 or 1, while $isunknown of each vector alone returns 0, so the model held out at X.

## Fix

The model now tests the concatenation with a reduction XOR compared against X (`(^{...}) === 1'bx`). With that form the bench printed failures = 0. The logic testbench counts only clean 0-to-1 transitions of out, so an X output fails the pulse checks instead of passing them.
