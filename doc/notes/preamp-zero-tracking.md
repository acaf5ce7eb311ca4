# Preamplifier zero at ff_hot

## Failure

With the preamplifier's zero alone, the 15 ns pulse at 1.04 of the static threshold gives no edge at ff_hot at any value tried (0.3, 0.6 and 1.2 pF), at both codes 64 and 192, so pulse_window_errors stays at 2 there. At 1.2 pF tt and ss_cold give 0. The runs were `signoff sim signoff/limen.toml delay pulse_window --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 2` into /tmp/cut-preamp/cz000, cz030, cz060 and cz120.

Larger zeros were then tried on the cell as committed (XRSH 4 x 11.7 um, tails of 13 um), with a second cap_cmim beside XCZ in a copy of the netlist and the same command. The following table gives the result.

| Zero | delay_20fc_ns tt / ss_cold / ff_hot | pulse_window_errors tt / ss_cold / ff_hot | Run |
|---|---|---|---|
| 1.2 pF | 3.258 / 2.927 / 3.878 | 0 / no value / 2 | final3_sch |
| 1.8 pF | 3.007 / 2.667 / 3.669 | 0 / 2 / 2 | cz180 |
| 2.4 pF | 2.839 / 2.524 / 3.522 | 2 / 2 / 0 | cz240 |

At 1.8 pF the 0.96 pulse fires at ss_cold while ff_hot still misses the 1.04 pulse. At 2.4 pF ff_hot is right and the 0.96 pulse fires at tt and ss_cold. No fixed capacitance gives the window at all three corners, because ff_hot needs about twice the capacitance that ss_cold can take.

## Cause

A capacitor C across a degeneration R_S advances a ramp by about R_S C times the resistor share, where the share is n R_S / 2 over n R_S / 2 + 1/gm. All three factors fall at ff_hot. R_S, which is 58 % rhigh by conductance so that A1 holds, is 25 % low. The MIM capacitance is 10 % low at the bcs cap corner. The share falls from about 61 % at ss_cold to 43 % at ff_hot, because gm/I is lowest there. The first-order estimate of the advance at ss_cold is therefore 2.8 times that at ff_hot. The simulated delay gain of the 1.2 pF zero was 1.46 ns at ss_cold and 0.67 ns at ff_hot, a ratio of 2.2.

A resistor in series with the capacitor does not help, since the first-order advance does not depend on it. It only moves the zero's onset later. Putting the capacitor across only an rppd part of a series degeneration (rppd and rhigh halves in series) would bring the ratio down to about 1.5, estimated and not simulated, but the advance per picofarad falls to a quarter, so about 4.8 pF would be needed for the advance of 1.2 pF now. The rhigh part cannot move to the load either, because A1 would then follow rppd and reach the edges of its row over the corners.

## Fix

No fix within the preamplifier was found in this cut, and the row is still missed at ff_hot. A zero that tracks would have to give ff_hot about twice the advance of ss_cold, where the present one gives it less than half. The zero is kept at 1.2 pF, which lets no 0.96 pulse fire at ss_cold. The remaining lag at ff_hot comes from the later stages, whose gains are set by gm and fall at ff_hot, so it can be taken off where it arises, with the thr_stage's own zero or with those gains set by resistor ratios. The two zeros must then be tuned together against ss_cold.
