v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {thr_stage.sch - threshold-injection gain stage} -400 -1000 0 0 0.4 0.4 {}
T {pair: 84 um^2 a device for about 0.6 mV sigma, gm/I near 23 /V at 30 uA so 1/gm stays below R_T} -400 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -820 0 0 {name=MINP l=1u w=84u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=28.56p ad=28.56p ps=173.44u pd=173.44u}
C {lab_pin.sym} -280 -850 0 1 {name=l1 lab=o2n}
C {lab_pin.sym} -280 -790 0 1 {name=l2 lab=isp}
C {lab_pin.sym} -320 -820 0 0 {name=l3 lab=o1p}
C {lab_pin.sym} -280 -820 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -820 0 0 {name=MINN l=1u w=84u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=28.56p ad=28.56p ps=173.44u pd=173.44u}
C {lab_pin.sym} -80 -850 0 1 {name=l5 lab=o2p}
C {lab_pin.sym} -80 -790 0 1 {name=l6 lab=isn}
C {lab_pin.sym} -120 -820 0 0 {name=l7 lab=o1n}
C {lab_pin.sym} -80 -820 0 1 {name=l8 lab=vss}
T {loads: 7.6 k, 1.44 times the first cut, 0.16 V drop at ff_hot and code 255 with the cross-coupled current} 100 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -820 0 0 {name=RLP w=2u l=58.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -850 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 150 -790 0 0 {name=l10 lab=o2p}
C {sg13g2_pr/rppd.sym} 300 -820 0 0 {name=RLN w=2u l=58.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -850 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 300 -790 0 0 {name=l12 lab=o2n}
T {PMOS sources: 9 uA from pbias, under a third of a side, 59 um^2 each for matching} 500 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -820 0 0 {name=MSP l=3.7u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=34.72u pd=34.72u}
C {lab_pin.sym} 570 -850 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 570 -790 0 1 {name=l222 lab=o2p}
C {lab_pin.sym} 530 -820 0 0 {name=l223 lab=pbias}
C {lab_pin.sym} 570 -820 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -820 0 0 {name=MSN l=3.7u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=34.72u pd=34.72u}
C {lab_pin.sym} 720 -850 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 720 -790 0 1 {name=l226 lab=o2n}
C {lab_pin.sym} 680 -820 0 0 {name=l227 lab=pbias}
C {lab_pin.sym} 720 -820 0 1 {name=l228 lab=vdd}
T {zero: 0.65 pF across the degeneration, advance for the ramp, no DC trip change; 0.5 pF misses the 1.04 pulse at ff_hot, 0.8 pF fires the 0.96 pulse at ss_cold} 500 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 -600 0 0 {name=CDEG model=cap_cmim w=20.8u l=20.8u m=1 spiceprefix=X}
C {lab_pin.sym} 550 -630 0 0 {name=l229 lab=isp}
C {lab_pin.sym} 550 -570 0 0 {name=l230 lab=isn}
T {degeneration: R_T = 2 k a half, sets the trip at 2 n I R_T} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=RTP w=2u l=15.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -630 0 0 {name=l13 lab=isp}
C {lab_pin.sym} -300 -570 0 0 {name=l14 lab=itail}
C {sg13g2_pr/rppd.sym} -100 -600 0 0 {name=RTN w=2u l=15.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -630 0 0 {name=l15 lab=isn}
C {lab_pin.sym} -100 -570 0 0 {name=l16 lab=itail}
T {tail: 60 uA, W cut from 12 um because VDS near 0.65 V adds about 25 % over the diode} 100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -600 0 0 {name=MTAIL l=1u w=9.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.23p ad=3.23p ps=20.36u pd=20.36u}
C {lab_pin.sym} 170 -630 0 1 {name=l17 lab=itail}
C {lab_pin.sym} 170 -570 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 130 -600 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 170 -600 0 1 {name=l20 lab=vss}
T {cross-coupled pair: W = 4 um, 2 uA a side at code 15 gives gm R near 0.5 with the longer loads, below latching} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -380 0 0 {name=MXP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -280 -410 0 1 {name=l21 lab=o2p}
C {lab_pin.sym} -280 -350 0 1 {name=l22 lab=xs}
C {lab_pin.sym} -320 -380 0 0 {name=l23 lab=o2n}
C {lab_pin.sym} -280 -380 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -380 0 0 {name=MXN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -80 -410 0 1 {name=l25 lab=o2n}
C {lab_pin.sym} -80 -350 0 1 {name=l26 lab=xs}
C {lab_pin.sym} -120 -380 0 0 {name=l27 lab=o2p}
C {lab_pin.sym} -80 -380 0 1 {name=l28 lab=vss}
T {cross-coupled tail: 1/4 uA per hysteresis code from L = 16 um, nothing at code 0} 100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -380 0 0 {name=MXE0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 170 -410 0 1 {name=l29 lab=xs}
C {lab_pin.sym} 170 -350 0 1 {name=l30 lab=xt0}
C {lab_pin.sym} 130 -380 0 0 {name=l31 lab=hys0}
C {lab_pin.sym} 170 -380 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -290 0 0 {name=MXT0 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 170 -320 0 1 {name=l33 lab=xt0}
C {lab_pin.sym} 170 -260 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 130 -290 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 170 -290 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -380 0 0 {name=MXE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 370 -410 0 1 {name=l37 lab=xs}
C {lab_pin.sym} 370 -350 0 1 {name=l38 lab=xt1}
C {lab_pin.sym} 330 -380 0 0 {name=l39 lab=hys1}
C {lab_pin.sym} 370 -380 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -290 0 0 {name=MXT1 l=16u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=3.36u pd=3.36u}
C {lab_pin.sym} 370 -320 0 1 {name=l41 lab=xt1}
C {lab_pin.sym} 370 -260 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 330 -290 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} 370 -290 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -380 0 0 {name=MXE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 570 -410 0 1 {name=l45 lab=xs}
C {lab_pin.sym} 570 -350 0 1 {name=l46 lab=xt2}
C {lab_pin.sym} 530 -380 0 0 {name=l47 lab=hys2}
C {lab_pin.sym} 570 -380 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -290 0 0 {name=MXT2 l=16u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=6.72u pd=6.72u}
C {lab_pin.sym} 570 -320 0 1 {name=l49 lab=xt2}
C {lab_pin.sym} 570 -260 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 530 -290 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 570 -290 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -380 0 0 {name=MXE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 770 -410 0 1 {name=l53 lab=xs}
C {lab_pin.sym} 770 -350 0 1 {name=l54 lab=xt3}
C {lab_pin.sym} 730 -380 0 0 {name=l55 lab=hys3}
C {lab_pin.sym} 770 -380 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -290 0 0 {name=MXT3 l=16u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=13.44u pd=13.44u}
C {lab_pin.sym} 770 -320 0 1 {name=l57 lab=xt3}
C {lab_pin.sym} 770 -260 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 730 -290 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 770 -290 0 1 {name=l60 lab=vss}
T {hysteresis sources: L = 7.5 um sets the small ratio to pbias, 27 mV at the stage input at code 15, about 21 mV at the pins} -400 -180 0 0 0.2 0.2 {}
T {steered into isn while dec is high, into itail otherwise, off while the bit is low} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=MHP0 l=7.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -280 -90 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -280 -30 0 1 {name=l62 lab=hpa0}
C {lab_pin.sym} -320 -60 0 0 {name=l63 lab=pbias}
C {lab_pin.sym} -280 -60 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 30 0 0 {name=MHPE0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -280 0 0 1 {name=l65 lab=hpa0}
C {lab_pin.sym} -280 60 0 1 {name=l66 lab=hpb0}
C {lab_pin.sym} -320 30 0 0 {name=l67 lab=hysb0}
C {lab_pin.sym} -280 30 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 120 0 0 {name=MHPD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -280 90 0 1 {name=l69 lab=hpb0}
C {lab_pin.sym} -280 150 0 1 {name=l70 lab=isn}
C {lab_pin.sym} -320 120 0 0 {name=l71 lab=decb}
C {lab_pin.sym} -280 120 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 120 0 0 {name=MHPT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -160 90 0 1 {name=l73 lab=hpb0}
C {lab_pin.sym} -160 150 0 1 {name=l74 lab=itail}
C {lab_pin.sym} -200 120 0 0 {name=l75 lab=dec}
C {lab_pin.sym} -160 120 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -60 0 0 {name=MHP1 l=7.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=5.36u pd=5.36u}
C {lab_pin.sym} -30 -90 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -30 -30 0 1 {name=l78 lab=hpa1}
C {lab_pin.sym} -70 -60 0 0 {name=l79 lab=pbias}
C {lab_pin.sym} -30 -60 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 30 0 0 {name=MHPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -30 0 0 1 {name=l81 lab=hpa1}
C {lab_pin.sym} -30 60 0 1 {name=l82 lab=hpb1}
C {lab_pin.sym} -70 30 0 0 {name=l83 lab=hysb1}
C {lab_pin.sym} -30 30 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 120 0 0 {name=MHPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -30 90 0 1 {name=l85 lab=hpb1}
C {lab_pin.sym} -30 150 0 1 {name=l86 lab=isn}
C {lab_pin.sym} -70 120 0 0 {name=l87 lab=decb}
C {lab_pin.sym} -30 120 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 120 0 0 {name=MHPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 90 90 0 1 {name=l89 lab=hpb1}
C {lab_pin.sym} 90 150 0 1 {name=l90 lab=itail}
C {lab_pin.sym} 50 120 0 0 {name=l91 lab=dec}
C {lab_pin.sym} 90 120 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MHP2 l=7.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=10.72u pd=10.72u}
C {lab_pin.sym} 220 -90 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 220 -30 0 1 {name=l94 lab=hpa2}
C {lab_pin.sym} 180 -60 0 0 {name=l95 lab=pbias}
C {lab_pin.sym} 220 -60 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=MHPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 0 0 1 {name=l97 lab=hpa2}
C {lab_pin.sym} 220 60 0 1 {name=l98 lab=hpb2}
C {lab_pin.sym} 180 30 0 0 {name=l99 lab=hysb2}
C {lab_pin.sym} 220 30 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MHPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 90 0 1 {name=l101 lab=hpb2}
C {lab_pin.sym} 220 150 0 1 {name=l102 lab=isn}
C {lab_pin.sym} 180 120 0 0 {name=l103 lab=decb}
C {lab_pin.sym} 220 120 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 120 0 0 {name=MHPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 340 90 0 1 {name=l105 lab=hpb2}
C {lab_pin.sym} 340 150 0 1 {name=l106 lab=itail}
C {lab_pin.sym} 300 120 0 0 {name=l107 lab=dec}
C {lab_pin.sym} 340 120 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -60 0 0 {name=MHP3 l=7.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=21.44u pd=21.44u}
C {lab_pin.sym} 470 -90 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 470 -30 0 1 {name=l110 lab=hpa3}
C {lab_pin.sym} 430 -60 0 0 {name=l111 lab=pbias}
C {lab_pin.sym} 470 -60 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 30 0 0 {name=MHPE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 470 0 0 1 {name=l113 lab=hpa3}
C {lab_pin.sym} 470 60 0 1 {name=l114 lab=hpb3}
C {lab_pin.sym} 430 30 0 0 {name=l115 lab=hysb3}
C {lab_pin.sym} 470 30 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 120 0 0 {name=MHPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 470 90 0 1 {name=l117 lab=hpb3}
C {lab_pin.sym} 470 150 0 1 {name=l118 lab=isn}
C {lab_pin.sym} 430 120 0 0 {name=l119 lab=decb}
C {lab_pin.sym} 470 120 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 120 0 0 {name=MHPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 590 90 0 1 {name=l121 lab=hpb3}
C {lab_pin.sym} 590 150 0 1 {name=l122 lab=itail}
C {lab_pin.sym} 550 120 0 0 {name=l123 lab=dec}
C {lab_pin.sym} 590 120 0 1 {name=l124 lab=vdd}
T {hysteresis sinks: long L sets the small ratio to nbias, taken out of isp while dec is high} -400 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 320 0 0 {name=MHND0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -280 290 0 1 {name=l125 lab=isp}
C {lab_pin.sym} -280 350 0 1 {name=l126 lab=hnb0}
C {lab_pin.sym} -320 320 0 0 {name=l127 lab=dec}
C {lab_pin.sym} -280 320 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 320 0 0 {name=MHNT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -160 290 0 1 {name=l129 lab=itail}
C {lab_pin.sym} -160 350 0 1 {name=l130 lab=hnb0}
C {lab_pin.sym} -200 320 0 0 {name=l131 lab=decb}
C {lab_pin.sym} -160 320 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 410 0 0 {name=MHNE0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -280 380 0 1 {name=l133 lab=hnb0}
C {lab_pin.sym} -280 440 0 1 {name=l134 lab=hna0}
C {lab_pin.sym} -320 410 0 0 {name=l135 lab=hys0}
C {lab_pin.sym} -280 410 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 500 0 0 {name=MHN0 l=10.1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -280 470 0 1 {name=l137 lab=hna0}
C {lab_pin.sym} -280 530 0 1 {name=l138 lab=vss}
C {lab_pin.sym} -320 500 0 0 {name=l139 lab=nbias}
C {lab_pin.sym} -280 500 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 320 0 0 {name=MHND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -30 290 0 1 {name=l141 lab=isp}
C {lab_pin.sym} -30 350 0 1 {name=l142 lab=hnb1}
C {lab_pin.sym} -70 320 0 0 {name=l143 lab=dec}
C {lab_pin.sym} -30 320 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 70 320 0 0 {name=MHNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 90 290 0 1 {name=l145 lab=itail}
C {lab_pin.sym} 90 350 0 1 {name=l146 lab=hnb1}
C {lab_pin.sym} 50 320 0 0 {name=l147 lab=decb}
C {lab_pin.sym} 90 320 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 410 0 0 {name=MHNE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -30 380 0 1 {name=l149 lab=hnb1}
C {lab_pin.sym} -30 440 0 1 {name=l150 lab=hna1}
C {lab_pin.sym} -70 410 0 0 {name=l151 lab=hys1}
C {lab_pin.sym} -30 410 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 500 0 0 {name=MHN1 l=10.1u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=3.36u pd=3.36u}
C {lab_pin.sym} -30 470 0 1 {name=l153 lab=hna1}
C {lab_pin.sym} -30 530 0 1 {name=l154 lab=vss}
C {lab_pin.sym} -70 500 0 0 {name=l155 lab=nbias}
C {lab_pin.sym} -30 500 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MHND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 290 0 1 {name=l157 lab=isp}
C {lab_pin.sym} 220 350 0 1 {name=l158 lab=hnb2}
C {lab_pin.sym} 180 320 0 0 {name=l159 lab=dec}
C {lab_pin.sym} 220 320 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=MHNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 340 290 0 1 {name=l161 lab=itail}
C {lab_pin.sym} 340 350 0 1 {name=l162 lab=hnb2}
C {lab_pin.sym} 300 320 0 0 {name=l163 lab=decb}
C {lab_pin.sym} 340 320 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 410 0 0 {name=MHNE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 380 0 1 {name=l165 lab=hnb2}
C {lab_pin.sym} 220 440 0 1 {name=l166 lab=hna2}
C {lab_pin.sym} 180 410 0 0 {name=l167 lab=hys2}
C {lab_pin.sym} 220 410 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MHN2 l=10.1u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=6.72u pd=6.72u}
C {lab_pin.sym} 220 470 0 1 {name=l169 lab=hna2}
C {lab_pin.sym} 220 530 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l171 lab=nbias}
C {lab_pin.sym} 220 500 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 320 0 0 {name=MHND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 470 290 0 1 {name=l173 lab=isp}
C {lab_pin.sym} 470 350 0 1 {name=l174 lab=hnb3}
C {lab_pin.sym} 430 320 0 0 {name=l175 lab=dec}
C {lab_pin.sym} 470 320 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 320 0 0 {name=MHNT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 590 290 0 1 {name=l177 lab=itail}
C {lab_pin.sym} 590 350 0 1 {name=l178 lab=hnb3}
C {lab_pin.sym} 550 320 0 0 {name=l179 lab=decb}
C {lab_pin.sym} 590 320 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 410 0 0 {name=MHNE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 470 380 0 1 {name=l181 lab=hnb3}
C {lab_pin.sym} 470 440 0 1 {name=l182 lab=hna3}
C {lab_pin.sym} 430 410 0 0 {name=l183 lab=hys3}
C {lab_pin.sym} 470 410 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 500 0 0 {name=MHN3 l=10.1u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=13.44u pd=13.44u}
C {lab_pin.sym} 470 470 0 1 {name=l185 lab=hna3}
C {lab_pin.sym} 470 530 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 430 500 0 0 {name=l187 lab=nbias}
C {lab_pin.sym} 470 500 0 1 {name=l188 lab=vss}
T {hysteresis bit complements, minimum inverters} -400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 700 0 0 {name=MPHI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -280 670 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} -280 730 0 1 {name=l190 lab=hysb0}
C {lab_pin.sym} -320 700 0 0 {name=l191 lab=hys0}
C {lab_pin.sym} -280 700 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 790 0 0 {name=MNHI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -280 760 0 1 {name=l193 lab=hysb0}
C {lab_pin.sym} -280 820 0 1 {name=l194 lab=vss}
C {lab_pin.sym} -320 790 0 0 {name=l195 lab=hys0}
C {lab_pin.sym} -280 790 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 700 0 0 {name=MPHI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -80 670 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} -80 730 0 1 {name=l198 lab=hysb1}
C {lab_pin.sym} -120 700 0 0 {name=l199 lab=hys1}
C {lab_pin.sym} -80 700 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 790 0 0 {name=MNHI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -80 760 0 1 {name=l201 lab=hysb1}
C {lab_pin.sym} -80 820 0 1 {name=l202 lab=vss}
C {lab_pin.sym} -120 790 0 0 {name=l203 lab=hys1}
C {lab_pin.sym} -80 790 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=MPHI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 670 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 120 730 0 1 {name=l206 lab=hysb2}
C {lab_pin.sym} 80 700 0 0 {name=l207 lab=hys2}
C {lab_pin.sym} 120 700 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 790 0 0 {name=MNHI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 120 760 0 1 {name=l209 lab=hysb2}
C {lab_pin.sym} 120 820 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 80 790 0 0 {name=l211 lab=hys2}
C {lab_pin.sym} 120 790 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MPHI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 670 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 320 730 0 1 {name=l214 lab=hysb3}
C {lab_pin.sym} 280 700 0 0 {name=l215 lab=hys3}
C {lab_pin.sym} 320 700 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 790 0 0 {name=MNHI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 760 0 1 {name=l217 lab=hysb3}
C {lab_pin.sym} 320 820 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 280 790 0 0 {name=l219 lab=hys3}
C {lab_pin.sym} 320 790 0 1 {name=l220 lab=vss}
C {iopin.sym} -500 200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 220 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 240 0 0 {name=p3 lab=o1p}
C {ipin.sym} -500 260 0 0 {name=p4 lab=o1n}
C {opin.sym} -500 280 0 0 {name=p5 lab=o2p}
C {opin.sym} -500 300 0 0 {name=p6 lab=o2n}
C {iopin.sym} -500 320 0 0 {name=p7 lab=isp}
C {iopin.sym} -500 340 0 0 {name=p8 lab=isn}
C {iopin.sym} -500 360 0 0 {name=p9 lab=itail}
C {ipin.sym} -500 380 0 0 {name=p10 lab=hys3}
C {ipin.sym} -500 400 0 0 {name=p11 lab=hys2}
C {ipin.sym} -500 420 0 0 {name=p12 lab=hys1}
C {ipin.sym} -500 440 0 0 {name=p13 lab=hys0}
C {ipin.sym} -500 460 0 0 {name=p14 lab=dec}
C {ipin.sym} -500 480 0 0 {name=p15 lab=decb}
C {ipin.sym} -500 500 0 0 {name=p16 lab=nbias}
C {ipin.sym} -500 520 0 0 {name=p17 lab=pbias}
