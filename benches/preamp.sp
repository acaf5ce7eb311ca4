* preamp.sp - preamplifier gain, load drop and swing
vdd    vdd   0     {vdd}
ib     vdd   nbias 10u
xdiode nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vref   vref  0     0.65
vc     vc    0     0.65

* shaper source model, 1 kOhm and 0.1 pF per side
vip    sp    0     dc 0.70
vin    sn    0     dc 0.70
rsp    sp    inp   1k
rsn    sn    inn   1k
csp    inp   0     0.1p
csn    inn   0     0.1p

xdut   vdd 0 inp inn o1p o1n vc vref nbias preamp

* thr_stage gate area as a 60 fF estimate until thr_stage exists
cload1 o1p   0     60f
cload2 o1n   0     60f

.control
set num_threads=1
op
let drop = (v(vdd) - (v(o1p)+v(o1n))/2)*1000
let vos = v(o1p)-v(o1n)
set dropv = "$&drop"
set vosv = "$&vos"
alter vip dc = 0.705
alter vin dc = 0.695
op
let a1 = (v(o1p)-v(o1n)-$vosv)/0.01
set a1v = "$&a1"
alter vip dc = 0.90
alter vin dc = 0.50
op
let swing = (v(o1p)-v(o1n))*1000
echo "gain = $a1v"
echo "load_drop_mv = $dropv"
echo "swing_mv = $&swing"
.endc
.end
