* preamp.sp - preamplifier gain, levels, clip and aux range

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
iib    vdd    ibias  10u
xbias  vdd 0 ibias nbias pbias idac vref ispare bias_gen
rspare vdd    ispare 20k
ridac  vdd    idac   20k

* ----------------------------------------------------------------------------
* Shaper source, 1 kOhm and 0.1 pF a side
* ----------------------------------------------------------------------------
vip    sp     0      dc 0.70
vin    sn     0      dc 0.70
rsp    sp     inp    1k
rsn    sn     inn    1k
csp    inp    0      0.1p
csn    inn    0      0.1p

vc     vc     0      dc 0.6
xdut   vdd 0 inp inn o1p o1n vc vref nbias preamp

* thr_stage gate load estimate
cgp    o1p    0      0.3p
cgn    o1n    0      0.3p

.control
set num_threads=1
save all

* vc at vref for the balanced aux pair
op
let vrefv = v(vref)
set vrefs = "$&vrefv"
alter vc dc = $vrefs
op
let drop  = (v(vdd) - (v(o1p) + v(o1n))/2)*1000
let vos   = v(o1p) - v(o1n)
let tailm = 1000*min(v(xdut.sp), v(xdut.sn))
let idd   = -i(vdd)*1e6
set dropv = "$&drop"
set vosv  = "$&vos"
set tailv = "$&tailm"
set iddv  = "$&idd"

* small-signal gain, +-5 mV
alter vip dc = 0.705
alter vin dc = 0.695
op
let a1 = (v(o1p) - v(o1n) - $vosv)/0.01
set a1v = "$&a1"

* 80 fC overload, 640 mV differential
alter vip dc = 1.02
alter vin dc = 0.38
op
let clip = (v(o1p) - v(o1n))*1000
set clipv = "$&clip"

* aux range: vc 0.3 V above vref
alter vip dc = 0.70
alter vin dc = 0.70
alter vc dc = $vrefs + 0.3
op
let gaux = (v(o1p) - v(o1n) - $vosv)/0.3
echo "gain = $a1v"
echo "load_drop_mv = $dropv"
echo "clip_mv = $clipv"
echo "tail_v_mv = $tailv"
echo "aux_gain = $&gaux"
echo "vref_v = $vrefs"
echo "idd_ua = $iddv"
.endc
.end
