# thr_stage spread above its line

## 1 Failure

With only the thr_stage devices mismatched, the code-64 threshold spread at ff_hot is 0.591 mV sigma against a budget line of 0.40 mV (`make spread GROUP=thr_stage CORNER=ff_hot JOBS=2`, 30 samples, schematic, none failed). The first cut gave 0.531 mV. The thr_dac line is 0.106 mV against 0.15 mV with the static sink cascodes (`make spread GROUP=thr_dac CORNER=ff_hot JOBS=2`).

## 2 Cause

The input pair alone gives 0.484 mV (`make spread GROUP=thr_stage PATTERN='^XMIN' CORNER=ff_hot JOBS=2`). Its VT mismatch enters the threshold undivided by the degeneration and only divided by A1, so no change at the loads can bring the stage under 0.40 mV. The rest (about 0.34 mV in quadrature) comes from the degeneration halves, the loads and the new PMOS load sources together.

## 3 What a fix needs

The pair needs about 1.5 times its area for 0.40 mV on its own, and more for the whole stage line (section 4), and each step adds its gate capacitance to the preamplifier's output node, which the delay row cannot afford at present. The trade belongs with the preamplifier's zero and the driver's re-size.

## 4 Pair area tried

A copy of the netlists with the pair at 126/1 um a device (1.5 times the area, twelve fingers) gave 0.513 mV for the stage line at ff_hot (`make spread GROUP=thr_stage CORNER=ff_hot JOBS=2 SOURCE=build/vp`) and a 20 fC delay of 3.89, 3.72 and 4.31 ns at tt, ss_cold and ff_hot on the schematic, 0.30 to 0.34 ns more than the drawn 84/1 um pair. The pair was left at 84/1 um.
