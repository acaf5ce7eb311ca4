# CI time

`bash .ci/run` in a clean clone with an empty HOME took 20 min 29 s of wall time and 144 min of CPU time on this 8-core machine, with the first-cut channel, and ended SIGNOFF OPEN with exit 0. An earlier whole `signoff run signoff/limen.toml` took 22 min 44 s and 154 CPU-minutes. The run holds 93 threshold runs (30 mismatch samples at three corners and the three corners alone), 93 dac sweeps, three channel runs and the short benches. The longest single run is the channel bench, about 5 min 40 s of CPU at tt (33 us of transient with the Icarus co-simulation). The dac sweep takes about 90 s at tt and about 40 s at ss_cold and ff_hot, so it is the largest share of the CPU time. On a 2-core machine the same run would take about 80 minutes, inside CI's 120 minutes but well beyond the 30 minutes aimed at, so the dac sweep and the threshold probe are the first benches to shorten.
