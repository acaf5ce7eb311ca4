# Preamplifier at half current with its zero

## 1 Design

The preamplifier runs at 55.5 uA a side instead of 111 uA, which frees about 120 uA for the output driver. Every resistor that sets a gain or a drop is doubled and every device that sets a current or a gm is halved, so current densities, gm/I, VGS and voltage drops stay those of the previous cell. A1 = R_L / (n R_S / 2 + 1/gm) and the clipped swing of about 2 I_tail R_L therefore keep their values and their tracking over corners. A cap_cmim across the degeneration adds a zero, and the rhigh part of the degeneration is drawn at eight times its former area for the matching of the A1 ratio (see the note on the preamplifier's share of the threshold spread).

The following table lists each device that changed.

| Instance | Previous | Now | Reason |
|---|---|---|---|
| XRLP, XRLN | rppd 2 x 15.3 um, 2.0 kOhm | rppd 2 x 30.9 um, 4.0 kOhm | doubled at twice the area |
| XMINP, XMINN | 40/0.5 um, ng = 8 | 20/0.5 um, ng = 4 | same current density and gm/I |
| XRS | rppd 1 x 10.5 um, 2.8 kOhm | rppd 1 x 21.3 um, 5.6 kOhm | doubled at twice the area |
| XRSH | rhigh 2 x 2.8 um, 2.0 kOhm | rhigh 4 x 11.7 um, 4.1 kOhm | doubled at eight times the area |
| XMTP, XMTN | 25/1 um, ng = 4 | 12.5/1 um, ng = 2 | half the tail current |
| XRTP, XRTN | rppd 1 x 0.55 um | rppd 0.5 x 0.55 um | same VGS difference at half current |
| XMTAC, XMTAR | 2.4/1 um, 12 uA | 1.2/1 um, 6 uA | no extra load drop |
| XRSA | rppd 0.5 x 12 um | rppd 0.5 x 24.3 um | aux_gain kept |
| XCZ | none | cap_cmim 28.3 x 28.3 um, 1.2 pF | zero across the degeneration |

The auxiliary pair XMAC, XMAR stays at 2/1 um. Halved to 1/1 um, its weaker gm at 6 uA left aux_gain at -0.121 at tt and -0.109 at ff_hot (run p2_preamp, RSA at 23 um), while 2/1 um gives -0.123 to -0.136 over the corners.

## 2 Zero

To first order a capacitor C across the degeneration advances a ramp by R_S C times the resistor share, n R_S / 2 over n R_S / 2 + 1/gm, and it leaves the DC trip where it was. The share is about 61 % at ss_cold and 43 % at ff_hot, R_S moves +24 % and -25 % with rhigh, and the capacitor moves +10 % and -10 % with the cap corners that the two corners use. The lead at ss_cold is therefore between two and three times that at ff_hot, while the chain's lag is largest at ff_hot.

The following table gives the whole channel on the schematic, with XRSH still at 2.8 x 8.1 um, against the present thr_stage, which has no zero of its own. The pulse_window errors count a missed edge on the 1.04 pulse or an edge on the 0.96 pulse, at codes 64 and 192.

| XCZ | delay_20fc_ns tt / ss_cold / ff_hot | walk_ns tt / ss_cold / ff_hot | pulse_window_errors tt / ss_cold / ff_hot | Run |
|---|---|---|---|---|
| none | 4.392 / 4.448 / 4.587 | 0.652 / 0.545 / 0.784 | 2 / 1 / 2 | cz000 |
| 0.3 pF (14.1 um) | 4.051 / 3.934 / 4.400 | 0.583 / 0.422 / 0.758 | 2 / 1 / 2 | cz030 |
| 0.6 pF (20 um) | 3.738 / 3.505 / 4.212 | 0.439 / 0.207 / 0.694 | 2 / 0 / 2 | cz060 |
| 1.2 pF (28.3 um) | 3.305 / 2.985 / 3.916 | 0.180 / -0.131 / 0.525 | 0 / 0 / 2 | cz120 |

The sweep ran on copies of the cell's netlist in which only the XCZ line differed. Every error in the table is a 1.04 pulse that gave no edge. No 0.96 pulse fired at any value. The 1.2 pF zero takes 1.09, 1.46 and 0.67 ns off at tt, ss_cold and ff_hot, a ratio of 2.2 between ss_cold and ff_hot, and ff_hot still misses at both codes. 1.2 pF is kept because it is the largest value that was tried and no lower pulse fired. Once the thr_stage carries its own zero, the two must be tuned together, and ss_cold is then the corner to watch for a 0.96 pulse that fires. The negative walk at ss_cold comes from the lead, because an 80 fC hit clips the preamplifier and gets none of it.

## 3 Results

The following table gives the figures of the cell as committed, with XCZ at 1.2 pF and XRSH at 4 x 11.7 um, on the schematic. Each run folder is under /tmp/cut-preamp.

| Figure | Testbench | tt | ss_cold | ff_hot | Limit | Run |
|---|---|---|---|---|---|---|
| A1 (gain) | preamp | 1.515 | 1.529 | 1.491 | 1.35 to 1.65 | final_sch |
| A1, cell alone, extracted | preamp_cell | 1.517 | 1.535 | 1.491 | 1.35 to 1.65 | run |
| load_drop_mv | preamp | 239.6 | 245.9 | 230.0 | | final_sch |
| tail_v_mv | preamp | 332.5 | 266.7 | 403.6 | | final_sch |
| aux_gain | preamp | -0.133 | -0.136 | -0.123 | about -0.13 | final_sch |
| idd_ua, preamp and bias_gen | preamp | 164.4 | 156.2 | 171.5 | | final_sch |
| clip_margin_pct, code 255 | clip_margin | 28.4 | 30.3 | 26.7 | at least 20 | final_sch |
| noise_uv | noise | 166.2 | 164.7 | 168.1 | at most 500 | final_sch |
| delay_20fc_ns | delay | 3.305 | 2.983 | 3.914 | at most 3.0 | final_sch |
| walk_ns | delay | 0.176 | -0.135 | 0.534 | at most 1.2 | final_sch |
| pulse_window_errors | pulse_window | 0 | 0 | 2 | 0 | final_sch |
| thr_mv, code 64 | threshold | 58.0 | | | 45 to 75 | final_power |
| power_uw | power | 504.5 | | | at most 650 | final_power |
| thr_mv sigma, preamp mismatch only | spread (30 samples) | | | 0.185 mV | target 0.18 mV | spread_rsh8_ff_hot |

The previous cell gave A1 of 1.512, 1.528 and 1.484 and idd_ua of 283.3, 269.0 and 295.9 in the same testbench (run base_preamp), so the cell now draws 119 uA less at tt. The schematic runs used

    signoff sim signoff/limen.toml delay pulse_window noise clip_margin preamp --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 2 --out /tmp/cut-preamp/final_sch

and the same form at tt for power and threshold. The extracted gain comes from `signoff run signoff/preamp.toml -j 2 --out /tmp/cut-preamp/run`, which also passed DRC and LVS and caught the layout fault. The whole channel was not simulated with the extracted cell.
