# Power at the typical corner

## Failure

The power bench gave 665 uW at tt with the core extracted (`signoff sim signoff/limen.toml power --corner tt --samples 0`) against the specification's 650 uW. A copy of the channel with a zero-volt source in each block's supply split the 554 uA from vdd as follows.

| Block | Current (uA) | Budget (uA) |
|---|---|---|
| preamp | 238.5 | 250 |
| thr_dac, with its 10 uA reference and 10 uA copy | 89.5 | 79 |
| thr_stage, hysteresis code 15 | 76.0 | 72 |
| out_driver | 111.6 | 80 |
| bias_gen | 19.7 | 30 with servo_ota |
| servo_ota | 3.5 | |
| bench bias current and spare output | 15 | |

## Cause

The out_driver's regenerating stage and its single-ended sink were sized at 40 uA and 20 uA for speed, so the driver stood 31 uA over its line of the power budget.

## Fix

The regenerating tail is 30 uA and the single-ended sink 15 uA, with the mirror ratio of the output kept. At tt the channel then draws 647.8 uW. The cost is 0.10 ns of delay at 20 fC (4.06 to 4.16 ns at tt, 4.24 to 4.33 ns at ss_cold, extracted core, delay bench), about 1 mV more hysteresis (hys_top 22.5 to 23.4 mV, hys_zero 3.4 to 4.4 mV at tt), and no rise of the out_driver's line in the spread (1.03 mV sigma at ff_hot over 30 samples with only out_driver mismatch, `make spread GROUP=out_driver CORNER=ff_hot`, against 1.11 mV before). The delay row misses with or without this change. In the next whole signoff run the threshold spread was 1.25, 1.17 and 1.45 mV at tt, ss_cold and ff_hot, against 1.22, 1.13 and 1.44 mV before.

Two other savings were weighed and not taken. Halving the nbias and pbias chains of bias_gen (7.5 uA) needs diodes of the same current density, which either halves their area, and bias_gen's spread line is already 0.4 to 0.5 mV against 0.15 mV, or changes their length against the mirrors at L = 1 um. Halving the DAC's reference copy (5 uA) halves the area of the NMOS reference that is common to every sink.
