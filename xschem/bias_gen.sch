v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.sch - channel bias lines from the bench current} -400 -820 0 0 0.4 0.4 {}
T {reference: the bench's 10 uA into a 14/48 um diode, long for a low gm/I, 672 um^2 a device so that idac follows it closely} -400 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -660 0 0 {name=MREF l=48u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.76p ad=4.76p ps=29.36u pd=29.36u}
C {lab_pin.sym} -200 -690 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -240 -660 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -200 -630 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -200 -660 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -660 0 0 {name=MNI l=48u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.76p ad=4.76p ps=29.36u pd=29.36u}
C {lab_pin.sym} 0 -690 0 1 {name=l5 lab=idac}
C {lab_pin.sym} -40 -660 0 0 {name=l6 lab=ref_gate}
C {lab_pin.sym} 0 -630 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 0 -660 0 1 {name=l8 lab=vss}
T {idac: the DAC's 10 uA, sunk from its own reference diode, the threshold scale} 100 -700 0 0 0.25 0.25 {}
T {pbias: half a reference copy, 5 uA into W/L = 2/1, so every PMOS mirror at L = 1 um carries 2.5 uA per um of W. At L = 4 um the servo could not null the preamplifier at ss_cold} -400 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -460 0 0 {name=MCP l=48u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38p ad=2.38p ps=14.68u pd=14.68u}
C {lab_pin.sym} -200 -490 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} -240 -460 0 0 {name=l10 lab=ref_gate}
C {lab_pin.sym} -200 -430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -200 -460 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -460 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 0 -490 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -40 -460 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 0 -430 0 1 {name=l15 lab=pbias}
C {lab_pin.sym} 0 -460 0 1 {name=l16 lab=vdd}
T {nbias: 10 uA from pbias into W/L = 2/1, the width of every NMOS copy, so each at L = 1 um carries 5 uA per um of W} -400 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -260 0 0 {name=MPN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -200 -290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -240 -260 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} -200 -230 0 1 {name=l19 lab=nbias}
C {lab_pin.sym} -200 -260 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -260 0 0 {name=MDN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 0 -290 0 1 {name=l21 lab=nbias}
C {lab_pin.sym} -40 -260 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 0 -230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 0 -260 0 1 {name=l24 lab=vss}
T {ispare: 5 uA sunk, kept for the charge-to-time converter} 100 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -260 0 0 {name=MNS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 200 -290 0 1 {name=l25 lab=ispare}
C {lab_pin.sym} 160 -260 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 200 -230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 200 -260 0 1 {name=l28 lab=vss}
T {vref: 5 uA into 120 k of rppd, about 0.6 V within 10 %, the centre of the servo vc range} 100 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -460 0 0 {name=MPR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 200 -490 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 160 -460 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 200 -430 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 200 -460 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 -460 0 0 {name=RREF w=0.5u l=230u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -490 0 0 {name=l33 lab=vref}
C {lab_pin.sym} 400 -430 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -460 0 0 {name=CREF model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -490 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 500 -430 0 0 {name=l36 lab=vss}
T {filter: 50 k of rppd into the copies' gates, about 0.4 us, so a step on the bench's pin does not reach every tail at once} 100 -940 0 0 0.25 0.25 {}
T {the diode keeps its own gate on the pin, because an RC inside its loop rings against the pin capacitance} 100 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 -860 0 0 {name=RFIL w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -890 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 200 -830 0 0 {name=l38 lab=ref_gate}
C {sg13g2_pr/cap_cmim.sym} 400 -860 0 0 {name=CFIL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -890 0 0 {name=l39 lab=ref_gate}
C {lab_pin.sym} 400 -830 0 0 {name=l40 lab=vss}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 40 0 0 {name=p3 lab=ibias}
C {opin.sym} -500 60 0 0 {name=p4 lab=nbias}
C {opin.sym} -500 80 0 0 {name=p5 lab=pbias}
C {iopin.sym} -500 100 0 0 {name=p6 lab=idac}
C {opin.sym} -500 120 0 0 {name=p7 lab=vref}
C {iopin.sym} -500 140 0 0 {name=p8 lab=ispare}
