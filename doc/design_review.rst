===============================
limen channel: design review
===============================

1 Scope
=======

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand. Each finding below is a concrete case that breaks the plan, the fix taken into the architecture, and the test or run that covers it now. A finding marked *not yet covered* names the part that is still missing. Figures quoted as covered come from ``signoff sim signoff/limen.toml BENCH --corner tt`` on the schematic unless stated.

2 First review
==============

The first review found the following cases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold a short-channel input pair at 0.60 V common mode leaves its split tails with no headroom, so the preamplifier has no defined gain.
     - high
     - Input common mode 0.70 V and a pair of L = 0.5 um.
     - threshold bench prints tail_v_mv, the tails' drain voltage (330 mV at tt on the extracted preamp); delay bench prints overload_tail_v_mv during the 80 fC hit.
   * - R2
     - A locally cross-coupled pair on a small tail never folds, so rising and falling trips coincide at hysteresis code 15.
     - high
     - Hysteresis current steered across the degeneration by the decision; the cross-coupled pair only adds gain.
     - hysteresis bench, hys_top_mv = 22.3 to 23.6 mV over the corners; the thr_stage configuration's own row stage_hysteresis_top on the drawn cell alone (26.6 to 32.5 mV at the stage input).
   * - R3
     - The output driver's offset was left out of the spread, and a fast driver pair alone adds about 1.9 mV at the input.
     - high
     - A low-offset gain stage heads the driver; spread and delay are one budget.
     - threshold_spread (30 samples, three corners) and delay_20fc; make spread GROUP=out_driver gives 0.62 and 1.11 mV at ss_cold and ff_hot (doc/spread.md). Neither row is met (1.17 to 1.45 mV and 4.16 to 4.33 ns).
   * - R4
     - A plain gm-C output gives a DC loop gain well below 1, so most of the preamplifier offset stays.
     - high
     - Cascoded output for a DC loop gain of at least 100 in every speed, auxiliary range 30 mV at the input.
     - servo_loop prints dc_gain_db and residual_mv; threshold_spread.
   * - R5
     - Clipped 80 fC hits at 400 kHz leave a positive-lobe deficit that the servo turns into a rate-dependent baseline shift.
     - medium
     - Integrator held from each leading edge for about 300 ns.
     - channel bench (baseline_mv with 80 fC hits); baseline_shift on the model bench (80 fC hits at 400 kHz, 0.63 mV at tt).
   * - R6
     - Hits during fast acquisition move the baseline by millivolts, and a released blank mid-hit gives a late edge.
     - high
     - Hold in every speed, medium speed last, blank released only with the decision low, reacquire port.
     - channel bench from the supply ramp with 80 fC hits (errors, acquire_us); cases_codes (80 fC hits 20 ns before each hand-over) and cases_reset (reset in mid-run) on transistors at every corner.
   * - R7
     - Code 255 needs more than the preamplifier's swing, so high codes never fire.
     - high
     - Larger load drop, checked at ss_cold.
     - preamp bench clip_mv (475 mV at tt); threshold_range bench not yet built.
   * - R8
     - Hysteresis above the threshold holds the output high after a small pulse.
     - medium
     - disc_ctrl limits hysteresis to the threshold less 2 mV.
     - logic bench (the limit for all 4,096 code pairs); cases_codes hysteresis_limit case on transistors (threshold code 8 with hysteresis code 15, applied as code 4).
   * - R9
     - Large matched gates on the preamplifier node add 0.7 to 1 ns at ss_cold.
     - high
     - The servo senses through 50 kOhm of rhigh (its larger pair needs the lower value for phase margin); the stage's area is in the delay budget.
     - delay bench on the extracted core; the node split at ss_cold is in doc/spread.md (preamplifier node 0.71 ns). delay_20fc is not met.
   * - R10
     - Split-tail current mismatch and the DAC's shared reference mirror were missing from the spread budget.
     - high
     - Both budget lines added, with a single tail between two degeneration halves.
     - threshold_spread (30 samples); the per-block runs of doc/spread.md give thr_dac 0.13 mV and bias_gen 0.39 to 0.47 mV, the latter after idac was copied by large devices (1.93 mV before).
   * - R11
     - A plain pair at 1 uA gives 7 us instead of a slow servo, and degenerating it converts current mismatch into offset.
     - medium
     - Output current divided, bypassed in the fast speeds. The divided output then set the spread (1.09 mV at the input from the OTA alone), so the division was removed: normal mode runs the full copies at 1 uA of tail with a time constant of about 3.5 us, still over 200 times the shaper's peaking time (doc/notes/servo_ota-normal-mode-offset.md).
     - servo_loop prints ugf_slow_hz (45 kHz at tt) and ugf_fast_hz; make spread GROUP=servo_ota gives 0.17 mV at ss_cold.

3 Second review
===============

The second review, and three further readings of the revised plan, found the following cases. S1 to S4 are the four cases of the second review's own list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A stage gain of 5 and the full threshold range do not fit 1.08 V, and with buildable loads the driver's offset breaks the spread.
     - high
     - A1 = 1.5, a gain stage at the head of out_driver, loads sized for code 255.
     - threshold_spread, threshold_range (thr_255_mv, errors_255), dac rows.
   * - S2
     - At code 255 the preamplifier clips at the trip level, so a channel 1 % off never fires.
     - high
     - Clipped output at least 1.2 times the code-255 trip at every corner.
     - clip_margin bench (clip_margin_pct over 30 samples at every corner) and errors_255.
   * - S3
     - A pulse below a code-192 threshold straddling the fast-to-medium hand-over leaves a baseline error that outlasts acquisition.
     - medium
     - Four speeds with slewed hand-overs. With the undivided servo the three acquisition codes share one speed, and the only hand-over steps the tail from 4 to 1 uA over about 2 us.
     - model bench handover_error_mv (20 fC below a code-192 threshold straddling each hand-over, held at 0.3 mV by 20 us); cases_reset straddle case on transistors at the first hand-over.
   * - S4
     - If the hold followed the blanked output, no hit would be held during acquisition.
     - medium
     - Hold taken from the decision before blanking.
     - channel bench with 80 fC hits from power-up; out_driver bench checks the hold during acq = 11.
   * - R12
     - A high-impedance stage output with a large driver pair puts a 2.4 ns pole at ss_cold.
     - high
     - Superseded by R18.
     - delay_20fc.
   * - R13
     - Abrupt speed hand-overs leave straddle residues near 0.3 mV at 20 us.
     - high
     - Every hand-over slewed over at least 1 us; phases sized with the model.
     - servo_ota bench handover_us; model bench handover_error_mv.
   * - R14
     - At code 255 and 1.08 V the stage loads drop too much for the driver's tail.
     - medium
     - Superseded by R17 (load current independent of the code).
     - thr_stage bench vds_margin_mv at code 255.
   * - R15
     - The auxiliary gain was not rescaled after A1 changed.
     - medium
     - G_aux = 0.15, g_ota restated for every speed.
     - preamp aux_gain (-0.13 at tt); servo_loop dc_gain_db.
   * - R16
     - A hold switch that injects 1 fC a hit moves the baseline by about 1 mV at 400 kHz.
     - high
     - Hold made inside the OTA: the copies' gates are frozen and their current is steered into a follower of vc for about 1.1 us.
     - channel bench baseline_mv with 80 fC hits at 400 kHz (0.02 to 0.05 mV over the corners); servo_ota bench hold_charge_fc.
   * - R17
     - A threshold current into one load unbalances the pair, so the trip carries a VGS difference and code 255 lands above the clip.
     - high
     - Threshold and hysteresis currents flow across the degeneration, each DAC cell a PMOS source and an NMOS sink in series.
     - threshold_code64 (59.7 mV at tt); dac rows.
   * - R18
     - The delay table left out Miller and drain capacitance, about 4 ns in all at ss_cold.
     - high
     - R_T = 2 kOhm a half, 1.9 kOhm preamplifier load, 5.3 kOhm stage load, table recomputed.
     - delay_20fc (not met at tt on the first cut).
   * - R19
     - A cross-coupled pair at hysteresis code 0 adds its own offset, and the regenerating stage was missing from the spread table.
     - high
     - The cross-coupled tail follows the hysteresis code, so it carries nothing at code 0.
     - threshold_spread at hysteresis code 0; hysteresis bench.
   * - R20
     - At ff_hot and code 255 the stage's high side enters triode.
     - medium
     - Load drop of at most about 0.16 V, checked at ff_hot.
     - thr_stage bench vds_margin_mv at ff_hot.
   * - R21
     - The driver needs more current than budgeted, and the power sum missed the hysteresis currents.
     - medium
     - Driver sized from gm/I, every standing current in the sum.
     - power_typical; the out_driver's regenerating tail and sink were cut to 30 and 15 uA to meet it (doc/notes/power-typical.md).
   * - R22
     - gm/I at ff_hot is lower than assumed, so A2 is 1.3 and the spread reaches 1.03 mV.
     - high
     - A2 taken as 1.3, the regenerating pair enlarged, budgets recomputed.
     - threshold_spread at ff_hot.
   * - R23
     - A driver gain of 4 into 3 kOhm is beyond weak inversion at 30 uA a side.
     - high
     - Gain of about 3 with about 4 kOhm loads.
     - out_driver bench a3 (2.59 at tt with 4.8 kOhm loads).
   * - R24
     - 24 flip-flops clocked at 40 MHz take most of the power margin.
     - medium
     - disc_ctrl gates its clock once acquisition has ended.
     - rtl/disc_ctrl.sv uses the kit's clock-gate cell, and the logic bench checks that the registers see no clock edge while gated; the flow's power report is not read.
   * - R25
     - With series DAC cells no single branch current equals the threshold, so a current read misses DNL.
     - medium
     - The dac bench finds each trip by holding the stage output differential at zero.
     - dac bench.

4 Third review
==============

The third review ran the landed channel and read the revision of the plan. The figures below come from ``signoff sim`` on the schematic unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - 20 fC at ss_cold: four resistively loaded nodes and a 1.8 ns regenerating stage gave 4.2 to 4.3 ns extracted against 3 ns.
     - high
     - A cap_cmim across each degeneration: 1.2 pF between the preamplifier's sources and 0.65 pF between the thr_stage's.
     - delay_20fc and walk_20_80fc at every corner, extracted. The row is still missed (signoff/pending).
   * - R27
     - A zero that advances the chain lets a pulse below the static threshold fire, and without one a pulse above it can give no edge.
     - high
     - pulse_window bench: 15 ns pulses at 0.96 and 1.04 of the static threshold of the same run, codes 64 and 192.
     - pulse_window_errors at every corner. Each zero alone held the window at tt and ss_cold. Together they fire the 0.96 pulse at ss_cold on the schematic, and ff_hot misses the 1.04 pulse at every value tried (doc/notes/preamp-zero-tracking.md, doc/notes/thr_stage-degeneration-zero.md).
   * - R28
     - At ff_hot A2 is 1.24, so the driver's offset reaches the input nearly undivided.
     - high
     - PMOS sources from pbias under the thr_stage loads, loads 1.44 times longer, A2 1.39 to 1.68.
     - threshold_spread at every corner. A faster, better matched driver (0.61 mV alone at ff_hot) chattered on a slow release and was not kept (doc/notes/out_driver-release-chatter.md).
   * - R29
     - The 2/1 um bias diodes and the small rhigh move every block's current and A1.
     - medium
     - rhigh at eight times its first area. Bias diodes of 30 um^2 are not yet in place.
     - make spread: preamp 0.182 mV at ff_hot. A pbias diode at L = 4 um gave 0.30 mV for bias_gen but stopped the servo nulling at ss_cold, so the diodes stay at 2/1 um (doc/notes/bias_gen-pbias-servo-null.md).
   * - R30
     - An ideal 10 uA into about 26 pF of gate stops ngspice at node ibias.
     - medium
     - 50 kOhm and a 20 x 20 um cap_cmim between the ibias pin and the copies' gates, and a bench source of 50 MOhm and 1 pF (benches/bias.inc).
     - clip_margin and errors_255 in CI. The threshold_range run at tt that stopped there ran to its end once with the filter (doc/notes/channel-timestep-ibias.md).
   * - R31
     - thr_dac's NMOS halves sank 16 % more than its PMOS halves delivered.
     - medium
     - A static cascode over every sink from a four-unit replica, reference ratio trimmed by sizing.
     - thr_stage bench sink_ratio_full 0.990 to 1.013 at the three corners (doc/notes/thr_dac-static-cascodes.md).
   * - R32
     - The code-15 hysteresis sat 17 % above 20 mV.
     - low
     - Hysteresis currents reduced to 21.2 mV at tt, which keeps the thr_stage's own hysteresis row.
     - hysteresis_top at every corner (doc/notes/thr_stage-hysteresis-rows.md).
   * - R33
     - CI took 28 to 35 minutes.
     - medium
     - Two whole-channel runs a corner and a faster DAC bench.
     - Not yet done. ci_time stands in signoff/pending.
   * - R34
     - Loads three times longer slowed the thr_stage node more than the zeros buy back.
     - high
     - Loads held at 1.44 times.
     - delay_20fc at every corner; doc/spread.md.
   * - R35
     - PMOS sources carrying two thirds of a side fall out of saturation at the baseline.
     - medium
     - Sources of 16/3.7 um carrying about 9 uA of about 28 uA a side.
     - benches/thr_stage.sp prints their VDS. They are still in triode at the baseline (76 to 92 mV at code 64), because their VDSS exceeds the 0.16 V load drop allowed at code 255. source_saturation stands in signoff/pending.
   * - R36
     - At ff_hot and code 255 the high side's source keeps too little VDS.
     - medium
     - Load drop of at most 0.16 V at the code-255 trip with hysteresis code 15.
     - thr_stage bench: drop_255 of 154 to 158 mV and pair margin of 40 to 188 mV at the three corners; errors_255 at ff_hot.
   * - R37
     - One merged whole-channel run would last 40 minutes or more.
     - medium
     - Two runs a corner split by starting state.
     - Not yet done, with R33.

5 Cases found in verification
=============================

The following cases were found by the benches and the model after the reviews, not by a reviewer. The hold time-out changes the architecture and has not had a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With the decision high and the hold asserted, the frozen servo keeps any error above the falling trip, so a DC error above a low threshold freezes the channel (found by the model bench, seen on transistors after an operating point at code 15).
     - high
     - Hold time-out in out_driver: a decision high for more than about 5 us stops refreshing the hold, and the servo resumes about 1.1 us later.
     - hold_release bench and row (out falls 9.2 to 9.7 us after a 20 mV step above the code-12 trip; without the time-out it never fell).
   * - V2
     - About one channel transient in a hundred stops with a time step too small at node ibias as the decision regenerates, and gives no value.
     - medium
     - None yet (doc/notes/channel-timestep-ibias.md).
     - clip_margin and errors_255 stand in signoff/pending with the runs that stopped.
   * - V3
     - Datasheet overstated: code-0 hysteresis included fast-ramp lag, the 2 mV limit ignored it, the pulse window stopped at 1.04, rows were the earlier channel's.
     - low
     - Text narrowed; rows rerun.
     - Clean-clone CI of 93c6694.
