# servo_ota hand-over kicks

## 1 Failure

With no hits, the input-referred baseline of the whole channel stepped at every speed hand-over (-3.4 mV in acq 10, -11.3 mV after the change to acq 01, -4.3 mV left in normal mode). The hand-over section of `benches/servo_ota.sp` shows the same with a real preamplifier at rest and a +5 mV input offset. Before the fix it gave kick_10_mv = -4.2, kick_01_mv = -8.4, kick_00_mv = -0.77 and end_mv = -4.4 at tt, with `signoff sim build/dev/sI_ota.toml servo_ota --corner tt --samples 0`.

## 2 Cause

Three effects added up.

The source and sink halves of each output group were steered separately, the source half by PMOS switches into vss and the sink half by NMOS live switches and PMOS dumps to vdd. On a slewed gate the PMOS and NMOS switches cross their thresholds at different times, so for part of every hand-over one half of a group reached vc without the other. The full group current then flowed into the 10 pF for a few hundred nanoseconds, which moved vc by up to 80 mV.

The groups switched on acq0 or acq1 were built from two switches on two separate ramps. At the change from acq 10 to acq 01 one ramp turns its switch off early and the other turns its switch on late, so group 1 floated for about 1 us while it should have stayed live.

The extra 10 uA of tail current was removed at the change to acq 01, with 16 units live. The sink copies follow the tail through the fold and the long NMOS bank, which lags the source copies by C nUT / I. While the tail falls by a factor of 11 the live sink copies carry more than the source copies, and the charge is about (live units / 48) C_nd nUT ln 11, where C_nd is the gate capacitance on nd. That gave +1.9 mV at tt once the first two effects were removed.

## 3 Fix

Each output group now has a single drain node (go1 to go3) shared by its PMOS and NMOS cascodes, so it only carries the group's net signal current. A PMOS live switch connects it to vc and a PMOS dump switch connects it to vb. vb is driven by a unity-gain follower of vc (a 5-transistor NMOS-input stage at about 0.5 uA), so an idle group keeps its drain near vc and its copies stay settled.

Each group is switched from one decoded line (NOR and NAND of acq0 and acq1, or acq1 alone), each with its own 220 kOhm and 4 pF ramp and complement ramp. A group that stays on across a hand-over therefore never opens.

The groups are now 1, 3, 12 and 32 units. They are live as follows:

| Group | Units | Live in |
|---|---|---|
| 0 | 1 | every speed |
| 1 | 3 | 11, 10, 01 |
| 2 | 12 | 11, 10 |
| 3 | 32 | 11 |

The extra tail current and the second pcs branch are switched by the acq0-or-acq1 ramp, so they stay on in acq 01 and step only at the change to normal mode. By then group 1 has been disconnected and only group 0 is live, which divides the lag error by 16. The rates keep their ratios (48, 16 and 4 units at 11 uA, 1 unit at 1 uA). Note that acq 01 now draws the fast-mode tail current (about 11 uA more than normal mode), but only during acquisition.

The lag of the single live unit is matched by delaying its own source copy. The gate of MPO0 is fed from gao through 220 kOhm of rhigh with 0.38 pF of cap_cmim (16 by 16 um) to vdd (RLAG, CLAG). Because both lags scale with the corner in a similar way, the kick at the last hand-over stays within 0.06 mV at every corner. The capacitor was chosen at tt, where kick_00_mv was 0.105 with no lag, 0.072 with 0.1 pF, 0.044 with 0.22 pF and 0.007 with 0.38 pF.

The hand-over time in `benches/servo_ota.sp` is now taken from the ramp of the group that switches (sand for 11 to 10, sor for 01 to 00).

## 4 Results

The following table gives the figures of `servo_ota` and `servo_loop` with this cut.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| kick_10_mv | -0.022 | -0.016 | -0.030 | about 0.1 or less |
| kick_01_mv | -0.013 | -0.011 | -0.017 | about 0.1 or less |
| kick_00_mv | 0.007 | -0.043 | 0.059 | about 0.1 or less |
| end_mv | -0.002 | -0.060 | 0.047 | within 0.3 |
| residual_00_mv | 0.016 | 0.001 | 0.108 | under 0.1 |
| residual_01_mv | -0.007 | -0.015 | -0.013 | under 0.1 |
| residual_10_mv | -0.007 | -0.015 | -0.010 | under 0.1 |
| residual_11_mv | -0.007 | -0.015 | -0.010 | under 0.1 |
| pm_slow_deg | 89.9 | 89.9 | 90.2 | 60 or more |
| pm_fast_deg | 76.5 | 61.7 | 79.6 | 60 or more |
| dc_gain_db | 61.5 | 64.4 | 45.8 | 40 or more |
| ugf_fast_hz | 285 k | 293 k | 245 k | 160 k or more |
| gm_00_ns | 416 | 423 | 390 | about 250 |
| gm_11_us | 127 | 136 | 114 | about 67 |
| hold_charge_fc | 0.001 | -0.003 | 0.000 | 0.1 or less in magnitude |
| vc_start_v | 0.592 | 0.562 | 0.602 | vref +- 0.3 V |
| handover_us | 2.34 | 3.58 | 1.39 | 1 or more |

## 5 Open items

CLAG costs 1.2 degrees of fast-mode phase margin at ss_cold (62.9 degrees with RLAG alone, 61.7 with both), which is more than the 1/48 share of group 0 suggests and has not been explained. The margin to 60 degrees is now 1.7 degrees.

The normal-mode residual at ff_hot rose from 0.085 mV to 0.107 mV. With the three live switches removed from the netlist it is 0.19 mV, so leakage of the off switches into vc cancels part of a larger error in the single live unit. In the old netlist, removing the NMOS live switches lowered the residual from 0.083 mV to 0.064 mV, so the old balance of leakages was different and not by design. The error of the live unit itself is the one described in servo_ota-sink-mirror-offset.md.

The whole-channel bench has not been rerun with this cut.
