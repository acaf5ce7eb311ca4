v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {servo_ota.sch - servo integrator} -400 -820 0 0 0.4 0.4 {}
T {input isolation: 50 k of rhigh a side keeps the pair off the signal nodes} -400 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -220 -600 0 0 {name=RINP w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 -630 0 0 {name=l1 lab=o1p}
C {lab_pin.sym} -220 -570 0 0 {name=l2 lab=gp}
C {sg13g2_pr/rhigh.sym} -20 -600 0 0 {name=RINN w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -20 -630 0 0 {name=l3 lab=o1n}
C {lab_pin.sym} -20 -570 0 0 {name=l4 lab=gn}
T {input pair: W/L = 20 keeps VGS low for 0.1 V across it at 1.08 V, 720 um^2 for 0.3 mV of offset} -400 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -380 0 0 {name=M1 l=6u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=40.8p ad=40.8p ps=248.16u pd=248.16u}
C {lab_pin.sym} -200 -410 0 1 {name=l5 lab=ga}
C {lab_pin.sym} -240 -380 0 0 {name=l6 lab=gp}
C {lab_pin.sym} -200 -350 0 1 {name=l7 lab=ts}
C {lab_pin.sym} -200 -380 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -380 0 0 {name=M2 l=6u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=40.8p ad=40.8p ps=248.16u pd=248.16u}
C {lab_pin.sym} 0 -410 0 1 {name=l9 lab=gb}
C {lab_pin.sym} -40 -380 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 0 -350 0 1 {name=l11 lab=ts}
C {lab_pin.sym} 0 -380 0 1 {name=l12 lab=vss}
T {tail: 1 uA in normal mode, sor adds 3 uA in the three acquisition speeds} -400 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -160 0 0 {name=MT0 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} -200 -190 0 1 {name=l13 lab=ts}
C {lab_pin.sym} -240 -160 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} -200 -130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -200 -160 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -160 0 0 {name=MT1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 0 -190 0 1 {name=l17 lab=ts}
C {lab_pin.sym} -40 -160 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 0 -130 0 1 {name=l19 lab=t1}
C {lab_pin.sym} 0 -160 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -160 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 200 -190 0 1 {name=l21 lab=t1}
C {lab_pin.sym} 160 -160 0 0 {name=l22 lab=sor}
C {lab_pin.sym} 200 -130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 200 -160 0 1 {name=l24 lab=vss}
T {diode loads: 96 units each, W/L = 2 for a low VSG} -400 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 60 0 0 {name=MLA l=2u w=384u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=130.56p ad=130.56p ps=833.28u pd=833.28u}
C {lab_pin.sym} -200 30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -240 60 0 0 {name=l26 lab=ga}
C {lab_pin.sym} -200 90 0 1 {name=l27 lab=ga}
C {lab_pin.sym} -200 60 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 60 0 0 {name=MLB l=2u w=384u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=130.56p ad=130.56p ps=833.28u pd=833.28u}
C {lab_pin.sym} 0 30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -40 60 0 0 {name=l30 lab=gb}
C {lab_pin.sym} 0 90 0 1 {name=l31 lab=gb}
C {lab_pin.sym} 0 60 0 1 {name=l32 lab=vdd}
T {side b fold: full copy into a long NMOS diode bank, low VGS in fast mode at ss_cold} -400 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 280 0 0 {name=MFB l=2u w=384u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=130.56p ad=130.56p ps=833.28u pd=833.28u}
C {lab_pin.sym} -200 250 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -240 280 0 0 {name=l34 lab=gb}
C {lab_pin.sym} -200 310 0 1 {name=l35 lab=xf}
C {lab_pin.sym} -200 280 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 280 0 0 {name=MFBC l=2u w=384u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=130.56p ad=130.56p ps=833.28u pd=833.28u}
C {lab_pin.sym} 0 250 0 1 {name=l37 lab=xf}
C {lab_pin.sym} -40 280 0 0 {name=l38 lab=pcs}
C {lab_pin.sym} 0 310 0 1 {name=l39 lab=nd}
C {lab_pin.sym} 0 280 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 280 0 0 {name=MND l=36u w=9.6u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.264p ad=3.264p ps=51.84u pd=51.84u}
C {lab_pin.sym} 200 250 0 1 {name=l41 lab=nd}
C {lab_pin.sym} 160 280 0 0 {name=l42 lab=nd}
C {lab_pin.sym} 200 310 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 200 280 0 1 {name=l44 lab=vss}
T {sink cascode gate: a 8-unit replica stack keeps the fold cascode out of triode in fast mode} -400 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 500 0 0 {name=MRP l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=69.44u pd=69.44u}
C {lab_pin.sym} -200 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -240 500 0 0 {name=l46 lab=gb}
C {lab_pin.sym} -200 530 0 1 {name=l47 lab=nk}
C {lab_pin.sym} -200 500 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 500 0 0 {name=MRK l=6u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=6.72u pd=6.72u}
C {lab_pin.sym} 0 470 0 1 {name=l49 lab=nk}
C {lab_pin.sym} -40 500 0 0 {name=l50 lab=nk}
C {lab_pin.sym} 0 530 0 1 {name=l51 lab=nr}
C {lab_pin.sym} 0 500 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 500 0 0 {name=MRD l=36u w=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=4.32u pd=4.32u}
C {lab_pin.sym} 200 470 0 1 {name=l53 lab=nr}
C {lab_pin.sym} 160 500 0 0 {name=l54 lab=nr}
C {lab_pin.sym} 200 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 200 500 0 1 {name=l56 lab=vss}
T {PMOS cascode gate: a long diode at high density leaves about 0.15 V across every PMOS copy} -400 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 720 0 0 {name=MPCS l=4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -200 690 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -240 720 0 0 {name=l58 lab=pcs}
C {lab_pin.sym} -200 750 0 1 {name=l59 lab=pcs}
C {lab_pin.sym} -200 720 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 720 0 0 {name=MPB0 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 0 690 0 1 {name=l61 lab=pcs}
C {lab_pin.sym} -40 720 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 0 750 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 0 720 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 720 0 0 {name=MPB1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 200 690 0 1 {name=l65 lab=pcs}
C {lab_pin.sym} 160 720 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 200 750 0 1 {name=l67 lab=pb}
C {lab_pin.sym} 200 720 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 720 0 0 {name=MPBS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 400 690 0 1 {name=l69 lab=pb}
C {lab_pin.sym} 360 720 0 0 {name=l70 lab=sor}
C {lab_pin.sym} 400 750 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 400 720 0 1 {name=l72 lab=vss}
T {hold: the copies keep their gate voltage while the hit swings the mirrors, half-size dummies cancel the switch charge} -400 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 940 0 0 {name=MHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -200 910 0 1 {name=l73 lab=ga}
C {lab_pin.sym} -240 940 0 0 {name=l74 lab=h}
C {lab_pin.sym} -200 970 0 1 {name=l75 lab=gao}
C {lab_pin.sym} -200 940 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 940 0 0 {name=MHPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 0 910 0 1 {name=l77 lab=gao}
C {lab_pin.sym} -40 940 0 0 {name=l78 lab=hb}
C {lab_pin.sym} 0 970 0 1 {name=l79 lab=gao}
C {lab_pin.sym} 0 940 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 940 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 200 910 0 1 {name=l81 lab=ndo}
C {lab_pin.sym} 160 940 0 0 {name=l82 lab=hb}
C {lab_pin.sym} 200 970 0 1 {name=l83 lab=nd}
C {lab_pin.sym} 200 940 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 940 0 0 {name=MHND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 400 910 0 1 {name=l85 lab=ndo}
C {lab_pin.sym} 360 940 0 0 {name=l86 lab=h}
C {lab_pin.sym} 400 970 0 1 {name=l87 lab=ndo}
C {lab_pin.sym} 400 940 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 940 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 600 910 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 560 940 0 0 {name=l90 lab=hold}
C {lab_pin.sym} 600 970 0 1 {name=l91 lab=hb}
C {lab_pin.sym} 600 940 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 940 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 800 910 0 1 {name=l93 lab=hb}
C {lab_pin.sym} 760 940 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 800 970 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 800 940 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 940 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1000 910 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 960 940 0 0 {name=l98 lab=hb}
C {lab_pin.sym} 1000 970 0 1 {name=l99 lab=h}
C {lab_pin.sym} 1000 940 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 940 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1200 910 0 1 {name=l101 lab=h}
C {lab_pin.sym} 1160 940 0 0 {name=l102 lab=hb}
C {lab_pin.sym} 1200 970 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1200 940 0 1 {name=l104 lab=vss}
T {hold steering: the frozen output current goes into vb, so a slow input held high does not slew vc} -400 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1160 0 0 {name=MSLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -200 1130 0 1 {name=l105 lab=vc}
C {lab_pin.sym} -240 1160 0 0 {name=l106 lab=hb}
C {lab_pin.sym} -200 1190 0 1 {name=l107 lab=go}
C {lab_pin.sym} -200 1160 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 1160 0 0 {name=MSLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 0 1130 0 1 {name=l109 lab=go}
C {lab_pin.sym} -40 1160 0 0 {name=l110 lab=h}
C {lab_pin.sym} 0 1190 0 1 {name=l111 lab=vc}
C {lab_pin.sym} 0 1160 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1160 0 0 {name=MSDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 200 1130 0 1 {name=l113 lab=vb}
C {lab_pin.sym} 160 1160 0 0 {name=l114 lab=h}
C {lab_pin.sym} 200 1190 0 1 {name=l115 lab=go}
C {lab_pin.sym} 200 1160 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1160 0 0 {name=MSDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 400 1130 0 1 {name=l117 lab=go}
C {lab_pin.sym} 360 1160 0 0 {name=l118 lab=hb}
C {lab_pin.sym} 400 1190 0 1 {name=l119 lab=vb}
C {lab_pin.sym} 400 1160 0 1 {name=l120 lab=vdd}
T {vc follower: about 0.5 uA, holds vb at vc, so the output drain returns to vc with no charge to share} -400 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1380 0 0 {name=MBT l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} -200 1350 0 1 {name=l121 lab=bt}
C {lab_pin.sym} -240 1380 0 0 {name=l122 lab=nbias}
C {lab_pin.sym} -200 1410 0 1 {name=l123 lab=vss}
C {lab_pin.sym} -200 1380 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1380 0 0 {name=MBA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 0 1350 0 1 {name=l125 lab=bd}
C {lab_pin.sym} -40 1380 0 0 {name=l126 lab=vc}
C {lab_pin.sym} 0 1410 0 1 {name=l127 lab=bt}
C {lab_pin.sym} 0 1380 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1380 0 0 {name=MBB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 200 1350 0 1 {name=l129 lab=vb}
C {lab_pin.sym} 160 1380 0 0 {name=l130 lab=vb}
C {lab_pin.sym} 200 1410 0 1 {name=l131 lab=bt}
C {lab_pin.sym} 200 1380 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1380 0 0 {name=MBLA l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 400 1350 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 360 1380 0 0 {name=l134 lab=bd}
C {lab_pin.sym} 400 1410 0 1 {name=l135 lab=bd}
C {lab_pin.sym} 400 1380 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1380 0 0 {name=MBLB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 600 1350 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 560 1380 0 0 {name=l138 lab=bd}
C {lab_pin.sym} 600 1410 0 1 {name=l139 lab=vb}
C {lab_pin.sym} 600 1380 0 1 {name=l140 lab=vdd}
T {output: full copies of both sides, so no divided branch adds its mismatch in normal mode} -400 1500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 1600 0 0 {name=MPO l=2u w=384u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=130.56p ad=130.56p ps=833.28u pd=833.28u}
C {lab_pin.sym} -200 1570 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} -240 1600 0 0 {name=l142 lab=gal}
C {lab_pin.sym} -200 1630 0 1 {name=l143 lab=pm}
C {lab_pin.sym} -200 1600 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 1600 0 0 {name=MPC l=2u w=384u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=130.56p ad=130.56p ps=833.28u pd=833.28u}
C {lab_pin.sym} 0 1570 0 1 {name=l145 lab=pm}
C {lab_pin.sym} -40 1600 0 0 {name=l146 lab=pcs}
C {lab_pin.sym} 0 1630 0 1 {name=l147 lab=go}
C {lab_pin.sym} 0 1600 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1600 0 0 {name=MNO l=36u w=9.6u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.264p ad=3.264p ps=51.84u pd=51.84u}
C {lab_pin.sym} 200 1570 0 1 {name=l149 lab=nm}
C {lab_pin.sym} 160 1600 0 0 {name=l150 lab=ndo}
C {lab_pin.sym} 200 1630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 200 1600 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1600 0 0 {name=MNC l=6u w=24u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=80.64u pd=80.64u}
C {lab_pin.sym} 400 1570 0 1 {name=l153 lab=go}
C {lab_pin.sym} 360 1600 0 0 {name=l154 lab=nk}
C {lab_pin.sym} 400 1630 0 1 {name=l155 lab=nm}
C {lab_pin.sym} 400 1600 0 1 {name=l156 lab=vss}
T {source gate lag: 220 k in normal mode delays the source copy as the fold delays the sink copy, shorted in the acquisition speeds, where it would cost the fast loop its phase margin} -400 1720 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -220 1820 0 0 {name=RLAG w=0.5u l=80u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 1790 0 0 {name=l157 lab=gao}
C {lab_pin.sym} -220 1850 0 0 {name=l158 lab=gal}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 1820 0 0 {name=MLS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 0 1790 0 1 {name=l159 lab=gao}
C {lab_pin.sym} -40 1820 0 0 {name=l160 lab=nor}
C {lab_pin.sym} 0 1850 0 1 {name=l161 lab=gal}
C {lab_pin.sym} 0 1820 0 1 {name=l162 lab=vdd}
T {speed logic: any acquisition code sets sor} -400 1940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 2040 0 0 {name=MPNR0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -200 2010 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} -240 2040 0 0 {name=l164 lab=acq0}
C {lab_pin.sym} -200 2070 0 1 {name=l165 lab=nrx}
C {lab_pin.sym} -200 2040 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 2040 0 0 {name=MPNR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 0 2010 0 1 {name=l167 lab=nrx}
C {lab_pin.sym} -40 2040 0 0 {name=l168 lab=acq1}
C {lab_pin.sym} 0 2070 0 1 {name=l169 lab=nor}
C {lab_pin.sym} 0 2040 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2040 0 0 {name=MNNR0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 200 2010 0 1 {name=l171 lab=nor}
C {lab_pin.sym} 160 2040 0 0 {name=l172 lab=acq0}
C {lab_pin.sym} 200 2070 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 200 2040 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 2040 0 0 {name=MNNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 400 2010 0 1 {name=l175 lab=nor}
C {lab_pin.sym} 360 2040 0 0 {name=l176 lab=acq1}
C {lab_pin.sym} 400 2070 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 400 2040 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 2040 0 0 {name=MPOR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 600 2010 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 560 2040 0 0 {name=l180 lab=nor}
C {lab_pin.sym} 600 2070 0 1 {name=l181 lab=lor}
C {lab_pin.sym} 600 2040 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2040 0 0 {name=MNOR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 800 2010 0 1 {name=l183 lab=lor}
C {lab_pin.sym} 760 2040 0 0 {name=l184 lab=nor}
C {lab_pin.sym} 800 2070 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 800 2040 0 1 {name=l186 lab=vss}
T {speed ramp: 220 k of rhigh into 4 pF slews the hand-over over about 2 us} -400 2160 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -220 2260 0 0 {name=RFOR w=0.5u l=80u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 2230 0 0 {name=l187 lab=lor}
C {lab_pin.sym} -220 2290 0 0 {name=l188 lab=sor}
C {sg13g2_pr/cap_cmim.sym} -20 2260 0 0 {name=CFOR model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} -20 2230 0 0 {name=l189 lab=sor}
C {lab_pin.sym} -20 2290 0 0 {name=l190 lab=vss}
T {integrator: 10 pF of cap_cmim split between the rails, so vc powers up near vdd/2, close to vref, and acquisition does not start with a full slew} -400 2380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -220 2480 0 0 {name=CINT model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} -220 2450 0 0 {name=l191 lab=vc}
C {lab_pin.sym} -220 2510 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -20 2480 0 0 {name=CINTV model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} -20 2450 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 2510 0 0 {name=l194 lab=vc}
C {sg13g2_pr/cap_cpara.sym} 180 2480 0 0 {name=CWA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 180 2450 0 0 {name=l195 lab=ga}
C {lab_pin.sym} 180 2510 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 2480 0 0 {name=CWB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 380 2450 0 0 {name=l197 lab=gb}
C {lab_pin.sym} 380 2510 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 2480 0 0 {name=CWD model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 580 2450 0 0 {name=l199 lab=nd}
C {lab_pin.sym} 580 2510 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 2480 0 0 {name=CWC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 2450 0 0 {name=l201 lab=vc}
C {lab_pin.sym} 780 2510 0 0 {name=l202 lab=vss}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -660 0 0 {name=p3 lab=o1p}
C {ipin.sym} -700 -640 0 0 {name=p4 lab=o1n}
C {opin.sym} -700 -620 0 0 {name=p5 lab=vc}
C {ipin.sym} -700 -600 0 0 {name=p6 lab=vref}
C {ipin.sym} -700 -580 0 0 {name=p7 lab=acq1}
C {ipin.sym} -700 -560 0 0 {name=p8 lab=acq0}
C {ipin.sym} -700 -540 0 0 {name=p9 lab=hold}
C {ipin.sym} -700 -520 0 0 {name=p10 lab=nbias}
C {ipin.sym} -700 -500 0 0 {name=p11 lab=pbias}
