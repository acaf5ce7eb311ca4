# preamp layout: source tracks short of their buses

## Failure

After the resize for half current, DRC passed while LVS split sp and sn in two ("17 nets in the layout, 15 in the schematic ... net@(-7,5.03) (1 rhigh end, 1 sg13_lv_nmos source/drain)"). The tails and XRSH formed one net on each side, and the pair, XRS and XCZ another. The command was `signoff run signoff/preamp.toml --only drc,lvs -j 1 --out /tmp/cut-preamp/lay1`.

## Cause

The Metal2 source tracks of the tail row ran from the tail's outer column to the head of XRSH, and the Metal3 buses of sp and sn happened to stand between those two points. XRSH grew from 2.8 um to 8.1 um, so its heads moved out past the buses, and the tracks stopped short of the vias that join them to the pair.

## Fix

Each source track now runs to whichever of the XRSH head and its bus lies further in. The same command then passed DRC and LVS.
