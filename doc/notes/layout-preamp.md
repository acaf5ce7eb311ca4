# preamp layout: vias lost off the 5 nm grid

## Failure

DRC passed while LVS found the four MINN fingers of the lower pair row with open sources ("sg13_lv_nmos: 12 in the layout, 8 in the schematic (parallel ones as one) ... unmatched nets of the layout: net@(2.02,13.11) ..."). The command was `signoff run build/dev/lay_preamp.toml --only drc,lvs`. The only sign in Magic's own output was "5 problems occurred. See feedback entries." when the GDS was written.

## Cause

A via is painted in Magic as a 0.2 um square around its centre. The four tracks over each pair row are spaced by a quarter of the finger width, so their centres can fall between points of the 5 nm grid (the sn track of the lower row sat at 15.0025 um). Each edge of the square was then rounded to the grid on its own, and some squares came out 0.195 um wide. Magic's cifout cuts a 0.19 um via only where the painted area holds it with 5 nm to spare, so it wrote no cut at all. With no cut in the GDS, the KLayout deck has nothing to flag and the wire is simply open.

## Fix

The via centre must be snapped to the 5 nm grid before the square is drawn around it, as the via procedure of layout/preamp.tcl does. After that the same command passed both checks. A GDS write that reports feedback entries must be treated as a failure, because each entry can be a missing cut, so the script now exits with status 1 when there are any.
