* preamp
.subckt preamp vdd vss inp inn o1p o1n vc vref nbias
XRLP vdd o1p vss rppd w=1u l=10.8u m=1 b=0
XRLN vdd o1n vss rppd w=1u l=10.8u m=1 b=0
XCWP o1p vss cparasitic C=20f
XCWN o1n vss cparasitic C=20f
XMINP o1n inp sp vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=3.4p ad=3.4p ps=28u pd=28u
XMINN o1p inn sn vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=3.4p ad=3.4p ps=28u pd=28u
XRS sn sp vss rppd w=1u l=3u m=1 b=0
XMTP sp nbias vss vss sg13_lv_nmos w=16u l=1u ng=2 m=1 as=2.7p ad=2.7p ps=20u pd=20u
XMTN sn nbias vss vss sg13_lv_nmos w=16u l=1u ng=2 m=1 as=2.7p ad=2.7p ps=20u pd=20u
XMAC o1p vc ap vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAR o1n vref an vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSA an ap vss rppd w=0.5u l=57u m=1 b=0
XMTAC ap nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTAR an nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends preamp
