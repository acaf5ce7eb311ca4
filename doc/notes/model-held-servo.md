# Held servo with the decision high

## 1 Failure

The first threshold deck of the model bench stepped the code with `alterparam` and `reset` inside one ngspice session. At tt, code 15 read -5.88 mV, because the output rose at 0.295 us while the probe was still in its negative lobe. The same deck run for code 15 alone read 14.39 mV. The run that failed started from an operating point with out high and the preamplifier output at +30.6 mV differential, where the servoed value is below 0.01 mV.

## 2 Cause

The hold stops the servo OTA while the decision is high and for about 1 us after it falls. A state with the decision high, the hold asserted and any baseline error above the falling trip is therefore a second DC solution of the channel, since nothing drives vc in it. The operating-point search after `reset` landed in that state. A large enough negative input (here the probe's lobe) takes the error below the falling trip, the hold then expires and the servo resumes.

The model shows the same state from power-up. With the decision high at the end of reset, the servo is frozen and out stays blanked, since the blanking is released only with the decision low. This happens at every code whose threshold lies below the error at power-up (3.7 mV at tt with vc at vdd/2, so codes 0 to 4 in the model fitted at tt) and lasts until a hit's negative lobe pulls the error below the falling trip.

## 3 Fix

Each code of `benches/model/threshold.sp` is now a separate ngspice run, and the deck prints no threshold when out starts high or rises before the probe's positive ramp.

The circuit now times the hold out. In out_driver a second ramp (0.3/16 um PMOS from pbias into a 20 x 20 um cap_cmim, emptied while decb is high) runs while the decision is high, and once it has crossed its inverter's threshold the discharge of the hold capacitor is cut off, so the hold ends about 1.1 us later even when the decision stays high. In DC the hold is therefore always released, and the second solution is gone. The time-out must outlast the 3.4 us for which the hysteresis bench keeps the decision high. A first size (0.3/8 um) held for 3.35 us at ff_hot and was lengthened. The model carries the same time-out (HOLD_TIMEOUT_S, 5.1 us from the rise, taken from the hold_release bench at tt and not fitted per corner).

The hold_release bench steps the input by 20 mV above the code-12 trip and times out's fall. With the time-out the hold lasts 6.20, 6.76 and 5.73 us and out falls 9.18, 9.69 and 9.16 us after the step at tt, ss_cold and ff_hot (`signoff sim signoff/limen.toml hold_release --corner CORNER --samples 0`). Without it, out stayed high to the end of the run at tt. hys_top_mv was unchanged within 0.01 mV at every corner, and the channel bench at tt gave errors = 0 and acquire_us = 8.1. The model's low_code scenario now ends with a baseline of 0.000 mV at 100 us.

## 4 Commands

The transistor case was seen with the earlier deck (codes 15, 16, 64 and 192 in one session under `alterparam code = $code` and `reset`) at tt. The model case is reproduced by the low-code run of the model testbench:

```
iverilog -g2012 -o build/dev/limen_model_tb.vvp model/limen_model.sv model/limen_model_tb.sv
vvp -n build/dev/limen_model_tb.vvp +scenario=low_code +out=build/dev/model_low_code.dat
```

It prints the baseline at 100 us and whether the decision is still high. With the default parameters, which start from 6 mV, it gives 5.13 mV with the decision high, where a working servo would be within 0.3 mV of zero.
