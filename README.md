# limen

limen is a leading-edge timing discriminator for one channel of a drift-tube muon readout chip on IHP SG13G2. A continuous gm-C offset servo around the preamplifier removes the offsets of the preamplifier and the shaper, so the channel-to-channel threshold spread is set without trim. The threshold and the hysteresis are injected after the servoed stage.

```
 inp/inn --> preamp (A1 = 2) --> thr_stage --> out_driver --> out (30 fF)
                ^ aux pair   |      ^ thr_dac, hysteresis       |
                +- servo_ota <------+--------------- hold -------+
                   (cap_cmim, acq[1:0] from disc_ctrl)
```

## 1 Status

Only the preamplifier leaf is built. The other five leaves, the SPICE top `limen_channel`, the logic `disc_ctrl`, every bench of the specification, the model, the flow and the layout are not built yet. Each of them stands in signoff/pending with its reason, and so does every row of the specification.

## 2 Results

The following table lists every figure measured so far, each from `signoff sim signoff/limen.toml preamp --corner CORNER` on the schematic.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| preamp.gain | 2.05 | 2.31 | 1.77 | 1.8 to 2.2 (project row) |
| preamp.load_drop_mv | 333 | 364 | 302 | none |
| preamp.swing_mv | 566 | 622 | 503 | none |

## 3 Use

The tools are those of the chip machine: xschem, ngspice, the IHP SG13G2 kit under $PDK_ROOT and `signoff`. signoff is the project's sign-off tool and must be installed. Only a last line of SIGNOFF PASS from it is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in signoff/pending.

`make sim` builds the netlists and prints the preamplifier's figures at the typical corner. The whole channel is not built yet. `make check` builds the netlists and runs `signoff run` on every configuration in signoff/, which is the project's test command.
