* servo.sp - preamplifier gain and clip, servo loop gain at the four speeds

* ----------------------------------------------------------------------------
* Corner and cells
* ----------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/bias.inc

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
xib    vdd    ibias  bias_source rout=50meg cout=1p
xbias  vdd 0 ibias nbias pbias idac vref ispare bias_gen
rspare vdd    ispare 20k
ridac  vdd    idac   20k

* ----------------------------------------------------------------------------
* Shaper source, 1 kOhm and 0.1 pF a side, +5 mV offset
* ----------------------------------------------------------------------------
vip    sp     0      dc 0.7025
vin    sn     0      dc 0.6975
rsp    sp     inp    1k
rsn    sn     inn    1k
csp    inp    0      0.1p
csn    inn    0      0.1p

xpre   vdd 0 inp inn o1p o1n vca vref nbias preamp

* thr_stage gate load stand-in
cgp    o1p    0      60f
cgn    o1n    0      60f

* ----------------------------------------------------------------------------
* Loop broken at vc
* ----------------------------------------------------------------------------
* The inductor closes the loop at DC only, and the capacitor injects the
* test signal into the aux-pair gate above a few nHz.
rbrk   vco    vcl    1
lbrk   vcl    vca    1e15
cinj   vca    inj    1
vinj   inj    0      dc 0 ac 1

* opens the loop at DC, with vca pinned
rpin   vca    pin    1e15
vpin   pin    0      dc 0

* ----------------------------------------------------------------------------
* Logic inputs through 1 kOhm
* ----------------------------------------------------------------------------
va1    a1s    0      dc 0
va0    a0s    0      dc 0
ra1    a1s    acq1   1k
ra0    a0s    acq0   1k
rhold  hold   0      1k

xota   vdd 0 o1p o1n vco vref acq1 acq0 hold nbias pbias servo_ota

.control
set num_threads=1
save v(vco) v(vca) v(o1p) v(o1n) v(vdd)

* ----------------------------------------------------------------------------
* Operating point, then the preamplifier with the loop open
* ----------------------------------------------------------------------------
op
let vcav = v(vca)
set vcas = "$&vcav"
alter rbrk = 1e15
alter rpin = 1
alter vpin dc = $vcas

alter vip dc = 0.7030
destroy all
op
let outplus = v(o1p) - v(o1n)
set outplus = "$&outplus"
alter vip dc = 0.7020
destroy all
op
let a1 = ($outplus - (v(o1p) - v(o1n)))/1m
echo "a1 = $&a1"

* 80 fC peak, both ways
alter vip dc = 1.02
alter vin dc = 0.38
destroy all
op
let clipp = v(o1p) - v(o1n)
echo "clip_pos_v = $&clipp"
alter vip dc = 0.38
alter vin dc = 1.02
destroy all
op
let clipn = v(o1n) - v(o1p)
echo "clip_neg_v = $&clipn"

* error at power-up, where the split integrator puts vc at vdd/2
alter vip dc = 0.7025
alter vin dc = 0.6975
let vhalf = 0.5*v(vdd)
set vhalfs = "$&vhalf"
alter vpin dc = $vhalfs
destroy all
op
let o1start = v(o1p) - v(o1n)
echo "o1_start_v = $&o1start"

alter rbrk = 1
alter rpin = 1e15

* ----------------------------------------------------------------------------
* Loop gain T = -vco/vca at each speed
* ----------------------------------------------------------------------------
let vddv = v(vdd)
set vdds = "$&vddv"
foreach mode 00 01 10 11
  if $mode = 0
    alter va1 dc = 0
    alter va0 dc = 0
  end
  if $mode = 1
    alter va1 dc = 0
    alter va0 dc = $vdds
  end
  if $mode = 10
    alter va1 dc = $vdds
    alter va0 dc = 0
  end
  if $mode = 11
    alter va1 dc = $vdds
    alter va0 dc = $vdds
  end
  destroy all
  op
  ac dec 20 1m 100meg
  let tloop = -v(vco)/v(vca)
  let tmag = db(tloop)
  let ugf = -1
  meas ac ugf when tmag=0
  if ugf > 0
    echo "ugf_hz_$mode = $&ugf"
  end
end
.endc
.end
