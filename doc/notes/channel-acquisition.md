# Channel acquisition from power-up

## Failure

The first whole-channel run (`signoff sim signoff/limen.toml channel --corner tt --samples 0`) counted no errors but gave acquire_us = 30.6 us against 20 us. The input-referred baseline, sampled before each hit, stayed at 25.7 mV through the fast and 3 us phases and only moved during the medium phase, so normal mode began 8.5 mV off.

## Cause

The servo's speed-control ramps were 2.2 MOhm of rhigh into 4 pF, a time constant of 8.8 us. The fast and 3 us phases last 3 us each, so the fast speeds never came fully on.

## Fix

The ramps became 220 kOhm into 4 pF (handover_us = 2.36 us at tt from benches/servo_ota.sp, still above the 1 us that the hand-over cases need). The next run converged to -0.03 mV within 2.5 us of fast mode, which shows that the speed now works. It then moved to -3.2 mV in the 3 us phase and to -11.4 mV at the change to medium, and ended acquisition 4.2 mV off. Each speed settles at its own equilibrium, because the output groups that each speed switches in are not matched to each other. That is a servo_ota design fault still open in signoff/pending under startup_acquire.

## Operating point of the channel benches

The same runs showed that the channel's operating point needs ngspice's transient fallback at some mismatch samples, which leaves the servo unsettled. Every bench that starts from an operating point now sets `rshunt=1e12`, a 1 TOhm shunt on every node, which is about a thousand times the OTA's output resistance. The failing tt sample then converged by gmin stepping. The channel bench itself starts from a supply ramp, and its post script takes the operating point from a copy of the deck with the logic outputs held at their values after acquisition, because the Icarus co-simulation can run only once in an ngspice session.
