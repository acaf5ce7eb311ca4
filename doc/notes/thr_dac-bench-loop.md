# DAC bench loop and false operating points

## Failure

The first dac bench closed the trip loop with two unbounded VCVS of gain 5e4. Every code gave a trip near -15.7 V at the stage input, with the figures still printed. The bench was `signoff sim build/dev/thr.toml dacdev --corner tt`.

## Cause

The operating point needs gmin stepping at every code (it does so with the loop open as well), and with an unbounded amplifier the stepping settled at a solution with the stage inputs far outside the rails.

## Fix

The bench amplifier is a B source bounded to +-0.6 V differential by a tanh, which leaves about 20 uV of o2p - o2n at the code-255 trip. The bench also counts the converged points and prints no figure unless all 256 converged and the fitted LSB is positive.
