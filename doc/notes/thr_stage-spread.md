# thr_stage spread above its line

## 1 Failure

With only the thr_stage devices mismatched, the code-64 threshold spread at ff_hot is 0.591 mV sigma against a budget line of 0.40 mV (`make spread GROUP=thr_stage CORNER=ff_hot JOBS=2`, 30 samples, schematic, none failed). The first cut gave 0.531 mV. The thr_dac line is 0.106 mV against 0.15 mV with the static sink cascodes (`make spread GROUP=thr_dac CORNER=ff_hot JOBS=2`).

## 2 Cause

The input pair alone gives 0.484 mV (`make spread GROUP=thr_stage PATTERN='^XMIN' CORNER=ff_hot JOBS=2`). Its VT mismatch enters the threshold undivided by the degeneration and only divided by A1, so no change at the loads can bring the stage under 0.40 mV. The rest (about 0.34 mV in quadrature) comes from the degeneration halves, the loads and the new PMOS load sources together.

## 3 What a fix needs

The pair needs about 1.5 times its area for 0.40 mV on its own, or twice for the whole stage line, and each step adds its gate capacitance to the preamplifier's output node, which the delay row cannot afford at present. The trade belongs with the preamplifier's zero and the driver's re-size.
