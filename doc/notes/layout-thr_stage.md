# thr_stage layout

## 1 EXTBlock on rppd bars

### Failure

With EXTBlock (111/0) drawn as the resistor's GatPoly grown by 0.18 um, LVS still refused every rppd bar: "the resistor at (13,79.22) has no EXTBlock (111/0), so it is no device". The command was `signoff run build/dev/lay_thr_stage.toml --only drc,lvs,pex`.

### Cause

Magic writes an rppd body as PolyRes (128/0) with SalBlock and pSD, and draws no GatPoly (5/0) under it. GatPoly is present only in the two heads, so a block grown from GatPoly covers the heads and leaves the body open.

### Fix

EXTBlock must be grown by 0.18 um from PolyRes merged with GatPoly, which is the rule that Magic's own cifout deck gives for EXTBLOCK, and layout/finish_gds.py does so. Pieces closer than 0.31 um are merged. The same command then passed both checks.

## 2 Latch-up distance after the trunks moved inside the rings

### Failure

The shared trunk columns of the non-signal nets were moved from outside the rings to a 16 um strip inside each ring's left side, so that no wire of the cell runs outside its ring. KLayout then reported three LU.b errors (N+ active in the p-well more than 20 um from a p-tap) near (5, 30) in the NMOS region. The command was `signoff run signoff/thr_stage.toml --only drc,lvs -j 1`.

### Cause

The ring's left side moved 16 um further from the devices, and the middle rows of the NMOS region are more than 20 um from the bottom and top strips.

### Fix

Each ring gets an inner side at the old position of its left side, between the trunk columns and the devices. DRC and LVS then passed with the MIM capacitor over the pair and the PMOS load sources in their own ring.

## 3 Result

The redrawn cell measures 61.7 by 167.9 um (10364 um^2, 725 fF of wiring). `signoff run signoff/thr_stage.toml -j 2` passed DRC, LVS, extraction and its own row, with stage_hysteresis_top at 27.7, 30.7 and 25.0 mV at tt, ss_cold and ff_hot (extracted, limits 24 to 36 mV). The picture in doc/layout-thr_stage.png was redrawn from the GDS with tools/layout_png.py.
