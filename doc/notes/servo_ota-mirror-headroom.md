# servo_ota mirror headroom and fast-mode gain

## 1 Failure

The first cut left a residual offset of 2.9 mV at the input at tt, 1.6 mV at ss_cold and 12.8 mV at ff_hot with the +5 mV bench offset. Its lowest DC loop gain was 31.6 dB at tt and 19.6 dB at ff_hot, and its fast-mode transconductance was 20 uS. The bench is `signoff sim build/dev/loop.toml servo_loop --corner tt` (and the other corners), with bias_gen, preamp and servo_ota listed as cells.

## 2 Cause

The NMOS mirror that folds side b to the output ran at the divided current, about 10 nA in normal mode. The kit's lv NMOS at that current has a VGS of 0.05 V at ff_hot and 0.13 V at tt (W/L = 2), so the diode was below weak-inversion saturation while the copy sat at about 0.45 V behind its cascode. In fast mode the same mirror carried 2.5 uA, its diode rose to 0.8 V and the copy left saturation. The division groups were switched in the diode loads, so the loads' current density moved with the speed as well.

## 3 Fix

The loads and the NMOS fold bank are now fixed banks of 48 units, and the speed is set by how many unit copies are steered into vc (1, 22, 16 and 48 units for 00, 01, 10 and 11) together with a tail of 1 uA or 11 uA. Every mirror then keeps its density in a speed, and the unit copies sit at the bank's density.

The NMOS fold is a stacked-diode cascode mirror, so its copies see exactly the bank's VDS at any current. The PMOS copies' cascode gate comes from a six-unit diode hung from each load, which puts the copy's drain at the load's own VSG. Every bank and copy is drawn with one finger per unit, because a copy of one finger against a bank of ten-micron fingers carried 13 % (PMOS) and -49 % (NMOS) off its ratio.

The hold opens a switch in each copy gate line (gao, ndo) with a half-size dummy on the opposite edge, so both output currents keep their value for 300 ns. The steering switches of the speed groups pass the group current to vc or to a rail. Their gates are driven from acq0 and acq1 through 2.2 MOhm of rhigh into 4 pF.

## 4 Results

The following table gives the schematic figures after the fix (`signoff sim build/dev/so_loop.toml servo_loop` and `signoff sim build/dev/so_ota.toml servo_ota`). The servo_ota stand-in still uses an aux gain of -0.15.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| pm_slow_deg | 90.0 | 90.0 | 90.6 | 60 or more |
| pm_fast_deg | 76.7 | 160.7 | 79.8 | 60 or more |
| ugf_slow_hz | 883 | 925 | 783 | about 590 |
| ugf_fast_hz | 198 k | 4.3 k | 168 k | 160 k or more |
| dc_gain_db | 49.5 | 0.55 | 37.4 | 40 or more |
| residual_mv | 0.101 | 0.028 | 0.824 | well under 0.1 |
| gm_11_us | 92.0 | 98.0 | 81.9 | about 67 |
| gm_00_ns | 381 | 391 | 354 | about 250 |
| hold_charge_fc | -0.005 | -0.001 | -0.008 | 0.1 or less in magnitude |
| vc_start_v | 0.622 | 0.363 | 0.604 | vref +- 0.3 V |

## 5 Open items

At ss_cold in fast mode the PMOS output cascodes leave saturation once vc rises above about 0.53 V, because the copies' drains sit one load VSG (about 0.45 V) below the 1.08 V supply. The loop then has no gain in fast mode. The residual at tt (0.10 mV) comes from a 0.35 % excess in the one-unit NMOS copy against the 48-finger bank (its drain is 4 mV above the bank's), and at ff_hot the normal-mode DC gain and residual are not met. The handover_us figure is not yet in the benches.
