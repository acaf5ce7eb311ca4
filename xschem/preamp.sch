v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch - servoed resistively loaded input amplifier} -400 -620 0 0 0.4 0.4 {}
T {loads: 4.0 k, 0.25 V drop at 64 uA a side, clipped output 2 x 58 uA x 4.0 k = 0.46 V; twice the area of the 2 k loads for the A1 ratio} -400 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 -450 0 0 {name=RLP w=2u l=30.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -480 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 -420 0 0 {name=l2 lab=o1p}
C {sg13g2_pr/rppd.sym} 200 -450 0 0 {name=RLN w=2u l=30.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -480 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -420 0 0 {name=l4 lab=o1n}
T {main pair: L = 0.5 um keeps VT low for tail headroom at 0.70 V common mode, W = 20 um keeps the current density and gm/I of the 40 um pair at half the current, so 1/gm doubles with the resistors} -400 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -300 0 0 {name=MINP l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=28u pd=28u}
C {lab_pin.sym} -200 -330 0 1 {name=l9 lab=o1n}
C {lab_pin.sym} -240 -300 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -200 -270 0 1 {name=l11 lab=sp}
C {lab_pin.sym} -200 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -300 0 1 {name=MINN l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=28u pd=28u}
C {lab_pin.sym} 200 -330 0 0 {name=l13 lab=o1p}
C {lab_pin.sym} 240 -300 0 1 {name=l14 lab=inn}
C {lab_pin.sym} 200 -270 0 0 {name=l15 lab=sn}
C {lab_pin.sym} 200 -300 0 0 {name=l16 lab=vss}
T {degeneration: 5.8 k of rppd in parallel with 4.0 k of rhigh, 2.39 k at tt, n R_S / 2 + 1/gm = R_L / 1.5; rhigh at 4 x 11.7 um, eight times the area of the 2 k part, because at four times it still gave 0.14 mV of threshold sigma} -400 -260 0 0 0.25 0.25 {}
T {rhigh carries 59 % of the conductance and moves +38 % at ss_cold and -34 % at ff_hot, so n R_S / 2 + 1/gm follows R_L although 1/gm moves the other way} -400 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -200 1 0 {name=RS w=1u l=22.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -30 -200 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 30 -200 0 1 {name=l18 lab=sn}
T {zero: 1.2 pF across the degeneration, advance of about R_S C times the resistor share, DC trip unchanged; 0.6 pF left the 1.04 pulse unanswered at tt} -400 -222 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 240 -200 1 0 {name=CZ model=cap_cmim w=28.3u l=28.3u m=1 spiceprefix=X}
C {lab_pin.sym} 210 -200 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 270 -200 0 1 {name=l52 lab=sn}
C {sg13g2_pr/rhigh.sym} 120 -200 1 0 {name=RSH w=4u l=11.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 90 -200 0 0 {name=l49 lab=sp}
C {lab_pin.sym} 150 -200 0 1 {name=l50 lab=sn}
T {split tails: 58 uA each at tt, 4.5 uA/um against the 5 uA/um of nbias, the source resistor (0.4 k) taking the VGS difference; 13 um rather than 12.5 um for clip margin over mismatch at ff_hot} -400 -165 0 0 0.25 0.25 {}
T {so the current rises 4.5 % at ff_hot and falls 4 % at ss_cold, which evens the clip margin over the code-255 trip between the two} -400 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -100 0 0 {name=MTP l=1u w=13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.42p ad=4.42p ps=27.36u pd=27.36u}
C {lab_pin.sym} -200 -130 0 1 {name=l19 lab=sp}
C {lab_pin.sym} -240 -100 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} -200 -70 0 1 {name=l21 lab=tp}
C {lab_pin.sym} -200 -100 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 1 {name=MTN l=1u w=13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.42p ad=4.42p ps=27.36u pd=27.36u}
C {lab_pin.sym} 200 -130 0 0 {name=l23 lab=sn}
C {lab_pin.sym} 240 -100 0 1 {name=l24 lab=nbias}
C {lab_pin.sym} 200 -70 0 0 {name=l25 lab=tn}
C {lab_pin.sym} 200 -100 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RTP w=0.5u l=0.55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l45 lab=tp}
C {lab_pin.sym} -200 30 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RTN w=0.5u l=0.55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l47 lab=tn}
C {lab_pin.sym} 200 30 0 0 {name=l48 lab=vss}
T {auxiliary pair: degenerated so that 0.3 V of vc moves o1p - o1n by about 39 mV (aux_gain -0.13 at tt), 26 mV at the input} 300 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -300 0 0 {name=MAC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 400 -330 0 1 {name=l27 lab=o1p}
C {lab_pin.sym} 360 -300 0 0 {name=l28 lab=vc}
C {lab_pin.sym} 400 -270 0 1 {name=l29 lab=ap}
C {lab_pin.sym} 400 -300 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 1 {name=MAR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 600 -330 0 0 {name=l31 lab=o1n}
C {lab_pin.sym} 640 -300 0 1 {name=l32 lab=vref}
C {lab_pin.sym} 600 -270 0 0 {name=l33 lab=an}
C {lab_pin.sym} 600 -300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -200 1 0 {name=RSA w=0.5u l=24.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 470 -200 0 0 {name=l35 lab=ap}
C {lab_pin.sym} 530 -200 0 1 {name=l36 lab=an}
T {auxiliary tails: 6 uA each, just enough to steer the servo's range, halved with the main tails so the loads drop no more} 300 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=MTAC l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.41p ad=0.41p ps=3.08u pd=3.08u}
C {lab_pin.sym} 400 -130 0 1 {name=l37 lab=ap}
C {lab_pin.sym} 360 -100 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 400 -70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 400 -100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 1 {name=MTAR l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.41p ad=0.41p ps=3.08u pd=3.08u}
C {lab_pin.sym} 600 -130 0 0 {name=l41 lab=an}
C {lab_pin.sym} 640 -100 0 1 {name=l42 lab=nbias}
C {lab_pin.sym} 600 -70 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 600 -100 0 0 {name=l44 lab=vss}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 40 0 0 {name=p3 lab=inp}
C {ipin.sym} -500 60 0 0 {name=p4 lab=inn}
C {opin.sym} -400 0 0 0 {name=p5 lab=o1p}
C {opin.sym} -400 20 0 0 {name=p6 lab=o1n}
C {ipin.sym} -500 80 0 0 {name=p7 lab=vc}
C {ipin.sym} -500 100 0 0 {name=p8 lab=vref}
C {ipin.sym} -500 120 0 0 {name=p9 lab=nbias}
