# thr_dac sink cascodes with a static bias

## 1 Failure

The DAC's NMOS halves sank more than its PMOS halves delivered, by a ratio that moved with the supply: 1.102 at tt, 1.012 at ss_cold and 1.175 at ff_hot over all 19 cells at code 255. The difference was drawn through the thr_stage pair, whose loads (with the PMOS load sources in place) then dropped 191 mV at the code-255 trip at ff_hot and left the pair 7 mV of VDS margin (schematic, `signoff sim build/dev/thr.toml stage --corner tt,ss_cold,ff_hot --schematic --samples 0`, with benches/thr_stage.sp).

## 2 Cause

The PMOS side was already matched within 0.3 % at every corner, because the PMOS cells and the PMOS copy sit at similar VSD. The sinks sit at V(isn), which is 0.33 V at ss_cold and 0.68 V at ff_hot, while their reference diode sits at its VGS (0.32 V and 0.19 V). At L = 8 um in weak inversion that step in VDS adds up to 16 % to every sink, and it grows with the supply.

## 3 Fix

Every sink now sits under a cascode (W = 1 um a unit, L = 0.5 um) whose gate vcas is one sink VGS plus one cascode VGS, taken from a replica stack of four PMOS units, four cascode units and four sink units. Each sink then sees the reference diode's VDS at every code. The cascode gates never switch, so the dac bench's code sweep converges as before, unlike the earlier attempt with switched cascode levels. At ss_cold, where isn leaves no room, the cascodes run in triode, and none is needed there because the sinks already sit near the diode's VDS.

The PMOS reference was cut from 37 to 35 units, so a unit carries 286 nA and the trip at code 64 stays where it was with the sink excess gone. The NMOS reference is 0.5 % wider than its 37 units because the PMOS copy sits at a larger VSD than its diode and delivers up to 1 % more.

A replica stack of a single unit was tried first. The whole channel's operating point at ss_cold then diverged in the delay, pulse_window and hysteresis benches (NaN on every node, reported at node ibias), while the same channel with the plain DAC converged. With four units in the stack every bench converged at every corner.

## 4 Results

The following table gives the figures of benches/thr_stage.sp and of the dac bench (schematic, `signoff sim build/dev/thr.toml stage --corner tt,ss_cold,ff_hot --schematic --samples 0`, with a development configuration that adds benches/thr_stage.sp, and `signoff sim signoff/limen.toml dac --corner tt,ss_cold,ff_hot --schematic --samples 0`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sink_ratio_full, sinks over sources at code 255 | 1.0035 | 0.9904 | 1.0131 |
| pair_margin_255_mv | 121 | 188 | 51 |
| dnl_lsb | 0.005 | 0.022 | 0.004 |
| inl_lsb | 0.17 | 0.42 | 0.18 |
| reversals | 0 | 0 | 0 |
| trip_64_mv at the stage input | 83.4 | 89.1 | 77.1 |

The dac bench took 3 min 3 s for the three corners on two cores.
