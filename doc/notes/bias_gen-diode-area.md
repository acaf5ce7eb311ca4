# bias_gen: diode area and the filter on ibias

## 1 Failure

The bias_gen line of the threshold spread was 0.39 mV at ff_hot against 0.15 mV. The pbias diode and its copies were 2 to 4 um^2, and the nbias diode 2 um^2. Two CI transients stopped with "Timestep too small" at node ibias, where the bench's current source alone fed about 26 pF of gate.

## 2 Fix

The pbias diode and its two copies in this cell are drawn at L = 4 um with their former W/L, which puts them at 32, 64 and 32 um^2. A check at tt (a 10 uA NMOS and a 5 uA PMOS diode, each with a copy of W/L = 2/1 at L = 1 um) gave the values in the following table.

| Diode | Gate voltage at tt |
|---|---|
| PMOS 2/1 um | 0.587 V |
| PMOS 8/4 um | 0.588 V |
| NMOS 2/1 um | 0.419 V |
| NMOS 8/4 um | 0.356 V |

A long PMOS diode therefore still sets 2.5 uA per um of W in the L = 1 um copies of the other blocks. A long NMOS diode does not, because the 1 um copies have a higher threshold voltage, and they would carry far less than 5 uA per um. The nbias diode stays at 2/1 um until it is built from 2/1 um units in series and in parallel, which keeps the copies' threshold voltage.

The reference diode keeps its gate on the ibias pin, and its copies (idac and the pbias feed) take their gates through 50 k of rppd with a 20 x 20 um cap_cmim. Putting the RC inside the diode's own loop was avoided, because the loop would ring against the pin capacitance.

The longer pbias devices were not kept, because the servo did not null at ss_cold with them (doc/notes/bias_gen-pbias-servo-null.md). The reference filter was kept.
