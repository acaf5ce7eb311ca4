# out_driver: slow regeneration and the gain pair's offset

## 1 Failure

With the landed driver the whole channel took 3.87, 3.94 and 4.05 ns at 20 fC at tt, ss_cold and ff_hot (schematic of every cell, no degeneration zeros), and the driver-only spread at ff_hot was 1.03 mV. The node delay study put 1.65 to 1.79 ns between the gain-stage output and out.

## 2 Cause

A transient printout of the block bench at tt (25 mV/ns ramp) showed that the regenerating stage did not regenerate. At rest one latch node sits within 30 mV of vdd, because its cross-coupled load is held in triode by the other node. With the loads at 1.4 times the diodes, that node only leaves the rail once its side carries 1.4 times the other side's current, and it then falls at the rate of the pair's excess current. The latch nodes crossed 1.0 to 1.3 ns after the gain-stage output crossed zero, with the gain node already 70 mV past its trip. A tail of 60 uA with the loads scaled with it was slower, since the 8/1 um pair moved toward strong inversion and needed more input to steer.

Mismatch on a few devices at a time (30 samples at ff_hot, `make spread GROUP=out_driver PATTERN=...`) showed that the gain pair, not the regenerating stage, was the largest line. The 18 um^2 pair gave 0.84 mV of the 0.96 mV of the driver once the regenerating stage had been sped up.

## 3 Fix

The following table lists the changes, each measured on the block bench and then on the channel.

| Device | Before | After | Effect |
|---|---|---|---|
| MDP, MDN | 8/1 um | 24/0.5 um | regeneration 0.2 to 0.35 ns earlier, hysteresis of the stage from 5 to 1 mV |
| MXA, MXB | 2.1/0.2 um | 2.25/0.2 um | equal to the diodes, regeneration a further 0.25 to 0.3 ns earlier |
| MLA, MLB, MDT | 1.5/0.2 um, 30 uA | 2.25/0.2 um, 45 uA | 0.05 to 0.1 ns less from the gain node to out |
| MO, MOS | 3/0.2 um, 15 uA | 6.75/0.2 um, 22.5 uA | single rises once a sixth of the tail has moved, 0.15 to 0.25 ns earlier |
| MGP, MGN | 36/0.5 um | 64/0.5 um | gain pair line from 0.84 to 0.63 mV |
| CNP, CNN | 6 um square | 8 um square | neutralise the larger pair |
| MGT, RC | 60 uA, 3.2 k | 90 uA, 1.3 k | A3 from 2.0 to 2.7 at ff_hot at the same output level and load |

The early trip of single shifts the driver's trip by 1 to 4 mV at its input (0.5 to 2 mV at the channel input), which the threshold rows absorb. A higher cross-coupled ratio (1.8) was slower again, and a single-ended stage fed from both latch nodes through a mirror added 28 uA and no speed.

## 4 Result

The kept cut takes 3.72, 3.80 and 3.82 ns at 20 fC at tt, ss_cold and ff_hot (schematic of every cell), and its driver-only spread at ff_hot is 0.61 mV. Its block bench draws 153 uA at tt against 96 uA before.

This cut was not kept, because it chatters on a slow release (doc/notes/out_driver-release-chatter.md).
