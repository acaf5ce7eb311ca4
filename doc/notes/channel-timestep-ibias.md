# Time step too small at node ibias

## Failure

In the clean-clone CI of commit bf43310 (`bash .ci/run`), two of the 400-odd channel transients stopped with "Timestep too small ... trouble with node ibias": clip_margin at ss_cold sample 16 (at 1.09 us) and threshold_range at tt (at 1.24 us, in the code-255 pass with 80 fC hits). Both gave no value, so the clip_margin and errors_255 rows were not measured and signoff ended in an error. The run before the hold time-out was added (a local `signoff run signoff/limen.toml` of 8ed40b5) had no such stop, and the clean-clone run of the previous landing had one, in clip_margin at ss_cold sample 8. The failure is repeatable: the same threshold_range run at tt stops at the same time with `signoff sim signoff/limen.toml threshold_range --corner tt --samples 0`, and a saved failing deck stops at 1.048 us every time it is run alone.

## Cause

Not isolated. Every stop falls within a few nanoseconds of the moment the probe crosses the trip and the decision regenerates, and every one names ibias, the node of the bench's 10 uA with about 26 pF of gate on it (the 14/48 um reference diode, the idac copy and the pbias copy). The likely sequence is that the regeneration drives the time step far down, and at such steps the charge of these large devices can no longer be balanced to the current tolerance at a node that only a current source feeds.

The stop is chaotic. The saved failing deck (clip_margin, ss_cold sample 3, with decoupling capacitors added to pbias and nbias) ran to the end with each of these changes alone: the 48 um devices split into four of 12 um in series, abstol of 1e-10, chgtol of 1e-12, trapezoidal integration, no rshunt, or the KLU solver. Decoupling capacitors of 20 x 20 um on pbias and nbias in bias_gen removed both stops of the CI run, but in 180 runs (`signoff sim` of clip_margin and threshold_range with 30 samples at every corner) three others stopped in the same way (clip_margin ss_cold sample 3, threshold_range tt samples 5 and 27), so they were not kept.

## Fix

None yet. The two rows stand in signoff/pending with the runs that gave no value. A change that removes the stop must be judged over every run of CI, not on the run that failed.

## Filter and bench source

bias_gen now takes the copies' gates through 50 kOhm and a 20 x 20 um cap_cmim from the ibias pin, and every channel bench feeds ibias from a source of 50 MOhm and 1 pF (benches/bias.inc). With both in place, threshold_range ran to its end at every corner and errors_255 was 0, but clip_margin at tt sample 16 still stopped at node ibias 1.06 us into its transient (`signoff sim signoff/limen.toml clip_margin threshold_range --corner tt,ff_hot`, 60 runs, one stop). The stop is rarer, not gone, and the clip_margin row stays open.
