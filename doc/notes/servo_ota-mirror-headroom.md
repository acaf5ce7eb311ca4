# servo_ota mirror headroom and fast-mode gain

## 1 Failure

The second cut had no loop gain in fast mode at ss_cold (ugf_fast_hz 4.3 k, dc_gain_db 0.55), because its PMOS output cascodes left saturation once vc rose above about 0.53 V. Its copies' drains sat one load VSG (about 0.45 V) below the 1.08 V supply. Its NMOS live steering switches had almost no gate drive at vc near 0.7 V for the same reason. The benches are `signoff sim build/dev/f_loop.toml servo_loop --corner ss_cold --samples 0` and `signoff sim build/dev/f_ota.toml servo_ota --corner ss_cold --samples 0`.

## 2 Fix

Every PMOS copy (the side b fold MFB and the output groups MPO) now sits behind a cascode whose gate pcs comes from a long PMOS diode (0.6/4 um) fed from nbias, with a second branch switched by s1 for the fast speeds. The diode runs at a much higher density than the cascodes, so each copy keeps about 0.15 V (ss_cold) to 0.3 V (ff_hot) across it instead of a full VSG. The loads stay plain diodes. Their ratio error against the copies is the same on both sides and cancels. The loads are 4/2 um units and the pair is W/L = 20, both for a lower VGS at 1.08 V. The NMOS fold stays a stacked-diode bank, with 1/4 um units for a higher VGS in normal mode.

The live steering switches on the source side are now PMOS, gated by complement ramps (sb0, sb1) made by an inverter and the same 2.2 MOhm and 4 pF as s0 and s1.

The hold opens a switch in each copy gate line (gao, ndo) with a half-size dummy on the opposite edge. The output current is held at its value before the hit for 300 ns, which is near zero in steady state.

## 3 Results

The following table gives the schematic figures of this cut. The servo_ota stand-in uses an aux gain of -0.13, and servo_loop takes A1 from an operating-point step with the loop open (1.52, 1.67 and 1.35).

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| pm_slow_deg | 90.1 | 90.1 | 91.0 | 60 or more |
| pm_fast_deg | 80.3 | 72.8 | 82.9 | 60 or more |
| ugf_slow_hz | 965 | 1000 | 850 | about 590 |
| ugf_fast_hz | 279 k | 304 k | 239 k | 160 k or more |
| dc_gain_db | 47.2 | 49.6 | 34.5 | 40 or more |
| residual_mv | 0.179 | 0.062 | 3.18 | well under 0.1 |
| gm_11_us | 127 | 136 | 114 | about 67 |
| gm_00_ns | 417 | 424 | 385 | about 250 |
| hold_charge_fc | -0.008 | 0.003 | -0.006 | 0.1 or less in magnitude |
| vc_start_v | 0.599 | 0.580 | 0.603 | vref +- 0.3 V |
| handover_us | 23.7 | 36.1 | 14.1 | 1 or more |

## 4 Open items

At ff_hot the NMOS bank's VGS in normal mode is only 68 mV, so the stacked-diode copies run at about two thermal voltages of VDS. The normal-mode output resistance is then about 1 GOhm (35 dB of loop gain) and the output carries a systematic error of about 1.6 nA, which leaves 3.2 mV at the input. The tt residual of 0.18 mV has not been traced. A DC sweep of the OTA alone (build/dev/sdc.sp) also shows the normal-mode output resistance falling to 0.35 GOhm at ss_cold with vc at vref + 0.15 V.
