# Channel acquisition from power-up

## Failure

The first whole-channel run (`signoff sim signoff/limen.toml channel --corner tt --samples 0`) counted no errors but gave acquire_us = 30.6 us against 20 us. The input-referred baseline, sampled before each hit, stayed at 25.7 mV through the fast and 3 us phases and only moved during the medium phase, so normal mode began 8.5 mV off.

## Cause

The servo's speed-control ramps were 2.2 MOhm of rhigh into 4 pF, a time constant of 8.8 us. The fast and 3 us phases last 3 us each, so the fast speeds never came fully on.

## Fix

The ramps became 220 kOhm into 4 pF (handover_us = 2.36 us at tt from benches/servo_ota.sp, still above the 1 us that the hand-over cases need). The next run converged to -0.03 mV within 2.5 us of fast mode, which shows that the speed now works. It then moved to -3.2 mV in the 3 us phase and to -11.4 mV at the change to medium, and ended acquisition 4.2 mV off. A run with no hits at all showed the same steps, so they came from the hand-overs themselves. Each output group's source and sink halves were switched by separate devices on slow ramps, so for a few hundred nanoseconds one half reached vc without the other (doc/notes/servo_ota-handover-kicks.md). With one drain per group, idle drains held at vc by a follower and one ramp per group, the channel bench gave acquire_us = 3.1 us and a final baseline of 0.036 mV at tt (`signoff sim signoff/limen.toml channel --corner tt --samples 0`).

## Operating point of the channel benches

The same runs showed that the channel's operating point needs ngspice's transient fallback at some mismatch samples, which leaves the servo unsettled. Every bench that starts from an operating point now sets `rshunt=1e12`, a 1 TOhm shunt on every node, which is about a thousand times the OTA's output resistance. The failing tt sample then converged by gmin stepping. The channel bench itself starts from a supply ramp, and its post script takes the operating point from a copy of the deck with the logic outputs held at their values after acquisition, because the Icarus co-simulation can run only once in an ngspice session.

## Hysteresis bench

The first hysteresis bench ran codes 15 and 0 in one ngspice session, with `alterparam` and `reset` between them. In the clean-clone CI run the second run gave no hysteresis at ff_hot (-0.0006 mV at code 15), while the same run at tt and ss_cold gave 18 mV. The two codes are now separate benches (hysteresis and hysteresis_zero), each from its own operating point, which gave 18.65, 18.10 and 20.44 mV at code 15 and -0.02, -0.26 and -0.03 mV at code 0 at tt, ss_cold and ff_hot.
