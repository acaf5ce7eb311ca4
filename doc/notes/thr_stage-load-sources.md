# thr_stage PMOS load sources out of saturation at the baseline

## 1 Design

Each output node carries a PMOS source from pbias (16/3.7 um, 59 um^2, four fingers) beside a load of 58.5/2 um rppd, 1.44 times the first cut's length. A source carries 8.9 to 9.6 uA over the corners, under a third of a side's 28 uA, and comes out of the same 60 uA tail, so the stage's supply current does not change. A2 rises from 1.39, 1.48 and 1.28 to 1.54, 1.68 and 1.39 at tt, ss_cold and ff_hot, which puts A1 A2 at about 2.1 to 2.5. The cross-coupled tail was lengthened from 13 to 16 um so that its gm R stays near 0.5 with the longer loads and its current adds less drop.

## 2 Failure

The sources are not saturated at the baseline. With the stage input at zero, benches/thr_stage.sp gives the following figures (schematic, `signoff sim build/dev/thr.toml stage --corner tt,ss_cold,ff_hot --schematic --samples 0`). The margin is VDS less VDSS of the worse source.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| source_vds_64_mv | 85 | 76 | 92 |
| source_sat_64_mv | -142 | -130 | -159 |
| source_vds_192_mv | 10 | 4 | 19 |
| source_sat_192_mv | -218 | -202 | -231 |
| drop_255_hys15_mv (limit 160 at ff_hot) | 158 | 158 | 154 |

## 3 Cause

Two limits meet. The pbias diode runs 5 uA at W/L = 2/1, in strong inversion, and any source that copies it at about 9 uA has the same overdrive, so its VDSS is 0.20 to 0.23 V. The load drop at the code-255 trip may not exceed 0.16 V, so even at the trip the sources sit below VDSS. At the baseline the side that the DAC current unbalances carries less than its share: 18.0 uA at code 64 and 2.3 uA at code 192 at tt (operating point of the same bench with the input at zero), where the threshold current exceeds what the degeneration can balance. At code 192 that side carries less than its source delivers, so the source is pushed to a few millivolts of VDS whatever its size.

## 4 What a fix needs

At code 64 the sources could be saturated by a gate line of low overdrive, for example a wide PMOS diode in weak inversion fed from nbias, which gives a VDSS near 0.1 V. That line belongs in bias_gen, or costs about 1 uA inside thr_stage against a power budget with almost no room. At code 192 no source under a third of a side's current stays saturated, because the light side carries about 2 uA. The requirement must either be limited to code 64 or the source current cut to about 2 uA, which gives up most of the gain.
