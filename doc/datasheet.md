# limen leading-edge discriminator, datasheet

## 1 Description

limen is the leading-edge timing discriminator of one channel of a drift-tube muon readout chip in IHP SG13G2. It compares the shaper's differential bipolar pulse with an 8-bit threshold of 0.94 mV per code and gives one CMOS pulse per hit into a 30 fF TDC input. The channel-to-channel threshold spread is set without trim. A continuous gm-C servo around the preamplifier nulls the offsets of the preamplifier and of the shaper while hits arrive, because a bipolar shaper pulse has zero net area. The threshold and the hysteresis are injected after the servoed stage, where the servo never sees them, so the spread that is left comes from the stages after the preamplifier, divided by its gain of 1.5.

The channel runs from 1.08 to 1.32 V over -20 to 85 C and draws 10 uA of bias from the bench. The logic, disc_ctrl, holds the codes and steps the servo through its acquisition sequence after reset.

## 2 Block diagram

The signal path and the servo loop are shown below.

```
            +-----------+  o1p/o1n   +---------------+  o2p/o2n  +------------+
 inp/inn -->|  preamp   |----------->|   thr_stage   |---------->| out_driver |--> out (30 fF)
 (shaper)   | A1 = 1.5  |     |      | DAC current   |<----------| gain stage |
            +-----------+     |      | across R_T    |  dec/decb | to CMOS,   |
               ^ aux pair     |      | hysteresis    |           | blank, hold|
               | vc        rhigh     +---------------+               |
            +-----------+            ^        ^ hys[3:0]         hold |
            | servo_ota |<---------------------------------------------+
            | cap_cmim  |       +---------+
            +-----------+       | thr_dac |  thr_t[14:0] thr_b[3:0]
               ^ acq[1:0]       +---------+
            +----------------------------------------------------------+
            | disc_ctrl: code registers, thermometer decode,           |
            | hysteresis limit, acquisition sequencer, clock gate      |
            +----------------------------------------------------------+
            bias_gen: ibias (10 uA from the bench) to every block
```

The blocks are listed in the following table.

| Block | Function |
|---|---|
| preamp | NMOS pair (L = 0.5 um) with rppd and rhigh source degeneration and rppd loads, gain 1.5, auxiliary degenerated pair into the loads for the servo |
| servo_ota | gm-C integrator on 10 pF of cap_cmim, sensing the preamplifier output through rhigh, with a hold input and an acquisition speed |
| thr_stage | NMOS pair with its degeneration in two 2 kOhm rppd halves, threshold and hysteresis currents across the degeneration, rppd loads, cross-coupled pair biased by the hysteresis code |
| thr_dac | 15 unary cells of 16 LSB and 4 binary cells, each a PMOS source and an NMOS sink in series, steered across the thr_stage degeneration or into its tail |
| out_driver | resistively loaded gain stage of about 2.6, regenerating differential to single-ended stage, decision lines, blanking latch, hold one-shot with its time-out and the output NOR into 30 fF |
| bias_gen | mirrors the 10 uA bias to every block, a spare output for a later converter |
| disc_ctrl | SystemVerilog: code registers, thermometer decode, hysteresis limit, acquisition sequencer and clock gate |

## 3 Ports and codes

The channel's ports are listed in the following table. The analog top is `limen_channel` (spice/limen_channel.sp) and the logic is `disc_ctrl` (rtl/disc_ctrl.sv).

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | shaper output, positive pulse on inp, common mode 0.70 V |
| ibias | input | 10 uA sunk from the bench into a diode-connected NMOS |
| ispare | output | spare copy of the bias (5 uA sink) for a later converter |
| thr_code[7:0] | logic input | threshold, 0.9375 mV per code at the shaper output, code 64 = 60 mV |
| hys_code[3:0] | logic input | hysteresis, 1.333 mV per code, code 15 = 20 mV |
| load | logic input | copies thr_code and hys_code into the code registers |
| reacquire | logic input | restarts the acquisition sequence |
| clk, rst_n | logic input | 40 MHz clock, reset asserted low |
| out | output | CMOS, high while the input is above the threshold |

The analog block takes the decoded lines from disc_ctrl, as listed in the following table.

| Line | Meaning |
|---|---|
| thr_t14 to thr_t0 | thermometer decode of thr_code[7:4], each line 16 LSB |
| thr_b3 to thr_b0 | thr_code[3:0], binary cells of 8, 4, 2 and 1 LSB |
| hys3 to hys0 | applied hysteresis code, limited at threshold codes below 24 (below) |
| acq1, acq0 | servo speed: 00 normal, any other code acquisition |

After reset the code registers hold threshold code 64 and hysteresis code 0. The applied hysteresis is min(hys_code, floor((45 thr_code - 96) / 64)) and never below zero, so that the falling trip point stays above the baseline and out does not stay high after a small pulse. The limit assumes 1.333 mV per hysteresis code and none at code 0, so below threshold code 24 the falling trip can lie less than 2 mV above the baseline. From threshold code 24 up the full hysteresis code is applied.

## 4 Operation

### 4.1 Threshold

The preamplifier drives the thr_stage pair. A DAC cell that is on sends its current from its PMOS source into the source of one pair device, through both degeneration halves, and out of the other source into its NMOS sink. A cell that is off sends the same current from its PMOS into the tail node and out through its NMOS. The stage therefore trips where the pair's currents are equal, at

thr = n 2 I_thr R_T / A1

at the input, with n about 1.13 from the body effect of the high side. The threshold is set by resistors and currents, and the pair's gm does not enter it. The DAC draws its full-scale current at every code, so the stage's currents and its output common mode do not move with the code.

Each degeneration carries a cap_cmim between the pair's sources, 1.2 pF in the preamplifier and 0.65 pF in the thr_stage. It puts a zero in each stage, so a ramp reaches the decision earlier, while the DC trip and with it the threshold law stay where they are. The advance is largest at ss_cold, where the degeneration resistors are highest, and the chain's lag is largest at ff_hot, so 15 ns pulses just below or above the threshold are not judged alike at every corner: at ss_cold a pulse at 0.96 of the threshold fires at code 64, and at ff_hot one at 1.04 gives no edge (pulse window in sections 5 and 11). PMOS sources from pbias under the thr_stage loads carry about a third of each side's current, so the loads can be longer for more gain at the same drop.

### 4.2 Hysteresis

While the decision dec is high, the hysteresis cells inside thr_stage inject their current across the degeneration in the opposite sense, and the cross-coupled pair takes its tail from the same code. The falling trip point is then lower by about 1.2 mV per code (1.18, 1.28 and 1.08 mV at tt, ss_cold and ff_hot, the hysteresis at code 15 less that at code 0 over 15, from section 5), and the rising one stays where the DAC sets it. At hysteresis code 0 the cross-coupled pair carries no current, and the hysteresis that remains is that of the regenerating stage in out_driver (section 7).

### 4.3 Servo and acquisition

The servo OTA integrates the preamplifier output, sensed through rhigh, on 10 pF and drives the auxiliary pair's gate vc, which pulls the preamplifier output to zero on average. In normal mode (acq 00) the OTA's tail carries 1 uA and the loop's time constant is about 3.1 us at tt and 3.4 us at ff_hot (section 5). Any other code of acq adds 3 uA, which gives about 1.1 us for acquisition. The change between the two speeds is ramped over about 2 us by an RC on the tail switch, so that a pulse straddling it leaves almost no error. The loop is stable in both speeds (section 5). disc_ctrl steps acq through 11, 10 and 01 for 3 us, 1 us and 1 us after reset or reacquire, then holds 00 and gates the clock of its registers until the next load or reacquire.

Hits above the threshold clip the preamplifier, and a clipped lobe no longer has zero area. The hold, taken from the decision before the blanking, therefore freezes the OTA's output copies from each rising decision until about 1.1 us after the decision has fallen, in every speed. The OTA's current is then steered into a follower of vc instead of being switched off at the capacitor, so the hold puts almost no charge on it. A decision that stays high for more than about 5 us times the hold out, so that a DC error above the trip cannot freeze the servo (hold_release in section 5).

### 4.4 Output

The output is low while acq is not 00. Once acq has returned to 00, the blanking is released only when the decision is low, so a hit in flight at the end of acquisition gives no late edge. Each pulse above the pulse window of section 11 then gives exactly one rising edge of out.

## 5 Electrical characteristics

The following table gives the figures at the three corners of the sign-off: tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -20 C, resistors and capacitors at their worst case) and ff_hot (ff, 1.32 V, 85 C, best case). The source column says whether a figure comes from the transistors with the drawn core extracted (preamp and thr_stage from their layout, capacitance only, the other blocks from their schematics) or from the model. Every figure comes from `signoff run signoff/limen.toml` in the clean-clone CI of commit 93c6694 (`bash .ci/run`). The hysteresis at code 0, which no row uses, comes from `signoff sim signoff/limen.toml hysteresis_zero --corner CORNER --samples 0` on the same netlists. A figure over 30 samples is the worst sample, except the spread, which is the standard deviation (n - 1) of the samples' thresholds. Where a run gave no value, signoff gave no figure for the row at any corner, and the figures of the other corners were read from the run logs of that CI. "No value" marks such a run (section 11).

| Parameter | Bench | Source | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Threshold at code 64 | threshold | extracted | 58.7 mV | 61.9 mV | 55.7 mV | 45 to 75 mV |
| Threshold spread at code 64, one sigma of 30 samples | threshold | extracted | 1.25 mV | 1.15 mV (29 samples, one no value) | 1.56 mV | at most 1.0 mV, not met |
| Threshold at codes 1, 128 and 255 | threshold_range | extracted | 1.7, 115.3, 241.5 mV | 1.6, 122.4, 255.1 mV | 1.8, 108.1, 226.5 mV | 0 to 240 mV span |
| Missed or extra edges with 80 fC hits at code 255 | threshold_range | extracted | 0 | 0 | 0 | 0 |
| DAC largest DNL, worst of 30 samples | dac | extracted | 0.18 LSB | 0.21 LSB (29 samples, one no value) | 0.16 LSB | at most 0.8 LSB |
| DAC code steps that do not increase, 30 samples | dac | extracted | 0 | 0 (29 samples, one no value) | 0 | 0 |
| Delay at 20 fC, threshold crossing to out | delay | extracted | 3.41 ns | 2.96 ns | 4.20 ns | at most 3 ns, not met |
| Walk, delay at 20 fC less at 80 fC | delay | extracted | 0.06 ns | -0.36 ns | 0.54 ns | at most 1.2 ns |
| Errors on 15 ns pulses at 0.96 and 1.04 of the threshold, codes 64 and 192 | pulse_window | extracted | 0 | 1 | 2 | 0, not met |
| Hysteresis at code 15, rising trip on 200 mV/us less falling trip on 20 mV/us | hysteresis | extracted | 21.9 mV | 22.7 mV | 21.4 mV | 14 to 26 mV |
| Hysteresis at code 0, measured as at code 15 | hysteresis_zero | extracted | 4.3 mV | 3.6 mV | 5.2 mV | reported |
| Power, 80 fC at 400 kHz, hysteresis code 15 | power | extracted | 506 uW | | | at most 650 uW |
| Missed hits and extra edges from power-up | channel | extracted | 0 | 0 | 0 | 0 |
| Acquisition time from the supply's 90 % point | channel | extracted | 8.1 us | 5.6 us | 15.6 us | at most 20 us |
| Missed hits and extra edges in the mode-change cases | cases_codes, cases_reset | extracted | 0 | 0 | 0 | 0 |
| Servo phase margin, normal mode | servo_loop | extracted | 73.4 deg | 71.1 deg | 76.0 deg | at least 60 deg |
| Servo phase margin, acquisition | servo_loop | extracted | 69.1 deg | 63.3 deg | 71.8 deg | at least 60 deg |
| Servo time constant, normal mode | model (AC of the transistors) | extracted | 3.14 us | no value | 3.43 us | 2.5 to 6 us |
| Servo time constant, acquisition | model (AC of the transistors) | extracted | 1.07 us | no value | 1.16 us | |
| Release of a DC error 20 mV above the code-12 trip | hold_release | extracted | 8.8 us | 9.3 us | 8.8 us | at most 20 us |
| Preamplifier gain A1 | preamp | extracted | 1.51 | 1.52 | 1.49 | 1.35 to 1.65 |
| Clip margin at code 255, worst of 30 samples | clip_margin | extracted | 23.5 % (29 samples, one no value) | 20.3 % | 25.7 % | at least 20 % |
| Input-referred noise, 1 Hz to 100 MHz | noise | extracted, estimate | 176 uV | 176 uV | 170 uV | at most 500 uV |
| 20 fC delay, model less transistors | model | model | 49 ps | no value | 54 ps | at most 200 ps |
| Baseline shift, 80 fC hits at 400 kHz | model | model | 0.54 mV | no value | 0.52 mV | under 1 mV, stretch |
| Baseline at 20 us after a 20 fC pulse straddling a hand-over, worst | model | model | 0.0005 mV | no value | 0.0004 mV | at most 0.3 mV |
| Walk, delay at 10 fC less at 100 fC | model | model | 0.28 ns | no value | 1.43 ns | reported |
| Settling from power-up within 0.3 mV | model | model | 2.6 us | no value | 3.5 us | reported |

Both hysteresis rows take the rising trip on the probe's 200 mV/us ramp and the falling trip on a 20 mV/us ramp, so they include the channel's lag on the fast ramp. The static hysteresis, with both trips taken on a slow ramp, is smaller (section 7). The code-64 threshold row takes the rising trip on the same 200 mV/us ramp, and the pulse window's ratios are taken against that trip in the same run.

The threshold law over all codes, from the model's scan, gives 1.00, 59.2 and 235.5 mV at codes 1, 64 and 255 at tt with a largest DNL of 0.03 LSB. On the transistors, the code-255 threshold is held by errors_255 (80 fC hits at code 255 never missed) and by the clip margin, so that a channel whose trip is high still fires.

## 6 Input-referred noise

The input-referred noise is estimated from `.noise` about the operating point at threshold code 64, hysteresis code 0 and normal servo speed (benches/noise.sp). ngspice has no periodic noise analysis, and the clocked logic and the regenerating stage are not represented by the linearised circuit, so the figure is an estimate. The output noise at o2p - o2n, integrated from 1 Hz to 100 MHz, is referred to the input by the gain at 1 MHz, because the servo removes the signal gain at low frequency while its own noise still reaches o2. The port's 1 kOhm resistors are noiseless in the bench, so the figure is the channel's own.

The following table gives the estimate at each corner, from the noise bench of the clean-clone CI of 93c6694.

| Corner | Gain to o2 at 1 MHz | Output noise at o2 | Input-referred noise |
|---|---|---|---|
| tt | 2.23 | 391 uV | 176 uV |
| ss_cold | 2.46 | 432 uV | 176 uV |
| ff_hot | 2.00 | 341 uV | 170 uV |

Most of the noise lies above 10 MHz (doc/notes/noise-estimate.md), so the upper end of the band sets the figure.

## 7 Hysteresis at the zero setting

With the hysteresis code at 0 the cross-coupled pair of thr_stage carries no current, and the hysteresis that remains is the regenerating stage's own, divided by the gain in front of it. The hysteresis_zero bench measures it as the hysteresis bench does at code 15, as the rising trip on a 200 mV/us ramp less the falling trip on a 20 mV/us ramp, so it includes the channel's lag on the fast ramp. It is 4.3, 3.6 and 5.2 mV at tt, ss_cold and ff_hot (extracted core, `signoff sim signoff/limen.toml hysteresis_zero --corner CORNER --samples 0` on 93c6694). The static hysteresis at code 0, with both trips taken on a slow ramp, was not measured by a bench of the project; the lag raises the rising trip on the fast ramp, so the static figure is smaller. No bench of the project checks that a slowly crossing input at hysteresis code 0 gives only one edge, and with so little hysteresis it can give more than one. The same holds beside the code-15 figures of section 5. The threshold rows are taken on the rising trip, which this hysteresis does not move.

## 8 Real-number model

model/limen_model.sv is a real-number SystemVerilog model of the channel, run under Icarus. It carries the threshold law with a fitted scale, offset and segment gain, the hysteresis, the residual offset, the preamplifier's gain and clip, the delay law t = t0 + k / sqrt(slope) in the input slope at the crossing, the hold, the servo's time constants with the ramped change of speed, and the blanking. The model bench (`python3 -m measure.model`) simulates the characterisation decks in benches/model/ through the same cells and corner that signoff gives it, fits the parameters, runs the model and compares it with the transistors. The delay law is fitted on 30, 50 and 80 fC, and its 20 fC delay is compared with the transistors' own 20 fC run.

The following table compares the model with the transistors at each corner (model bench of the clean-clone CI of 93c6694). At ss_cold the model bench gave no value, because its code-31 and code-32 characterisation decks rejected their own runs, which started with out high or the preamplifier output not nulled (section 11).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 20 fC delay, model | 3.46 ns | no value | 4.25 ns |
| 20 fC delay, transistors | 3.41 ns | 2.96 ns | 4.20 ns |
| Code-64 threshold, model | 59.2 mV | no value | 56.1 mV |
| Code-255 threshold, model | 235.5 mV | no value | 222.9 mV |
| Code-1 threshold, model | 1.00 mV | no value | 1.16 mV |
| Scan DNL, model | 0.029 LSB | no value | 0.028 LSB |

The threshold law is fitted on codes 31, 32, 64 and 192 and is linear in the current, so the model lies 6.0 and 3.6 mV below the transistors' code-255 trip at tt and ff_hot (241.5 and 226.5 mV) and 0.7 and 0.6 mV below their code-1 trip (1.7 and 1.8 mV). The three acquisition codes share one time constant in the circuit, so two of the model's three hand-overs change nothing.

The model runs what the transistors cannot run in CI: the threshold scan over all 256 codes, the walk from 10 to 100 fC, the settling from power-up over 1 ms, and a 20 fC pulse below a code-192 threshold straddling each hand-over. The following plots come from tools/plot_model.py on the model run at tt of the same CI, which `make model-plots` repeats.

![Threshold scan, model at tt](model-threshold.png)

![Delay over charge, model at tt](model-walk.png)

![Baseline from power-up, model at tt](model-settling.png)

## 9 Logic

disc_ctrl synthesises to 185 cells (2,731 um^2) and goes through the kit's stock OpenROAD flow (flow/run.sh) with a 25 ns clock, a 5 % derate and the slow and fast Liberty corners of the kit. The final report of the flow gives a design area of 3,466 um^2 at 53 % utilisation. The following table gives the flow's figures, read with one corner loaded at a time.

| Figure | Value |
|---|---|
| Violations after detailed routing | 0 |
| Setup slack, slow corner | 16.79 ns |
| Hold slack, slow corner | 0.50 ns |
| Setup slack, fast corner | 18.51 ns |
| Hold slack, fast corner | 0.15 ns |
| Failed checks of the self-checking testbench | 0 |
| Outputs unknown after reset | 0 |

The self-checking testbench (tb/disc_ctrl_tb.sv) runs disc_ctrl with the model. It checks the reset values and the acquisition sequence, reacquire in mid-run, load, the decode of every threshold code, the hysteresis limit for all 4,096 code pairs, the clock gate, and one edge for a 40 fC pulse and none for 3 fC through the model. The reset test (tb/disc_ctrl_reset_tb.sv) counts every output bit that is X or Z after reset.

## 10 Layout

The core, preamp and thr_stage, is drawn by one Magic script each (layout/preamp.tcl, layout/thr_stage.tcl). The input pairs are common-centroid, ABBA over two rows with dummies, and the load and degeneration resistors are interleaved. The degeneration capacitors sit above each cell's pair, and the thr_stage's PMOS load sources form one interleaved row with dummies in their own n-well and guard ring. The preamp covers 2495 um^2 and the thr_stage 10364 um^2. Both cells are DRC clean and match their schematics in signoff's LVS, and every channel bench simulates their capacitance-only extraction. The plots below come from tools/layout_png.py.

![preamp layout](layout-preamp.png)

![thr_stage layout](layout-thr_stage.png)

## 11 Limits not met

Two binding rows of the specification are not met, and both stand in signoff/pending with their figures, together with the project's own rows that are still open. The figures are those of section 5, from the clean-clone CI of 93c6694.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| Threshold spread | 1.25, 1.15 (29 samples) and 1.56 mV sigma at tt, ss_cold and ff_hot | 1.0 mV | The out_driver line is 1.03 mV at ff_hot on its own (doc/spread.md). A faster driver with a 0.61 mV line chattered on a slow release and was not kept. |
| Delay at 20 fC | 3.41, 2.96 and 4.20 ns | 3 ns | ff_hot is the slowest corner, where gm/I and the bcs resistors lower every stage gain in front of the driver (doc/spread.md, section 4). |
| Pulse window | 0, 1 and 2 errors on pulses at 0.96 and 1.04 of the threshold; the window spans about 0.92 to 1.06 of it (below) | 0 | The zeros advance most at ss_cold and the chain lags most at ff_hot, so no fixed pair of capacitors holds both. |
| Clip margin | no value in one of 90 runs | every run at least 20 % | One transient stopped with a time step too small at node ibias, although the reference is now filtered (doc/notes/channel-timestep-ibias.md). |

The pulse window is the band of heights of a 15 ns pulse within which the pulse can give an edge at one corner and none at another. Its ratios are taken against the threshold on the probe's 200 mV/us ramp in the same run. Copies of the pulse_window deck with other pulse heights were run by hand with `signoff sim` on 93c6694 (extracted core, not part of CI). A pulse at 0.92 gave no edge at codes 64 and 192 at ss_cold and ff_hot. In CI a pulse at 0.96 fired at ss_cold at code 64 only and gave no edge elsewhere, and one at 1.04 fired at tt and ss_cold and gave no edge at ff_hot at either code; at code 192 that pulse is about 22 fC (8 mV/fC), inside the hit range. Pulses at 1.06, 1.08 and 1.15 fired at ff_hot and pulses at 1.10 at ss_cold and ff_hot, at both codes. So of the heights run, 0.92 never gave an edge and 1.06 and above always did, while 0.96 and 1.04 were judged by corner. The threshold on the probe's ramp lies above the trip on a slower ramp by the channel's lag, which no bench measures (section 7), so against a slowly measured threshold the upper end of the window lies further above it than 1.06.

In the same CI some ss_cold runs gave no value: dac sample 16 printed no figures, threshold sample 17 failed its operating point, and the model bench's code-31 and code-32 characterisation decks rejected their own runs, so dac_dnl, dac_monotonic and the model's rows are listed in signoff/pending for ss_cold, with the servo capacitor fault that depends on servo_tau_normal. The drawn preamp and thr_stage passed their own configurations in that CI (SIGNOFF PASS, 2495 and 10364 um^2). The PMOS sources under the thr_stage loads sit in triode at the baseline, because their saturation voltage exceeds the load drop allowed at code 255. The crossings of the specification's ranges were run once on an earlier cut (doc/crossings.md).
