# thr_stage hysteresis against two rows

## 1 Failure

With the hysteresis currents scaled so that the channel's hysteresis_top sits at 20.4 mV at tt (19.9 mV at ff_hot), the stage's own row in the thr_stage configuration (stage_hysteresis_top, 24 to 36 mV at the stage input) fell to 23.3 mV at ff_hot on the schematic (`signoff sim build/dev/thr.toml cell --corner tt,ss_cold,ff_hot --schematic --samples 0`, with benches/thr_stage_cell.sp).

## 2 Cause

The stage row is centred on 30 mV, taken as 20 mV times A1 = 1.5. The channel divides the stage's hysteresis by about 1.25 instead (25.6 mV at the stage against 20.4 mV at the pins at tt), so a channel centred on 20 mV puts the stage near 25 mV, and ff_hot 9 % lower still.

## 3 Fix

The hysteresis sources were set between the two rows: L = 7.5 um for the PMOS sources and 10.1 um for the NMOS sinks (7.0 and 9.5 um in the first cut, 22.4 mV at the pins at tt). The following table gives both rows on the schematic (`signoff sim signoff/limen.toml hysteresis --corner tt,ss_cold,ff_hot --schematic --samples 0` and the cell command above).

| Row | tt | ss_cold | ff_hot | Limits |
|---|---|---|---|---|
| hysteresis_top at the pins | 21.2 | 22.0 | 20.8 | 14 to 26 mV |
| stage_hysteresis_top at the stage input | 27.3 | 30.2 | 24.5 | 24 to 36 mV |

With the core extracted, hysteresis_top is 21.8, 22.6 and 21.3 mV (the same command without --schematic) and stage_hysteresis_top 27.7, 30.7 and 25.0 mV (`signoff run signoff/thr_stage.toml`). The stage row keeps 0.5 mV of margin at ff_hot on the schematic and 1.0 mV extracted. Centring the channel on exactly 20 mV needs the stage row's centre restated from the measured ratio.
