# servo_ota normal-mode offset

## 1 Failure

The code-64 threshold spread was 2.8 to 8.3 mV sigma over 30 samples against 1.0 mV. A mismatch run with only the servo OTA's devices varied (`make spread GROUP=servo_ota CORNER=ss_cold`) gave 1.09 mV sigma at the input and 1.76 mV sigma at the preamplifier output, against a budget line of 0.2 mV at the input.

## 2 Cause

In normal mode the output current was one unit of a 48-unit bank (a 4/2 um PMOS copy and a 0.2/18 um NMOS copy carrying about 10 nA). The offset that such a branch leaves at the OTA input is its current mismatch divided by the pair's gm/I, whatever the division ratio, so the small output units set the offset at about their own VT mismatch (1 to 3 mV). A divided output that meets the budget would need banks of several thousand um^2.

## 3 Fix

The division is gone. In every speed the full copies of both sides drive vc, and the speed is set by the tail current alone: 1 uA in normal mode and 4 uA in the three acquisition codes, ramped by the existing 2 us RC on sor. The pair is 120/6 um (720 um^2) and the mirror banks are 96 PMOS units of 4/2 um and 48 NMOS units of 0.2/36 um, so the NMOS bank stays near 0.16 V of VGS at ff_hot. The normal-mode time constant is now about 3.5 us instead of 0.27 ms. That is still over 200 times the shaper's peaking time, so a zero-area pulse below threshold leaves no lasting baseline change, and the hold covers every hit above threshold. The input isolation is 50 kOhm of rhigh a side, because 100 kOhm into the larger pair put a pole near the fast-mode crossover.

Because the servo now follows a slow probe, the threshold, delay and hysteresis benches ramp their probes at 0.2 mV/ns (0.7 us in all) instead of 20 mV/us. The falling ramp of the hysteresis benches stays at 20 mV/us because the hold keeps the servo still while the decision is high.

## 4 Hold and hand-over

The faster OTA made three parts of the old hold and hand-over too coarse, each seen in the channel bench (`signoff sim` of channel on netlist copies, tt unless stated).

The 270 ns hold was shorter than a clipped hit as the OTA sees it through its 50 kOhm input filter, so part of every hit reached vc and the baseline moved by 0.2 to 0.9 mV after each one (acquire_us 30.6). The hold capacitor in out_driver is now 28.4 um a side, about 1.1 us of hold. A 20 um capacitor still left 0.3 mV.

Freezing the copies' gates alone froze whatever current the OTA gave at the leading edge. With a slow probe that current is large, so vc slewed while the decision was high and the hysteresis benches read 25.8 mV at code 15 and 5.7 mV at code 0. Steering alone (the copies' shared drain switched from vc into vb, a follower of vc) let the mirrors' swing during a hit reach vc after the hold, and the baseline then settled 0.4 to 0.8 mV off. Both together are kept: the copies' gates are frozen and their current goes into vb during the hold.

The tail steps from 4 to 1 uA at the hand-over to normal mode, and the sink copy follows it through the fold later than the source copy. A 13 kOhm lag on the source gate left a 4.2 mV kick at the input. 220 kOhm brought it to 0.28 mV but cost the fast loop 15 degrees of phase margin, so the 220 kOhm lag is shorted by a PMOS switch in the three acquisition codes. The integrating capacitor is split into 5 pF to each rail, so vc powers up near vdd/2, close to vref, instead of at 0 V, which took the first 4 us of acquisition at ss_cold. The acquisition phases of disc_ctrl are 120, 40 and 40 cycles, because codes 10 and 01 now select the same speed as 11.

## 5 Results

The following table gives `signoff sim` figures of servo_loop and the channel bench on the schematic with this cut.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_slow_deg | 75.4 | 73.1 | 77.9 |
| pm_fast_deg | 71.6 | 66.2 | 74.1 |
| dc_gain_db | 65.1 | 68.2 | 52.0 |
| residual_00_mv | 0.003 | 0.000 | 0.050 |
| channel errors | 0 | 0 | 0 |
| acquire_us | 8.1 | 13.1 | 15.6 |
| baseline_mv | 0.043 | 0.054 | 0.024 |
| hys_top_mv | 22.5 | 22.3 | 23.6 |
| hys_zero_mv | 3.4 | 3.0 | 4.1 |

The servo-only mismatch runs are listed in doc/spread.md.
