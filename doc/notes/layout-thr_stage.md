# thr_stage layout: EXTBlock on rppd bars

## Failure

With EXTBlock (111/0) drawn as the resistor's GatPoly grown by 0.18 um, LVS still refused every rppd bar: "the resistor at (13,79.22) has no EXTBlock (111/0), so it is no device". The command was `signoff run build/dev/lay_thr_stage.toml --only drc,lvs,pex`.

## Cause

Magic writes an rppd body as PolyRes (128/0) with SalBlock and pSD, and draws no GatPoly (5/0) under it. GatPoly is present only in the two heads, so a block grown from GatPoly covers the heads and leaves the body open.

## Fix

EXTBlock must be grown by 0.18 um from PolyRes merged with GatPoly, which is the rule that Magic's own cifout deck gives for EXTBLOCK, and layout/finish_gds.py does so. Pieces closer than 0.31 um are merged. The same command then passed both checks.
