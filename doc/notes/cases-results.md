# Mode-change cases of the channel

## 1 Testbenches

The mode-change cases run the whole channel on transistors, with the drawn core extracted and disc_ctrl co-simulated under Icarus through d_cosim, set up as in the channel bench. Each deck starts from a supply ramp and releases reset at 1 us, so the hand-overs of the first acquisition fall at 3.98, 4.98 and 5.98 us. The cases follow one another in two transient runs, with load, rst_n and the code inputs driven from the bench through the logic's inputs.

measure/cases.py counts missed hits and extra leading edges in each case. A hit expects one rising edge of out within 1 us when its peak (8 mV/fC) is above the nominal threshold of the code read back from the analog pins (0.9375 mV per code), and none otherwise. An edge that belongs to no hit is extra. Only the time after an acquisition has ended (acq back at 00) is judged, except in the straddle case, which judges its whole window. cases_errors is the sum over the cases of a run and must be zero.

The following table lists the cases.

| Case             | Deck        | Window         | Stimulus |
|------------------|-------------|----------------|----------|
| handover         | cases_codes | 0 to 12 us     | 80 fC hits 20 ns before each hand-over, then 20, 4 and 80 fC at code 64 |
| code_change      | cases_codes | 12 to 22.7 us  | code 128 loaded at 12.5 us between hits, code 64 loaded at 19.0 us on the top of an 80 fC hit, with 10, 20, 80 and 10 fC hits |
| hysteresis_limit | cases_codes | from 22.7 us   | code 8 with hysteresis code 15 loaded at 23 us, a 2 fC pulse at 24 us and a 20 fC hit at 25.5 us |
| reset            | cases_reset | all but 15.6 to 16.4 us | the channel pattern at 400 kHz, rst_n low from 12.7 to 12.8 us, code 192 loaded at 13.2 us, an 80 fC hit in the second acquisition, then 30 and 15 fC hits |
| straddle         | cases_reset | 15.6 to 16.4 us | 20 fC below the code-192 threshold, its zero crossing on the first hand-over after the second release (15.78 us) |

The straddle case also prints the baseline error that the pulse leaves, referred to the input by A1 from the first unclipped hit. straddle_step_mv is the baseline 300 ns after the pulse less the servo's recovery extended from the 600 ns before it, as one exponential. straddle_baseline_mv is the baseline error at the first hit after that acquisition, and acquired_baseline_mv the one at the first hit after the first acquisition, both against the operating point of the deck with the logic outputs held after acquisition.

## 2 Results

The following table gives the figures of `signoff sim signoff/limen.toml BENCH --corner CORNER --samples 0` for the two benches at each corner.

| Bench       | Figure                  | tt    | ss_cold | ff_hot |
|-------------|-------------------------|-------|---------|--------|
| cases_codes | cases_errors            | 0     | 0       | 0      |
| cases_codes | errors_handover         | 0     | 0       | 0      |
| cases_codes | errors_code_change      | 0     | 0       | 0      |
| cases_codes | errors_hysteresis_limit | 0     | 0       | 0      |
| cases_codes | hys_code_end            | 4     | 4       | 4      |
| cases_codes | acquired_baseline_mv    | -2.57 | 1.45    | -2.27  |
| cases_reset | cases_errors            | 0     | 0       | 0      |
| cases_reset | errors_reset            | 0     | 0       | 0      |
| cases_reset | errors_straddle         | 0     | 0       | 0      |
| cases_reset | straddle_step_mv        | -0.33 | -0.31   | -0.29  |
| cases_reset | straddle_baseline_mv    | 0.11  | 0.27    | 0.30   |
| cases_reset | acquired_baseline_mv    | -0.24 | -3.97   | -0.89  |

The hysteresis limit of disc_ctrl applies hysteresis code 4 at threshold code 8 (hys_code_end). With the limit taken out of disc_ctrl, cases_codes at tt gave errors_hysteresis_limit = 3 (two missed, one extra), and the other cases stayed at zero. Out then rose at 23.02 us with no pulse at the input, as soon as code 8 and hysteresis code 15 were applied, and stayed high until the undershoot of the 20 fC hit at 25.54 us, so neither the 2 fC pulse nor the 20 fC hit gave an edge of its own.

## 3 Observations

The hits 20 ns before the hand-overs are 1 us apart, closer than the 400 kHz that the specification allows. Each holds the servo for about 1.1 us, so the servo stands still through the whole 3 us and medium phases. The error that the fast phase leaves (3.7 mV at the preamplifier output at tt, after an overshoot near the end of that phase) is therefore still there when acquisition ends (acquired_baseline_mv of cases_codes). Normal mode then removes it with its time constant of about 3.5 us, and no hit is judged wrongly at code 64.

Reset puts the servo back into fast mode, and that change kicks the baseline by about 6 mV at the preamplifier output (4 mV at the input) at tt. The excursion starts about 0.4 us after the reset, peaks 1.3 us after it, and is then pulled back by the fast mode. The same deck without the load of code 192 gave the same excursion, so it comes from the change of speed and not from the code. The straddling pulse arrives 3 us after the reset while the servo is still recovering, which is why its step is taken against the extended recovery. The 0.3 mV that the pulse leaves is reduced by the slower phases, and the second acquisition ends 0.11 to 0.30 mV off the operating point (straddle_baseline_mv).

Every load of a new code couples a glitch of up to about 20 mV into the preamplifier output for a few nanoseconds (12.5, 23.0 us in cases_codes and 13.2 us in cases_reset at tt). It gives no edge and leaves no baseline error that can be seen 1 us later.

## 4 Run time

The following table gives the CPU time of each run under `signoff sim`, post script included, as the lowest and highest of the runs made on this machine while it was shared with other simulations. Every run stays under 8 CPU-minutes, so both benches fit into CI at all three corners.

| Bench       | Simulated | tt             | ss_cold        | ff_hot         |
|-------------|-----------|----------------|----------------|----------------|
| cases_codes | 26.6 us   | 6.2 min        | 5.2 to 6.1 min | 5.6 to 6.6 min |
| cases_reset | 22.5 us   | 4.4 to 6.2 min | 6.4 min        | 4.7 to 7.0 min |

An earlier version of cases_reset, which ran 30 us with the reset at 17.7 us, took 9.0 CPU-minutes at ff_hot, so the reset was moved to 12.7 us and the pattern after it shortened.
