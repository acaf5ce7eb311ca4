* out_driver.sp - output driver gain, delay, trip, hold and blanking

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vsense vdd    vddd   0
iib    vdd    ibias  10u
xbias  vdd 0 ibias nbias pbias idac vref ispare bias_gen
rspare vdd    ispare 20k
ridac  vdd    idac   20k

* ----------------------------------------------------------------------------
* thr_stage stand-in, 5.3 k and 0.1 pF a side
* ----------------------------------------------------------------------------
* Differential input vd in volts:
*   0.0 us  acq = 11, baseline -100 mV
*   1.0 us  30 ns pulse during acq = 11
*   2.0 us  200 ns pulse, acq falls at 2.1 us
*   4.0 us  30 ns pulse after acq, hold width
*   6.0 us  ramp at 25 mV/ns
*   6.5 us  ramp at 75 mV/ns
*   7.1 us  slow ramp at 0.05 mV/ns up, 8.0 us down
* Events sit 2 us apart because each decision holds the servo for about 1.1 us.
vd     vd     0      pwl(0 -0.1
+                        1.000u -0.1   1.002u 0.1   1.030u 0.1   1.032u -0.1
+                        2.000u -0.1   2.002u 0.1   2.200u 0.1   2.202u -0.1
+                        4.000u -0.1   4.002u 0.1   4.030u 0.1   4.032u -0.1
+                        6.000u -0.1   6.008u 0.1   6.100u 0.1   6.102u -0.1
+                        6.500u -0.1   6.50267u 0.1 6.600u 0.1   6.602u -0.1
+                        7.000u -0.1   7.002u -0.02 7.100u -0.02 7.900u 0.02
+                        8.000u 0.02   8.800u -0.02 8.900u -0.02)
vcm    cm     0      {vdd-0.16}
ep     sp     cm     vd 0  0.5
en     sn     cm     vd 0 -0.5
rsp    sp     o2p    5.3k
rsn    sn     o2n    5.3k
cinp   o2p    0      0.1p
cinn   o2n    0      0.1p

* ----------------------------------------------------------------------------
* Acquisition lines through 1 k
* ----------------------------------------------------------------------------
va1    a1     0      pwl(0 {vdd} 2.100u {vdd} 2.102u 0)
va0    a0     0      pwl(0 {vdd} 2.100u {vdd} 2.102u 0)
ra1    a1     acq1   1k
ra0    a0     acq0   1k

* ----------------------------------------------------------------------------
* Driver and its loads
* ----------------------------------------------------------------------------
xdut   vddd 0 o2p o2n acq1 acq0 out dec decb hold nbias pbias out_driver
cout   out    0      30f
cdec   dec    0      10f
cdecb  decb   0      10f
chold  hold   0      10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(o2p) v(o2n) v(out) v(dec) v(hold) v(xdut.gain_p) v(xdut.gain_n) i(vsense)
tran 0.05n 8.9u

let half = v(vdd)[0]/2
let vdiff = v(o2p) - v(o2n)
let vgain = v(xdut.gain_p) - v(xdut.gain_n)
set halfs = "$&half"

* delay at 25 and 75 mV/ns
* Timed from the zero crossing at the driver pins, so the lag of the 5.3 k
* source belongs to the thr_stage node and is not counted here.
let t0 = -1
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t0 when vdiff=0 rise=1 from=6.0u to=6.4u
meas tran t1 when v(out)=$halfs rise=1 from=6.0u to=6.4u
meas tran t2 when vdiff=0 rise=1 from=6.5u to=6.9u
meas tran t3 when v(out)=$halfs rise=1 from=6.5u to=6.9u

* slow ramp trip points and gain
let tr = -1
let tf = -1
let tm = -1
let tp = -1
meas tran tr when v(out)=$halfs rise=1 from=7.05u to=7.95u
meas tran tf when v(out)=$halfs fall=1 from=8.0u to=8.85u
meas tran tm when vdiff=-0.004 rise=1 from=7.05u to=7.95u
meas tran tp when vdiff=0.004 rise=1 from=7.05u to=7.95u
let vtr = 1e9
let vtf = 1e9
let dm = 1e9
let dp = 1e9
if tr > 0
  meas tran vtr find vdiff at=$&tr
end
if tf > 0
  meas tran vtf find vdiff at=$&tf
end
if tm > 0
  meas tran dm find vgain at=$&tm
end
if tp > 0
  meas tran dp find vgain at=$&tp
end

* hold after the 30 ns pulse
let th0 = -1
let th1 = -1
meas tran th0 when v(hold)=$halfs rise=1 from=3.95u to=5.9u
meas tran th1 when v(hold)=$halfs fall=1 from=3.95u to=5.9u

* blanking: pulse in acq, pulse across the acq edge, pulse after acq
let oa = 1e9
let da = -1
let ob = 1e9
let db = -1
let oc = -1
meas tran oa max v(out) from=0.9u to=1.9u
meas tran da max v(dec) from=0.9u to=1.9u
meas tran ob max v(out) from=1.9u to=2.9u
meas tran db find v(dec) at=2.15u
meas tran oc max v(out) from=3.95u to=5.9u

* static current, quiet window after the hold
let iq = -1
meas tran iq avg i(vsense) from=5.6u to=5.95u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if (t0 > 0) & (t1 > t0)
  let delay = (t1 - t0)*1e9
  echo "delay_ns = $&delay"
end
if (t2 > 0) & (t3 > t2)
  let delayf = (t3 - t2)*1e9
  echo "delay_fast_ns = $&delayf"
end
if (tm > 0) & (tp > tm) & (dm < 1e8) & (dp < 1e8)
  let a3 = (dp - dm)/0.008
  echo "a3 = $&a3"
end
if vtr < 1e8
  let trip = vtr*1000
  echo "trip_mv = $&trip"
end
if (vtr < 1e8) & (vtf < 1e8)
  let hys = (vtr - vtf)*1000
  echo "hys_mv = $&hys"
end
if (th0 > 0) & (th1 > th0)
  let holdw = (th1 - th0)*1e9
  echo "hold_ns = $&holdw"
end
if (oa < 1e8) & (da >= 0) & (ob < 1e8) & (db >= 0) & (oc >= 0)
  let blank = (oa lt half) and (da gt half) and (ob lt half) and (db gt half) and (oc gt half)
  echo "blank_ok = $&blank"
end
if iq > 0
  let idd = iq*1e6
  echo "idd_ua = $&idd"
end
.endc
.end
