v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {out_driver.sch - output driver} -400 -1260 0 0 0.4 0.4 {}
T {gain stage: 30 uA a side, gm/I of 19 to 26 over corners, so 4.8 k loads give a gain of 2.2 to 3.2} -400 -1140 0 0 0.25 0.25 {}
T {loads: 4.8 k of rppd each, 3.2 k in common lowers the output by 0.19 V so the next pair keeps its drain headroom} -400 -1115 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 -1060 0 0 {name=RC w=2u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -1090 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 -1030 0 0 {name=l2 lab=load_top}
C {sg13g2_pr/rppd.sym} -200 -960 0 0 {name=RDP w=2u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -990 0 0 {name=l3 lab=load_top}
C {lab_pin.sym} -200 -930 0 0 {name=l4 lab=gain_p}
C {sg13g2_pr/rppd.sym} 0 -960 0 0 {name=RDN w=2u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -990 0 0 {name=l5 lab=load_top}
C {lab_pin.sym} 0 -930 0 0 {name=l6 lab=gain_n}
C {sg13g2_pr/cap_cpara.sym} 200 -960 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 -990 0 0 {name=l7 lab=gain_p}
C {lab_pin.sym} 200 -930 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -960 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -990 0 0 {name=l9 lab=gain_n}
C {lab_pin.sym} 300 -930 0 0 {name=l10 lab=vss}
T {pair: 18 um^2 a device for 1.3 mV sigma, L = 0.5 um for gm/I} -400 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -820 0 0 {name=MGP l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=74.72u pd=74.72u}
C {lab_pin.sym} -200 -850 0 1 {name=l11 lab=gain_n}
C {lab_pin.sym} -240 -820 0 0 {name=l12 lab=o2p}
C {lab_pin.sym} -200 -790 0 1 {name=l13 lab=gain_tail}
C {lab_pin.sym} -200 -820 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -820 0 0 {name=MGN l=0.5u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.24p ad=12.24p ps=74.72u pd=74.72u}
C {lab_pin.sym} 40 -850 0 1 {name=l15 lab=gain_p}
C {lab_pin.sym} 0 -820 0 0 {name=l16 lab=o2n}
C {lab_pin.sym} 40 -790 0 1 {name=l17 lab=gain_tail}
C {lab_pin.sym} 40 -820 0 1 {name=l18 lab=vss}
T {tail: 60 uA, 2.2 um fingers because the tail sits 0.25 V above the reference diode} -400 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -660 0 0 {name=MGT l=1u w=11u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.74p ad=3.74p ps=25.4u pd=25.4u}
C {lab_pin.sym} -80 -690 0 1 {name=l19 lab=gain_tail}
C {lab_pin.sym} -120 -660 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} -80 -630 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -80 -660 0 1 {name=l22 lab=vss}
T {neutralising capacitors: each input to the output of its own side, so the stage gain takes} -400 -580 0 0 0.25 0.25 {}
T {the pair's gate charge off the thr_stage output instead of adding its Miller part} -400 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 -480 0 0 {name=CNP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -510 0 0 {name=l23 lab=gain_p}
C {lab_pin.sym} -200 -450 0 0 {name=l24 lab=o2p}
C {sg13g2_pr/cap_cmim.sym} 0 -480 0 0 {name=CNN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -510 0 0 {name=l25 lab=gain_n}
C {lab_pin.sym} 0 -450 0 0 {name=l26 lab=o2n}
T {regenerating stage: cross-coupled loads 1.4 times the diodes, 2.4 mV of hysteresis at its input} 600 -1140 0 0 0.25 0.25 {}
T {loads at L = 0.2 um, because their length and VT mismatch at 0.13 um set most of the ff_hot spread} 600 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1040 0 0 {name=MLA l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 720 -1070 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 680 -1040 0 0 {name=l28 lab=regen_a}
C {lab_pin.sym} 720 -1010 0 1 {name=l29 lab=regen_a}
C {lab_pin.sym} 720 -1040 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -1040 0 0 {name=MXA l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.714p ad=0.714p ps=4.88u pd=4.88u}
C {lab_pin.sym} 880 -1070 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 840 -1040 0 0 {name=l32 lab=regen_b}
C {lab_pin.sym} 880 -1010 0 1 {name=l33 lab=regen_a}
C {lab_pin.sym} 880 -1040 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -1040 0 0 {name=MXB l=0.2u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.714p ad=0.714p ps=4.88u pd=4.88u}
C {lab_pin.sym} 1040 -1070 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1000 -1040 0 0 {name=l36 lab=regen_a}
C {lab_pin.sym} 1040 -1010 0 1 {name=l37 lab=regen_b}
C {lab_pin.sym} 1040 -1040 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -1040 0 0 {name=MLB l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1200 -1070 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1160 -1040 0 0 {name=l40 lab=regen_b}
C {lab_pin.sym} 1200 -1010 0 1 {name=l41 lab=regen_b}
C {lab_pin.sym} 1200 -1040 0 1 {name=l42 lab=vdd}
T {pair: 8 um^2 a device for 2 mV sigma} 600 -970 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -900 0 0 {name=MDP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 800 -930 0 1 {name=l43 lab=regen_a}
C {lab_pin.sym} 760 -900 0 0 {name=l44 lab=gain_p}
C {lab_pin.sym} 800 -870 0 1 {name=l45 lab=regen_tail}
C {lab_pin.sym} 800 -900 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -900 0 0 {name=MDN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 1120 -930 0 1 {name=l47 lab=regen_b}
C {lab_pin.sym} 1080 -900 0 0 {name=l48 lab=gain_n}
C {lab_pin.sym} 1120 -870 0 1 {name=l49 lab=regen_tail}
C {lab_pin.sym} 1120 -900 0 1 {name=l50 lab=vss}
T {tail: 30 uA for the power limit, 0.1 ns slower at 20 fC than 40 uA} 600 -830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -760 0 0 {name=MDT l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 960 -790 0 1 {name=l51 lab=regen_tail}
C {lab_pin.sym} 920 -760 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 960 -730 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 960 -760 0 1 {name=l54 lab=vss}
T {single-ended output: three times the diode against a 15 uA sink, so single rises only once the latch has flipped} 600 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -620 0 0 {name=MO l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 720 -650 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 680 -620 0 0 {name=l56 lab=regen_a}
C {lab_pin.sym} 720 -590 0 1 {name=l57 lab=single}
C {lab_pin.sym} 720 -620 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=MOS l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 720 -530 0 1 {name=l59 lab=single}
C {lab_pin.sym} 680 -500 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 720 -470 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 720 -500 0 1 {name=l62 lab=vss}
T {decision lines, before blanking} -400 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -460 0 0 {name=MPDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -280 -490 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -320 -460 0 0 {name=l64 lab=single}
C {lab_pin.sym} -280 -430 0 1 {name=l65 lab=decb}
C {lab_pin.sym} -280 -460 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -360 0 0 {name=MNDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -280 -390 0 1 {name=l67 lab=decb}
C {lab_pin.sym} -320 -360 0 0 {name=l68 lab=single}
C {lab_pin.sym} -280 -330 0 1 {name=l69 lab=vss}
C {lab_pin.sym} -280 -360 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -460 0 0 {name=MPDC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -120 -490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -160 -460 0 0 {name=l72 lab=decb}
C {lab_pin.sym} -120 -430 0 1 {name=l73 lab=dec}
C {lab_pin.sym} -120 -460 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -360 0 0 {name=MNDC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -120 -390 0 1 {name=l75 lab=dec}
C {lab_pin.sym} -160 -360 0 0 {name=l76 lab=decb}
C {lab_pin.sym} -120 -330 0 1 {name=l77 lab=vss}
C {lab_pin.sym} -120 -360 0 1 {name=l78 lab=vss}
T {output: one NOR of decb and blank, sized for 30 fF} 20 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -460 0 0 {name=MPOUTA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 120 -490 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 80 -460 0 0 {name=l80 lab=decb}
C {lab_pin.sym} 120 -430 0 1 {name=l81 lab=out_stack}
C {lab_pin.sym} 120 -460 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -370 0 0 {name=MPOUTB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 120 -400 0 1 {name=l83 lab=out_stack}
C {lab_pin.sym} 80 -370 0 0 {name=l84 lab=blank}
C {lab_pin.sym} 120 -340 0 1 {name=l85 lab=out}
C {lab_pin.sym} 120 -370 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -270 0 0 {name=MNOUTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -300 0 1 {name=l87 lab=out}
C {lab_pin.sym} 80 -270 0 0 {name=l88 lab=decb}
C {lab_pin.sym} 120 -240 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 120 -270 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -270 0 0 {name=MNOUTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 280 -300 0 1 {name=l91 lab=out}
C {lab_pin.sym} 240 -270 0 0 {name=l92 lab=blank}
C {lab_pin.sym} 280 -240 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 280 -270 0 1 {name=l94 lab=vss}
T {blanking latch: set while acq1 or acq0 is high, cleared only once both are low and dec is low} -400 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=MPAQA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -280 -90 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -320 -60 0 0 {name=l96 lab=acq1}
C {lab_pin.sym} -280 -30 0 1 {name=l97 lab=acq_none_stack}
C {lab_pin.sym} -280 -60 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 30 0 0 {name=MPAQB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -280 0 0 1 {name=l99 lab=acq_none_stack}
C {lab_pin.sym} -320 30 0 0 {name=l100 lab=acq0}
C {lab_pin.sym} -280 60 0 1 {name=l101 lab=acq_none}
C {lab_pin.sym} -280 30 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 130 0 0 {name=MNAQA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -280 100 0 1 {name=l103 lab=acq_none}
C {lab_pin.sym} -320 130 0 0 {name=l104 lab=acq1}
C {lab_pin.sym} -280 160 0 1 {name=l105 lab=vss}
C {lab_pin.sym} -280 130 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 130 0 0 {name=MNAQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -120 100 0 1 {name=l107 lab=acq_none}
C {lab_pin.sym} -160 130 0 0 {name=l108 lab=acq0}
C {lab_pin.sym} -120 160 0 1 {name=l109 lab=vss}
C {lab_pin.sym} -120 130 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -60 0 0 {name=MPAQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 40 -90 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 0 -60 0 0 {name=l112 lab=acq_none}
C {lab_pin.sym} 40 -30 0 1 {name=l113 lab=acq_any}
C {lab_pin.sym} 40 -60 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 40 0 0 {name=MNAQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 40 10 0 1 {name=l115 lab=acq_any}
C {lab_pin.sym} 0 40 0 0 {name=l116 lab=acq_none}
C {lab_pin.sym} 40 70 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 40 40 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPRSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 -90 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l120 lab=acq_any}
C {lab_pin.sym} 220 -30 0 1 {name=l121 lab=clear_stack}
C {lab_pin.sym} 220 -60 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=MPRSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 0 0 1 {name=l123 lab=clear_stack}
C {lab_pin.sym} 180 30 0 0 {name=l124 lab=dec}
C {lab_pin.sym} 220 60 0 1 {name=l125 lab=clear}
C {lab_pin.sym} 220 30 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 130 0 0 {name=MNRSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 100 0 1 {name=l127 lab=clear}
C {lab_pin.sym} 180 130 0 0 {name=l128 lab=acq_any}
C {lab_pin.sym} 220 160 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 130 0 0 {name=MNRSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 380 100 0 1 {name=l131 lab=clear}
C {lab_pin.sym} 340 130 0 0 {name=l132 lab=dec}
C {lab_pin.sym} 380 160 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 380 130 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -60 0 0 {name=MPLBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 540 -90 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 500 -60 0 0 {name=l136 lab=clear}
C {lab_pin.sym} 540 -30 0 1 {name=l137 lab=blank_stack}
C {lab_pin.sym} 540 -60 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 30 0 0 {name=MPLBB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 540 0 0 1 {name=l139 lab=blank_stack}
C {lab_pin.sym} 500 30 0 0 {name=l140 lab=enable}
C {lab_pin.sym} 540 60 0 1 {name=l141 lab=blank}
C {lab_pin.sym} 540 30 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 130 0 0 {name=MNLBA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 540 100 0 1 {name=l143 lab=blank}
C {lab_pin.sym} 500 130 0 0 {name=l144 lab=clear}
C {lab_pin.sym} 540 160 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 540 130 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 130 0 0 {name=MNLBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 700 100 0 1 {name=l147 lab=blank}
C {lab_pin.sym} 660 130 0 0 {name=l148 lab=enable}
C {lab_pin.sym} 700 160 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 700 130 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -60 0 0 {name=MPLEA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 -90 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 820 -60 0 0 {name=l152 lab=acq_any}
C {lab_pin.sym} 860 -30 0 1 {name=l153 lab=enable_stack}
C {lab_pin.sym} 860 -60 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 30 0 0 {name=MPLEB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 0 0 1 {name=l155 lab=enable_stack}
C {lab_pin.sym} 820 30 0 0 {name=l156 lab=blank}
C {lab_pin.sym} 860 60 0 1 {name=l157 lab=enable}
C {lab_pin.sym} 860 30 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 130 0 0 {name=MNLEA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 100 0 1 {name=l159 lab=enable}
C {lab_pin.sym} 820 130 0 0 {name=l160 lab=acq_any}
C {lab_pin.sym} 860 160 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 860 130 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 130 0 0 {name=MNLEB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 100 0 1 {name=l163 lab=enable}
C {lab_pin.sym} 980 130 0 0 {name=l164 lab=blank}
C {lab_pin.sym} 1020 160 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=l166 lab=vss}
T {hold one-shot: dec empties CH, then 0.5 uA from pbias recharges it to the inverter threshold in about 1.1 us, long enough for the servo input filter to let the hit pass} -400 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 340 0 0 {name=MHC l=2.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -280 310 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} -320 340 0 0 {name=l168 lab=pbias}
C {lab_pin.sym} -280 370 0 1 {name=l169 lab=hold_ramp}
C {lab_pin.sym} -280 340 0 1 {name=l170 lab=vdd}
T {discharge: two 2 um devices in series, so CH still empties within the shortest decision of a 20 fC hit} -700 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 460 0 0 {name=MHD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -280 430 0 1 {name=l171 lab=hold_ramp}
C {lab_pin.sym} -320 460 0 0 {name=l172 lab=dec}
C {lab_pin.sym} -280 490 0 1 {name=l173 lab=hold_stack}
C {lab_pin.sym} -280 460 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 550 0 0 {name=MHE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -280 520 0 1 {name=l175 lab=hold_stack}
C {lab_pin.sym} -320 550 0 0 {name=l176 lab=fresh}
C {lab_pin.sym} -280 580 0 1 {name=l177 lab=vss}
C {lab_pin.sym} -280 550 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -140 400 0 0 {name=CH model=cap_cmim w=28.4u l=28.4u m=1 spiceprefix=X}
C {lab_pin.sym} -140 370 0 0 {name=l179 lab=hold_ramp}
C {lab_pin.sym} -140 430 0 0 {name=l180 lab=vss}
T {long channel on the first inverter to limit the crossbar current of the slow ramp} -20 285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 340 0 0 {name=MPH1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 40 310 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 0 340 0 0 {name=l182 lab=hold_ramp}
C {lab_pin.sym} 40 370 0 1 {name=l183 lab=hold_n}
C {lab_pin.sym} 40 340 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 440 0 0 {name=MNH1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 40 410 0 1 {name=l185 lab=hold_n}
C {lab_pin.sym} 0 440 0 0 {name=l186 lab=hold_ramp}
C {lab_pin.sym} 40 470 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 40 440 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 340 0 0 {name=MPH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 200 310 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 160 340 0 0 {name=l190 lab=hold_n}
C {lab_pin.sym} 200 370 0 1 {name=l191 lab=hold_drive}
C {lab_pin.sym} 200 340 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 440 0 0 {name=MNH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 200 410 0 1 {name=l193 lab=hold_drive}
C {lab_pin.sym} 160 440 0 0 {name=l194 lab=hold_n}
C {lab_pin.sym} 200 470 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 200 440 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 340 0 0 {name=MPH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 360 310 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 320 340 0 0 {name=l198 lab=hold_drive}
C {lab_pin.sym} 360 370 0 1 {name=l199 lab=hold}
C {lab_pin.sym} 360 340 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 440 0 0 {name=MNH3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 360 410 0 1 {name=l201 lab=hold}
C {lab_pin.sym} 320 440 0 0 {name=l202 lab=hold_drive}
C {lab_pin.sym} 360 470 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 360 440 0 1 {name=l204 lab=vss}
T {hold time-out: a decision high for longer than about 5 us stops emptying CH, so the servo resumes after the hold's 1.1 us and a DC error above the trip cannot freeze it} -400 660 0 0 0.25 0.25 {}
T {the time-out must outlast the 3.4 us for which the hysteresis bench keeps the decision high} -400 680 0 0 0.25 0.25 {}
T {charger: 0.3/16 um from pbias, tens of nA into the 20 x 20 um CT, about 5 us to the inverter threshold} -700 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 740 0 0 {name=MTC l=16u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -280 710 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} -320 740 0 0 {name=l206 lab=pbias}
C {lab_pin.sym} -280 770 0 1 {name=l207 lab=stuck_ramp}
C {lab_pin.sym} -280 740 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 860 0 0 {name=MTD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -280 830 0 1 {name=l209 lab=stuck_ramp}
C {lab_pin.sym} -320 860 0 0 {name=l210 lab=decb}
C {lab_pin.sym} -280 890 0 1 {name=l211 lab=vss}
C {lab_pin.sym} -280 860 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -140 800 0 0 {name=CT model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -140 770 0 0 {name=l213 lab=stuck_ramp}
C {lab_pin.sym} -140 830 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 740 0 0 {name=MPT1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 40 710 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 0 740 0 0 {name=l216 lab=stuck_ramp}
C {lab_pin.sym} 40 770 0 1 {name=l217 lab=stuck_n}
C {lab_pin.sym} 40 740 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 840 0 0 {name=MNT1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 40 810 0 1 {name=l219 lab=stuck_n}
C {lab_pin.sym} 0 840 0 0 {name=l220 lab=stuck_ramp}
C {lab_pin.sym} 40 870 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 40 840 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 740 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 200 710 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 160 740 0 0 {name=l224 lab=stuck_n}
C {lab_pin.sym} 200 770 0 1 {name=l225 lab=stuck}
C {lab_pin.sym} 200 740 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 840 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 200 810 0 1 {name=l227 lab=stuck}
C {lab_pin.sym} 160 840 0 0 {name=l228 lab=stuck_n}
C {lab_pin.sym} 200 870 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 200 840 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 740 0 0 {name=MPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 360 710 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 320 740 0 0 {name=l232 lab=stuck}
C {lab_pin.sym} 360 770 0 1 {name=l233 lab=fresh}
C {lab_pin.sym} 360 740 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 840 0 0 {name=MNT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 360 810 0 1 {name=l235 lab=fresh}
C {lab_pin.sym} 320 840 0 0 {name=l236 lab=stuck}
C {lab_pin.sym} 360 870 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 360 840 0 1 {name=l238 lab=vss}
C {iopin.sym} -700 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -1080 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -1060 0 0 {name=p3 lab=o2p}
C {ipin.sym} -700 -1040 0 0 {name=p4 lab=o2n}
C {ipin.sym} -700 -1020 0 0 {name=p5 lab=acq1}
C {ipin.sym} -700 -1000 0 0 {name=p6 lab=acq0}
C {opin.sym} -700 -980 0 0 {name=p7 lab=out}
C {opin.sym} -700 -960 0 0 {name=p8 lab=dec}
C {opin.sym} -700 -940 0 0 {name=p9 lab=decb}
C {opin.sym} -700 -920 0 0 {name=p10 lab=hold}
C {ipin.sym} -700 -900 0 0 {name=p11 lab=nbias}
C {ipin.sym} -700 -880 0 0 {name=p12 lab=pbias}
