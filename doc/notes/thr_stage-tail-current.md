# thr_stage tail current

## Failure

The tail mirror drawn as W = 12 um, L = 1 um (six times the 2/1 nbias diode) carried 76 uA at tt instead of 60 uA. The load drop rose to 0.22 V and the pair's drain-source margin at code 255 fell to 48 mV. The bench was `signoff sim build/dev/thr.toml stagedev --corner tt` with benches/thr_stage.sp.

## Cause

The tail's drain (itail) sits near 0.65 V at tt while the nbias diode sits near 0.45 V, and an L = 1 um device gains about 25 % over that difference in VDS.

## Fix

The tail was cut to W = 9.5 um. The same bench then gave 57.9 uA at tt, 56.2 uA at ss_cold and 58.9 uA at ff_hot, and a pair margin of 87 mV at tt.
