# bias_gen pbias diode and the servo null at ss_cold

## Failure

With the pbias diode and its copies at L = 4 um (8/4, 16/4 and 8/4 um), the channel's operating point at ss_cold with the core extracted left 21.9 mV across the preamplifier output at code 64, where the servo holds it within microvolts at the other corners. The delay bench then read a code-64 threshold of 48.7 mV at ss_cold against 61.3 mV in the threshold bench, and the clip_margin bench refused 3 of its 30 ss_cold samples (13, 15 and 25) at its start check (`signoff sim signoff/limen.toml clip_margin threshold_range --corner tt,ss_cold,ff_hot`). Without rshunt the nominal operating point nulled, but sample 13 kept 27 mV with every option tried.

## Cause

Not isolated. With the same netlist and only the three PMOS devices back at 2/1, 4/1 and 2/1 um (the reference filter kept), sample 13 nulled to 0.01 mV. The longer diode lowers pbias by its larger VGS, which moves every PMOS mirror of the servo OTA at ss_cold, and the operating point then settles in a state where the loop does not close.

## Fix

The three PMOS devices are back at their landed sizes, so the bias_gen spread line stays near its landed 0.39 mV at ff_hot. A larger pbias diode must keep its VGS, with W and L scaled together from the 2/1 um unit.
