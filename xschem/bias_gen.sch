v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_gen.sch - channel bias lines from the bench current} -400 -620 0 0 0.4 0.4 {}
T {nbias: the bench's 10 uA into W/L = 2/1, so every NMOS mirror at L = 1 um carries 5 uA per um of W} -400 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -460 0 0 {name=MDN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -200 -490 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -240 -460 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} -200 -430 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -200 -460 0 1 {name=l4 lab=vss}
T {pbias: 5 uA into W/L = 2/1, so every PMOS mirror at L = 1 um carries 2.5 uA per um of W} -400 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -300 0 0 {name=MNP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -200 -330 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} -240 -300 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} -200 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -200 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 0 -270 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} -40 -300 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 0 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 0 -300 0 1 {name=l12 lab=vdd}
T {idac: 10 uA sunk from the DAC's own reference diode} -400 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -140 0 0 {name=MNI l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -200 -170 0 1 {name=l13 lab=idac}
C {lab_pin.sym} -240 -140 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} -200 -110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -200 -140 0 1 {name=l16 lab=vss}
T {ispare: 5 uA sunk, kept for the charge-to-time converter} 100 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -140 0 0 {name=MNS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 200 -170 0 1 {name=l17 lab=ispare}
C {lab_pin.sym} 160 -140 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 200 -110 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 200 -140 0 1 {name=l20 lab=vss}
T {vref: 5 uA into 120 k of rppd, about 0.6 V within 10 %, the centre of the servo vc range} 100 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -460 0 0 {name=MPR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 200 -430 0 1 {name=l21 lab=vref}
C {lab_pin.sym} 160 -460 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 200 -490 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 200 -460 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=RREF w=0.5u l=230u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l25 lab=vref}
C {lab_pin.sym} 400 -370 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=CREF model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 0 {name=l27 lab=vref}
C {lab_pin.sym} 500 -370 0 0 {name=l28 lab=vss}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 40 0 0 {name=p3 lab=nbias}
C {opin.sym} -400 0 0 0 {name=p4 lab=pbias}
C {iopin.sym} -400 20 0 0 {name=p5 lab=idac}
C {opin.sym} -400 40 0 0 {name=p6 lab=vref}
C {iopin.sym} -400 60 0 0 {name=p7 lab=ispare}
