# Threshold DAC scale and the pair's slope factor

## Failure

With the DAC reference at 32 units (312 nA a unit from the 10 uA of idac) the trip at code 64 was 104.5 mV at the stage input and 409.6 mV at code 255, against 90 mV and 359 mV. The bench was `signoff sim build/dev/thr.toml dacdev --corner tt` with benches/dac.sp.

## Cause

The trip law is 2 n I_thr R_T, and the stage's pair (W = 84 um, L = 1 um, 30 uA a side) runs in weak inversion, where the source's body effect gives n = 1.30 rather than the 1.13 taken for the plan. The unit current was 310 nA and R_T was within 1 % of 2 kOhm, so the whole excess is in n.

## Fix

The reference diode and its NMOS copy were widened to 37 units, so a unit carries 10 uA / 37 = 270 nA. The same bench then gave 91.2 mV at code 64 and 358.2 mV at code 255 at tt, with 68 uA full scale instead of 79 uA.
