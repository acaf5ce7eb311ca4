# servo_ota sink mirror offset per speed

## 1 Failure

The servo settled at a different input-referred offset in each speed. With the +5 mV input offset, the operating point of servo_loop left 0.18 mV (acq 00 and 01) and 0.11 mV (acq 10 and 11) at the input at tt, and 3.2 mV (00 and 01) and 0.3 mV (10 and 11) at ff_hot. The bench is `signoff sim build/dev/sI_loop.toml servo_loop --corner ff_hot --samples 0`, which now prints residual_00_mv to residual_11_mv.

## 2 Cause

The NMOS fold was a stack of two diodes (MNK on MND) whose top set the sink cascode gate nk. At ff_hot in normal mode the 1/4 um bank ran at 68 mV of VGS and the 4/2 um cascode diode at 23 mV, far below the 4 UT needed for saturation. The output cascodes saw about 0.5 V of drain voltage against the 23 mV of their reference diode, so the output copies sat 31 mV above the bank (nm0 against nd). At two thermal voltages of drain voltage that moves the copy current by several percent, and it is largest in the speeds with the smallest tail current. Raising the density of the stacked bank fixed ff_hot but then put nk at 0.88 V at ss_cold in fast mode, which pushed the fold PMOS cascode (MFBC, drain 11 mV below its source) into triode and dropped pm_fast_deg to 60.

## 3 Fix

The fold now drains straight into a single long diode bank (MND, 48 units of 0.2/18 um). Its VGS is about 0.15 V at ff_hot in normal mode and 0.48 V at ss_cold in fast mode. The sink cascode gate nk is taken from a separate 4-unit replica of the old stack (MRP, MRK, MRD), fed by its own PMOS copy of side b. The replica needs no cascode, because an error of a few percent in its current moves nk by about a millivolt. The fold cascode keeps at least 0.36 V across it in every speed and corner. The NMOS cascodes are 0.5/6 um units, so they stay saturated at ff_hot.

L = 20 um for the bank gave the lowest ff_hot residual (0.06 mV) but only 60.7 degrees in fast mode at ss_cold, because the bank leaves weak inversion there and its channel becomes slow. L = 18 um is the compromise.

## 4 Results

The following table gives the schematic figures of servo_loop and servo_ota with this cut.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| residual_00_mv | 0.017 | 0.001 | 0.085 | well under 0.1 |
| residual_01_mv | 0.013 | 0.000 | 0.017 | well under 0.1 |
| residual_10_mv | -0.007 | -0.016 | -0.039 | well under 0.1 |
| residual_11_mv | -0.008 | -0.016 | -0.047 | well under 0.1 |
| pm_slow_deg | 90.0 | 89.9 | 90.3 | 60 or more |
| pm_fast_deg | 77.1 | 63.1 | 80.0 | 60 or more |
| dc_gain_db | 60.2 | 64.2 | 43.6 | 40 or more |
| ugf_fast_hz | 282 k | 295 k | 242 k | 160 k or more |
| gm_00_ns | 416 | 423 | 390 | about 250 |
| gm_11_us | 127 | 136 | 114 | about 67 |
| hold_charge_fc | -0.006 | -0.001 | -0.001 | 0.1 or less in magnitude |
| vc_start_v | 0.592 | 0.562 | 0.603 | vref +- 0.3 V |
| handover_us | 2.36 | 3.60 | 1.40 | 1 or more |

## 5 Open items

The ff_hot normal-mode residual still changes by a factor of two between L = 16 um and L = 20 um, and about 0.07 mV of it appears in acq 00 only. That part has not been traced. Leakage into vc from the steering switches of the groups that are switched off is the first suspect. The fast-mode phase margin at ss_cold is set by the long bank and leaves only 3 degrees of margin.

The channel bench at tt (`signoff sim build/dev/sI_chan.toml channel --corner tt --samples 0`) still samples the baseline at -0.04 mV in fast mode, -3.4 mV in acq 10, -11.2 mV just after the change to acq 01 and -4.2 mV in normal mode. These are the same as before the fix, so the per-speed baselines in the transient do not come from the static residual. Their cause has not been traced.
