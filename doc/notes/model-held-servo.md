# Held servo with the decision high

## 1 Failure

The first threshold deck of the model bench stepped the code with `alterparam` and `reset` inside one ngspice session. At tt, code 15 read -5.88 mV, because the output rose at 0.295 us while the probe was still in its negative lobe. The same deck run for code 15 alone read 14.39 mV. The run that failed started from an operating point with out high and the preamplifier output at +30.6 mV differential, where the servoed value is below 0.01 mV.

## 2 Cause

The hold stops the servo OTA while the decision is high and for about 1 us after it falls. A state with the decision high, the hold asserted and any baseline error above the falling trip is therefore a second DC solution of the channel, since nothing drives vc in it. The operating-point search after `reset` landed in that state. A large enough negative input (here the probe's lobe) takes the error below the falling trip, the hold then expires and the servo resumes.

The model shows the same state from power-up. With the decision high at the end of reset, the servo is frozen and out stays blanked, since the blanking is released only with the decision low. This happens at every code whose threshold lies below the error at power-up (3.7 mV at tt with vc at vdd/2, so codes 0 to 4 in the model fitted at tt) and lasts until a hit's negative lobe pulls the error below the falling trip.

## 3 Fix

Each code of `benches/model/threshold.sp` is now a separate ngspice run, and the deck prints no threshold when out starts high or rises before the probe's positive ramp. The power-up case at low codes is not fixed in the circuit. A time-out on the hold, or the hold gated off during acquisition, would remove it.

## 4 Commands

The transistor case was seen with the earlier deck (codes 15, 16, 64 and 192 in one session under `alterparam code = $code` and `reset`) at tt. The model case is reproduced by the low-code run of the model testbench:

```
iverilog -g2012 -o build/dev/limen_model_tb.vvp model/limen_model.sv model/limen_model_tb.sv
vvp -n build/dev/limen_model_tb.vvp +scenario=low_code +out=build/dev/model_low_code.dat
```

It prints the baseline at 100 us and whether the decision is still high. With the default parameters, which start from 6 mV, it gives 5.13 mV with the decision high, where a working servo would be within 0.3 mV of zero.
