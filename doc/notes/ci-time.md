# CI time

`bash .ci/run` in a clean clone with an empty HOME took 20 min 29 s of wall time and 144 min of CPU time on this 8-core machine, with the first-cut channel, and ended SIGNOFF OPEN with exit 0. An earlier whole `signoff run signoff/limen.toml` took 22 min 44 s and 154 CPU-minutes. The run holds 93 threshold runs (30 mismatch samples at three corners and the three corners alone), 93 dac sweeps, three channel runs and the short benches. The longest single run is the channel bench, about 5 min 40 s of CPU at tt (33 us of transient with the Icarus co-simulation). The dac sweep takes about 90 s at tt and about 40 s at ss_cold and ff_hot, so it is the largest share of the CPU time. On a 2-core machine the same run would take about 80 minutes, inside CI's 120 minutes but well beyond the 30 minutes aimed at, so the dac sweep and the threshold probe are the first benches to shorten.

## Drawn core

Once thr_stage was simulated from its extraction, the dac sweep, which drives thr_stage through a .dc sweep of 12,750 points, slowed from 90 s to about 30 min a run at tt. The extraction leaves nodes that only capacitors touch, and the sweep had no DC path for them. With a 1 TOhm shunt on every node (option rshunt, as the transient benches already had) one run at tt took 2 min (`signoff sim signoff/limen.toml dac --corner tt --samples 0`). The clean-clone CI of that landing (`bash .ci/run`, empty HOME) took 37 min 59 s of wall time and 289 CPU-minutes. Most dac samples took 2 to 5 min, but tt sample 7 had not finished after 30 min and gave no value, so the dac row's 93 sweeps again set the wall time. That run ended SIGNOFF FAIL on that time-out and on one clip_margin sample that stopped with a time step too small, both since listed in signoff/pending; it was not repeated. The threshold, delay and hysteresis benches became shorter with the 0.7 us probe. The next step is a dac deck that finds each code's trip from fewer sweep points, or a sweep of only the codes around each carry.

## DAC sweep without gmin fall-backs

With 50 points per code the sweep on the extracted thr_stage fell back to gmin stepping 39 times at tt alone, and up to 89 times in some mismatch samples, which took 10 to over 30 minutes a run. With 100 points per code (12 mV of line a step) and the KLU solver, the nominal run at tt falls back once, for its first point, and takes 2 min 5 s (`signoff sim signoff/limen.toml dac --corner tt --samples 0`), against 1 min 56 s before. The first seven mismatch samples at tt (`--samples 7 -j 2`), among them the sample that had timed out, each fell back once and finished in about 2 minutes, with |DNL| at most 0.197 LSB and no reversal. A sweep that ramps the lines fast outside the switches' transition region fell back 120 times and was dropped. A transient sweep of the codes with an integrating trip loop needed reltol 1e-5 to agree with the operating points within 40 uV, took 2 min 52 s, and stopped with a time step too small at node ibias when its maximum step was raised. It was dropped too.

## Model, logic, flow and mode-change cases

The clean-clone CI of commit 639f31a (`bash .ci/run`, empty HOME, the shared folder read-only beside the clone) took 35 min 23 s of wall time and 245 CPU-minutes on this 8-core machine, and ended SIGNOFF OPEN on limen.toml with SIGNOFF PASS on preamp.toml and thr_stage.toml, exit 0. The signoff run of limen.toml took 31 min of it (spec 1,860 s, faults 238 s). It holds the model bench at three corners (about 3 CPU-minutes each), the two mode-change case benches at three corners (5 to 7 CPU-minutes each), the logic and flow benches (about 2 minutes together) and the servo capacitor fault, which reruns the model bench at every corner. The dac sweeps, now free of gmin fall-backs, are no longer the run that sets the wall time. The run is still 5 minutes over the 30 minutes aimed at.

The clean-clone CI of ca21192 (`bash .ci/run` with an empty HOME) took 56 min 13 s and ended in SIGNOFF FAIL for limen, so `make check` stopped before the preamp and thr_stage configurations. The dac bench alone held every core for about 20 minutes, because the cascoded DAC takes about 69, 114 and 144 s a run at tt, ss_cold and ff_hot. Nine rows failed, each now listed in signoff/pending. The two drawn cells' configurations were then run alone on the same clone.

The clean-clone CI of 93c6694 (`bash .ci/run` with an empty HOME, the shared folder read-only beside the clone) took 61 min 0 s and exited 0: SIGNOFF OPEN for limen, with every failing item in signoff/pending, and SIGNOFF PASS for preamp and thr_stage. The signoff run of limen.toml took about 60 min of it (spec 3,271 s, faults 359 s). The clean-clone CI of 68ac16e, with the same circuits and benches, took 52 min 21 s (spec 2,809 s, faults 302 s) and gave the same figures.
