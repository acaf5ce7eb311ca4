# out_driver chatter on a slow release

## Failure

The faster regenerating stage (24/0.5 um pair, cross-coupled loads equal to the diodes, 45 uA tail, 64/0.5 um gain pair on 90 uA) did not finish the hold_release bench at tt within 30 minutes. Run on the whole channel to 12 us (preamplifier at half current, both degeneration zeros, the new bias_gen), out fell at 10.27 us and then toggled 451 more times in 1.7 us, a period of about 3.5 ns, while the servo took the input slowly back through the falling trip. With the cross-coupled loads 1.2 times the diodes (2.7/0.2 um) the tt and ff_hot runs of hold_release were still running after 10 minutes and were stopped. The driver as landed, on the same channel, released in 8.75, 9.30 and 8.65 us at tt, ss_cold and ff_hot (`signoff sim` of hold_release on copies of the netlists).

## Cause

With the cross-coupled loads equal to the diodes the regenerating stage has almost no hysteresis of its own (1.7 mV at the channel input at code 0, from 4 to 5 mV), so a crossing as slow as the servo's leaves the latch balanced long enough for the edges on out to kick it back through its own trip.

## Fix

The landed driver (36/0.5 um gain pair, 8/1 um regenerating pair, cross-coupled ratio 1.4) is kept, with its driver-only spread of 1.03 mV at ff_hot. The faster cut took only 0.16 ns off the 20 fC delay at ff_hot on the new channel (3.66 against 3.82 ns, schematic), and its spread gain (0.61 mV) needs a regenerating stage that keeps a few millivolts of its own hysteresis.
