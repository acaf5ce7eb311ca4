# out_driver: mirror-loaded second stage

## 1 Failure

The regenerating stage was replaced by an NMOS pair with a PMOS current-mirror load, whose output (stage_out) drives the decb inverter directly, so out is two gates from the stage. At tt the delay fell from 1.74 to 1.09 ns and the static current from 113 to 85 uA, but the trip point moved with the corner and the stage no longer tripped inside the bench's slow ramp at ff_hot. The figures below are from `signoff sim build/dev/odG.toml out_driver --corner CORNER --samples 0` with benches/out_driver.sp, and are listed in the following table.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| a3 | 2.24 | 2.68 | 1.79 |
| delay_ns (25 mV/ns) | 1.09 | 1.88 | not printed |
| delay_fast_ns (75 mV/ns) | 1.02 | 1.46 | not printed |
| trip_mv | -10.7 | 2.0 | no trip within -20 to +20 mV |
| hys_mv | 0.82 | 1.87 | not printed |
| hold_ns | 298 | 350 | not printed |
| blank_ok | 1 | 1 | not printed |
| idd_ua | 85 | 78 | not printed |

The devices of that cut were a pair of W = 8 um and L = 0.5 um on a 20 uA tail, a mirror of W = 3.5 um and L = 0.13 um, and a decb inverter of 0.5 um on each side. The gain stage was unchanged.

## 2 Cause

The stage trips where stage_out crosses the decb inverter threshold, not where the pair is balanced. At balance stage_out sits one PMOS VSG below vdd, and its low level sits near the pair's tail node (about 0.46 V at tt), while the inverter threshold follows the NMOS and PMOS thresholds of the logic devices. These three levels move apart over corners. The sweep below at tt (ramp at 25 mV/ns, acq low, times from the zero crossing at the driver pins) shows the delay following that level difference rather than the current.

| Mirror W | decb inverter (N / P) | Delay at tt |
|---|---|---|
| 1 um | 0.5 / 1 um | 1.56 ns |
| 1.5 um | 0.5 / 0.5 um | 1.22 ns |
| 2.2 um | 0.5 / 0.5 um | 1.14 ns |
| 3.5 um | 0.5 / 0.5 um | 1.08 ns |
| 2.2 um | 1 / 0.5 um | 0.69 ns |

The last row puts the inverter threshold within tens of millivolts of the stage's low level, so decb is not driven rail to rail at rest and the slow ramp never trips at tt. A positive-feedback PMOS on the mirror's diode node and a keeper from decb onto stage_out were also tried, and both made the delay longer.

The gain stage's own lag fell from 0.50 to 0.34 ns when the second pair went from 8 um^2 (L = 1 um) to 4 um^2, so the load of that pair is worth about 0.16 ns.

## 3 Status and open levers

The first-cut regenerating stage is kept in tools/out_driver_sch.py, because it holds its trip point at every corner. The mirror-loaded stage can only be used once its output level at balance is tied to the inverter threshold. A replica inverter with its input tied to its output can bias the mirror's diode node, or the inverter can be replaced by a second pair referenced to that replica. The smaller second pair (4 um^2, 0.16 ns) is worth taking with either, at the cost of its offset (about 2.8 mV sigma, 0.6 to 0.8 mV at the channel input behind A1 A2 A3).
