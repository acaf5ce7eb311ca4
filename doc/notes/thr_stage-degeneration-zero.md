# thr_stage degeneration zero over the corners

## 1 Design

A cap_cmim (CDEG) between isp and isn puts a zero in the stage at the degeneration's time constant. Its advance takes delay off a ramp while the DC trip, and with it the threshold law, stays where it was. It is 0.65 pF (20.8 um square), placed over the pair in the layout, with its top plate on isp.

## 2 Sweep

The capacitor was swept with the load sources and the matched DAC in place and the preamplifier without a zero of its own. Each value ran the delay and pulse_window benches at the three corners on the schematic of every cell (`signoff sim build/dev/var.toml delay pulse_window -D set=cNNN --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 2`, where build/cNNN holds the netlists with that capacitor). The following table gives the 20 fC delay, the walk and the pulse_window errors at tt, ss_cold and ff_hot.

| CDEG | delay_20fc_ns | walk_ns | pulse_window_errors | Failing pulses |
|---|---|---|---|---|
| 0.25 pF | 4.19, 4.11, 4.52 | 0.61, 0.48, 0.80 | 0, 0, 2 | 1.04 missed at ff_hot, codes 64 and 192 |
| 0.5 pF | 3.77, 3.61, 4.18 | 0.42, 0.21, 0.65 | 0, 0, 1 | 1.04 missed at ff_hot, code 64 |
| 0.65 pF | 3.58, 3.38, 4.01 | 0.31, 0.07, 0.57 | 0, 0, 0 | none |
| 0.8 pF | 3.42, 3.21, 3.87 | 0.20, -0.04, 0.48 | 0, 2, 0 | 0.96 fired at ss_cold, codes 64 and 192 |

The static threshold was 57.4 to 57.6 mV at tt, 60.2 to 60.5 mV at ss_cold and 54.8 to 54.9 mV at ff_hot for every value. The first cut's stage without a zero gave 3.94 ns at ss_cold in the same bench.

## 3 Result

Only 0.65 pF keeps the pulse window at every corner, and with little margin on either side, because the lag is largest at ff_hot where the degeneration is lowest and a fixed R C does not follow it. The delay row is still missed at every corner on the schematic. ff_hot is the slowest corner at every value, 0.6 ns above tt. The longer loads cost about as much delay as the zero buys at 0.25 pF.

A zero that follows the corner would need a time constant that rises at ff_hot. Both kit resistors fall at the bcs corner, so a series resistor of either kind moves the wrong way. The lag itself can be made to vary less with stage gains set by resistor ratios. With the preamplifier and thr_stage extracted (`signoff sim signoff/limen.toml delay pulse_window --corner tt,ss_cold,ff_hot --samples 0 -j 2`), 0.65 pF gives a 20 fC delay of 3.89, 3.80 and 4.28 ns, a walk of 0.34, 0.11 and 0.61 ns and no pulse_window error at tt, ss_cold and ff_hot. The first cut's core gave 4.16, 4.33 and 4.30 ns extracted.

The preamplifier's own zero, when it lands, changes the lag in front of this stage, so the two capacitors must be chosen together from a sweep like the one above.
