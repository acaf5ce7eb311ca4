# Preamplifier at half current with its zero

## 1 Design

The preamplifier runs at 58 uA a side instead of 111 uA, which frees about 115 uA for the output driver. Every resistor that sets a gain or a drop is doubled and every device that sets a current or a gm is halved, so current densities, gm/I, VGS and voltage drops stay those of the previous cell. The tails then got 4 % more width for the clip margin over mismatch, with XRS lengthened to match (see the note on the clip margin at half current). A1 = R_L / (n R_S / 2 + 1/gm) and the clipped swing of about 2 I_tail R_L therefore keep their values and their tracking over corners. A cap_cmim across the degeneration adds a zero, and the rhigh part of the degeneration is drawn at eight times its former area for the matching of the A1 ratio (see the note on the preamplifier's share of the threshold spread).

The following table lists each device that changed.

| Instance | Previous | Now | Reason |
|---|---|---|---|
| XRLP, XRLN | rppd 2 x 15.3 um, 2.0 kOhm | rppd 2 x 30.9 um, 4.0 kOhm | doubled at twice the area |
| XMINP, XMINN | 40/0.5 um, ng = 8 | 20/0.5 um, ng = 4 | same current density and gm/I |
| XRS | rppd 1 x 10.5 um, 2.8 kOhm | rppd 1 x 22.3 um, 5.8 kOhm | doubled at twice the area, 4 % more for A1 |
| XRSH | rhigh 2 x 2.8 um, 2.0 kOhm | rhigh 4 x 11.7 um, 4.1 kOhm | doubled at eight times the area |
| XMTP, XMTN | 25/1 um, ng = 4 | 13/1 um, ng = 2 | half the tail current, 4 % more for the clip |
| XRTP, XRTN | rppd 1 x 0.55 um | rppd 0.5 x 0.55 um | same VGS difference at half current |
| XMTAC, XMTAR | 2.4/1 um, 12 uA | 1.2/1 um, 6 uA | no extra load drop |
| XRSA | rppd 0.5 x 12 um | rppd 0.5 x 24.3 um | aux_gain kept |
| XCZ | none | cap_cmim 28.3 x 28.3 um, 1.2 pF | zero across the degeneration |

The auxiliary pair XMAC, XMAR stays at 2/1 um. Halved to 1/1 um, its weaker gm at 6 uA left aux_gain at -0.121 at tt and -0.109 at ff_hot (run p2_preamp, RSA at 23 um), while 2/1 um gives -0.123 to -0.136 over the corners.

## 2 Zero

To first order a capacitor C across the degeneration advances a ramp by R_S C times the resistor share, n R_S / 2 over n R_S / 2 + 1/gm, and it leaves the DC trip where it was. The share is about 61 % at ss_cold and 43 % at ff_hot, R_S moves +24 % and -25 % with rhigh, and the capacitor moves +10 % and -10 % with the cap corners that the two corners use. The advance at ss_cold is therefore between two and three times that at ff_hot, while the chain's lag is largest at ff_hot.

The following table gives the whole channel on the schematic, with XRSH still at 2.8 x 8.1 um and tails of 12.5 um, against the present thr_stage, which has no zero of its own. The pulse_window errors count a missed edge on the 1.04 pulse or an edge on the 0.96 pulse, at codes 64 and 192.

| XCZ | delay_20fc_ns tt / ss_cold / ff_hot | walk_ns tt / ss_cold / ff_hot | pulse_window_errors tt / ss_cold / ff_hot | Run |
|---|---|---|---|---|
| none | 4.392 / 4.448 / 4.587 | 0.652 / 0.545 / 0.784 | 2 / 1 / 2 | cz000 |
| 0.3 pF (14.1 um) | 4.051 / 3.934 / 4.400 | 0.583 / 0.422 / 0.758 | 2 / 1 / 2 | cz030 |
| 0.6 pF (20 um) | 3.738 / 3.505 / 4.212 | 0.439 / 0.207 / 0.694 | 2 / 0 / 2 | cz060 |
| 1.2 pF (28.3 um) | 3.305 / 2.985 / 3.916 | 0.180 / -0.131 / 0.525 | 0 / 0 / 2 | cz120 |

The sweep ran on copies of the cell's netlist in which only the XCZ line differed. Every error in the table is a 1.04 pulse that gave no edge. No 0.96 pulse fired at any value. The 1.2 pF zero takes 1.09, 1.46 and 0.67 ns off at tt, ss_cold and ff_hot, a ratio of 2.2 between ss_cold and ff_hot, and ff_hot still misses at both codes. 1.2 pF is kept because it is the largest value that was tried and no lower pulse fired. Once the thr_stage carries its own zero, the two must be tuned together, and ss_cold is then the corner to watch for a 0.96 pulse that fires. The negative walk at ss_cold comes from the advance, because an 80 fC hit clips the preamplifier and gets none of it.

## 3 Results

The following table gives the figures of the cell as committed, with XCZ at 1.2 pF, XRSH at 4 x 11.7 um and tails of 13 um. Each run folder is under /tmp/cut-preamp.

| Figure | Testbench | Netlist | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|---|---|
| A1 (gain) | preamp | schematic | 1.517 | 1.525 | 1.501 | 1.35 to 1.65 | final3_sch |
| A1, cell alone | preamp_cell | extracted | 1.519 | 1.530 | 1.501 | 1.35 to 1.65 | run3 |
| load_drop_mv | preamp | schematic | 247.9 | 254.5 | 238.0 | | final3_sch |
| tail_v_mv | preamp | schematic | 330.2 | 264.6 | 400.9 | | final3_sch |
| aux_gain | preamp | schematic | -0.133 | -0.136 | -0.123 | about -0.13 | final3_sch |
| idd_ua, preamp and bias_gen | preamp | schematic | 168.5 | 160.2 | 175.8 | | final3_sch |
| noise_uv | noise | schematic | 166.4 | 165.7 | 167.4 | at most 500 | final3_sch |
| clip_margin_pct, code 255 | clip_margin | schematic | 33.2 | 35.0 | 31.4 | at least 20 | final3_sch |
| clip_margin_pct, worst of 30 samples | clip_margin | core extracted | | 24.2 | 21.1 | at least 20 | clip30_ext3 |
| delay_20fc_ns | delay | schematic | 3.258 | 2.927 | 3.878 | at most 3.0 | final3_sch |
| walk_ns | delay | schematic | 0.158 | -0.157 | 0.514 | at most 1.2 | final3_sch |
| pulse_window_errors | pulse_window | schematic | 0 | no value | 2 | 0 | final3_sch |
| delay_20fc_ns | delay | core extracted | 3.607 | 3.384 | 4.182 | at most 3.0 | final3_ext |
| walk_ns | delay | core extracted | 0.208 | -0.102 | 0.567 | at most 1.2 | final3_ext |
| pulse_window_errors | pulse_window | core extracted | 0 | 0 | 2 | 0 | final3_ext |
| thr_mv, code 64 | threshold | schematic | 57.8 | | | 45 to 75 | final3_power |
| power_uw | power | schematic | 509.2 | | | at most 650 | final3_power |
| thr_mv sigma, preamp mismatch only | threshold, 30 samples | schematic | | | 0.182 mV | target 0.18 mV | spread_final3_ff_hot |

The previous cell gave A1 of 1.512, 1.528 and 1.484 and idd_ua of 283.3, 269.0 and 295.9 in the same testbench (run base_preamp), so the cell now draws 115 uA less at tt. The schematic runs used

    signoff sim signoff/limen.toml delay pulse_window noise clip_margin preamp --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 2 --out /tmp/cut-preamp/final3_sch

and the same form at tt for power and threshold. The core extracted rows ran without --schematic, so that preamp and thr_stage were simulated from their layouts, and the clip margin over mismatch added `--samples 30` at ss_cold and ff_hot. The spread came from `make spread GROUP=preamp CORNER=ff_hot JOBS=2`, whose run folder was copied from build/spread. The cell-alone gain came from `signoff run signoff/preamp.toml -j 2 --out /tmp/cut-preamp/run3`, which also passed DRC and LVS and caught the layout fault.

The schematic pulse_window run at ss_cold printed no figure. Its code-64 pass gave the right edges (none at 0.96, one at 1.04), but after the reset to code 192 the testbench's operating point failed with "singular matrix: check node hold", ngspice fell back to a transient operating point, and the probe never drove the input. The core extracted run at ss_cold gave 0 errors at both codes. The hold node of the testbench has no DC path while its flag is high, which a resistor of a few gigaohms to ground would give it.
