# Preamplifier clip margin over mismatch at half current

## Failure

With the tails at 12.5/1 um (55.5 uA a side), clip_margin_pct over 30 mismatch samples with the core extracted ranged from 18.1 to 31.1 % at ff_hot, and three samples fell below the specification's 20 %. At ss_cold it ranged from 22.4 to 43 %, and sample 28 stopped with "Timestep too small ... trouble with node ibias", which is the numerical failure already recorded for the threshold_range testbench. The command was `signoff sim signoff/limen.toml clip_margin --corner ss_cold,ff_hot --samples 30 -j 2 --out /tmp/cut-preamp/clip30_ext`.

## Cause

The clipped output has a sigma of 9.6 mV at ff_hot, no larger than the 9 to 13 mV of the first cut, but the nominal margin there was 26.7 % on the schematic. Sample 8 lay 2.8 sigma below it (clip 384 mV against a trip of 325 mV), so the nominal margin left too little room for the spread with these seeds.

## Fix

The tails were widened from 12.5 to 13 um, which raises the tail current and the clipped output by about 4 % at every corner, and XRS was lengthened from 21.3 to 22.3 um to bring A1 back. The load drop rises by 8 mV and the cell draws 4 uA more at tt. The same command then gave 24.2 to 43.2 % at ss_cold and 21.1 to 37.0 % at ff_hot, with every sample printing (run clip30_ext3).
