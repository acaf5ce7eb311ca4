# DAC bench run time and the code sweep

## Failure

The dac bench with one `op` per code took 4 min 18 s at tt (`signoff sim build/dev/thrE.toml dacold --corner tt --samples 0`), because every operating point needed gmin stepping. A `.dc` sweep of a code voltage in steps of one code was slower still (8 min 47 s), because Newton failed at 252 of the 256 points and each of them fell back to gmin stepping.

## Cause

Newton from the previous point converges only for small steps of the code lines. A probe over the first 20 codes with the trip loop closed failed at 10 of 400 points with steps of 0.05 code (60 mV of line) and at none of 1000 points with steps of 0.02 code (24 mV). With the loop open the failures stayed, so they come from the DAC cells switching and not from the bounded bench amplifier.

## Fix

Every code line ramps linearly across the code interval before the one where it changes, and the sweep runs in steps of 0.02 code. The trip is read at every 50th point. The bench now takes 1 min 31 s at tt. The first operating point still needs source stepping and 32 points still fall back to gmin stepping, which is most of the remaining time. Its figures agree with the `op` version within 3e-5 LSB for the DNL and 5 uV for the trips (0.0535 LSB, 1.342 LSB, 91.06 mV and 357.87 mV at tt).
