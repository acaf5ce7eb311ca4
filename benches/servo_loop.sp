* servo_loop.sp - offset servo loop gain at the four speeds

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.include $ROOT/benches/bias.inc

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

* Opens the loop at DC for the preamplifier gain, with vca pinned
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

* failing values, seen only where an analysis or measure fails
setplot const
let vddv = -1
let ugf = -1
let phugf = -1e3
let gdc = -1e3
let resid = 1e3
let a1 = -1

* ----------------------------------------------------------------------------
* Operating point and residual offset, normal speed
* ----------------------------------------------------------------------------
op
let vddv = v(vdd)
let vcav = v(vca)
let outv = v(o1p) - v(o1n)
set vdds = "$&vddv"
set vcas = "$&vcav"
set outs = "$&outv"

* ----------------------------------------------------------------------------
* Preamplifier gain with the loop open and vc pinned
* ----------------------------------------------------------------------------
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
let resid = 1000*$outs/a1
set a1s = "$&a1"
set resids = "$&resid"
alter vip dc = 0.7025
alter rbrk = 1
alter rpin = 1e15
set gdcmin = 1e3

* ----------------------------------------------------------------------------
* Loop gain T = -vco/vca at each speed
* ----------------------------------------------------------------------------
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
  let rmode = 1000*(v(o1p) - v(o1n))/$a1s
  set rnow = "$&rmode"
  set res$mode = "$&rmode"
  ac dec 20 1m 100meg
  let tloop = -v(vco)/v(vca)
  let tmag = db(tloop)
  let tph = 180*cph(tloop)/pi
  let ugf = -1
  let phugf = -1e3
  let gdc = -1e3
  meas ac ugf when tmag=0
  meas ac phugf find tph at=ugf
  meas ac gdc find tmag at=1m
  let pm = 180 + phugf
  set ugf$mode = "$&ugf"
  set pm$mode = "$&pm"
  set gdc$mode = "$&gdc"
  if gdc < $gdcmin
    set gdcmin = "$&gdc"
  end
  echo "info: mode $mode ugf $&ugf pm $&pm gdc $&gdc residual $rnow"
end

echo "info: preamp gain $a1s"
echo "residual_mv = $resids"
echo "residual_00_mv = $res00"
echo "residual_01_mv = $res01"
echo "residual_10_mv = $res10"
echo "residual_11_mv = $res11"
echo "pm_slow_deg = $pm00"
echo "ugf_slow_hz = $ugf00"
echo "pm_fast_deg = $pm11"
echo "ugf_fast_hz = $ugf11"
echo "ugf_10_hz = $ugf10"
echo "ugf_01_hz = $ugf01"
echo "dc_gain_db = $gdcmin"
.endc
.end
