# Cascoded DAC sinks, tried and set aside

## Failure

The DAC's NMOS halves sink about 16 % more than its PMOS halves deliver (92.2 uA against 79.4 uA at code 255, ff_hot). The difference is drawn through the thr_stage pair, whose loads then drop 0.173 V, so the pair keeps only 6 mV of Vds margin at code 255 at ff_hot.

## Cause

The sink reference is a diode at its own VGS (0.26 V at tt) while the sinks sit at 0.49 to 0.57 V. At L = 8 um in weak inversion that step in Vds alone adds 8 to 12 % to every sink.

## Attempt

The NMOS switches were driven to an internal level (vcas) set by a switch-sized diode above the sink reference, so that they act as cascodes and every sink sees the reference's Vds. The sink-to-source ratio became 1.004, 1.002 and 0.999 at tt, ss_cold and ff_hot, the reference branch fell from 10 uA to 2.8 uA, the INL fell from 1.34 to 0.29 LSB at tt, and the pair's margin at ff_hot rose to 37 mV (A2 1.21). These figures come from `signoff sim` of the dac and thr_stage benches with `--samples 0`.

## Why it is not used

The vcas inverters switch inside the dac bench's ramped code steps, so 80 sweep points fell back to gmin stepping and the bench took 5 min 14 s at tt against 91 s. The bench runs 30 mismatch samples at three corners in CI, which that cannot fit. The change comes back together with a bench that converges through it (a .nodeset, a gentler ramp or a small capacitance on the vcas inverter outputs are the candidates).

## Outcome

The cascodes returned with a static gate bias, which the sweep converges through (note "thr_dac sink cascodes with a static bias").
