# Preamplifier share of the threshold spread

## Failure

With only the preamplifier's devices mismatched, the threshold sigma at ff_hot was 0.205 mV with XRSH at four times its former area, against a target of 0.18 mV. Each run below is `make spread GROUP=preamp CORNER=ff_hot JOBS=2` (30 samples of the threshold testbench, schematic), with PATTERN where the table gives one. Its run folder was copied from build/spread to the folder named under /tmp/cut-preamp.

## Cause

The threshold at the input is the stage's trip divided by A1, so any device that moves A1 moves the threshold, while plain offsets are removed by the servo. The following table splits the line by device group.

| Devices mismatched | PATTERN | Sigma (mV) | Run |
|---|---|---|---|
| whole cell, XRSH 2.8 x 8.1 um, tails of 12.5 um | | 0.205 | spread_preamp_ff_hot |
| XRSH alone, 2.8 x 8.1 um | ^XRSH | 0.141 | spread_rsh_ff_hot |
| tails and auxiliary devices | ^XM[TA] | 0.106 | spread_tails_ff_hot |
| main tails XMTP, XMTN | ^XMT[PN] | 0.105 | spread_maintails_ff_hot |
| loads XRLP, XRLN | ^XRL | 0.054 | spread_loads_ff_hot |
| input pair | ^XMIN | 0.040 | spread_pair_ff_hot |
| whole cell, XRSH 4 x 11.7 um, tails of 12.5 um | | 0.185 | spread_rsh8_ff_hot |
| whole cell, XRSH 4 x 11.7 um, tails of 13 um | | 0.182 | spread_final3_ff_hot |

rhigh has a sheet mismatch of 5 % for 1 um^2 in the kit's model against 1.5 % for rppd, so XRSH dominates even at four times the area, and it carries 59 % of the degeneration's conductance. The main tails come next. Their mismatch is not removed by the servo, because it moves the mean current of the pair and with it 1/gm, which is about 57 % of A1's denominator at ff_hot. At half current the tails are half their former area.

## Fix

XRSH is now 4 x 11.7 um, eight times the area of the first cut, which gave 0.185 mV. The tails are the remaining lever. A tail of W = 24 um with 1.5 kOhm of rppd in its source (w = 0.5 um, l = 2.65 um) instead of 0.42 kOhm divides the tail's share by about 1.5 and flattens A1 to 1.507 to 1.529 over the corners, but it lowers the clipped output at ss_cold to 450 mV (run rt_24_2.65, preamp testbench), which leaves a nominal clip margin near 24 % there and no room for the clip's own spread over mismatch samples. A tail of L = 2 um at the same W/L ran 37 % above its current against the L = 1 um nbias diode and turned the corner trend of the clip the wrong way (runs p4_preamp and p5_preamp). Neither was kept. The tails were later widened by 4 % for the clip margin (see the note on the clip margin at half current), and the cell as committed gives 0.182 mV, 0.002 mV over the target and well within the sampling error of 30 samples.
