* hysteresis.sp - rising less falling trip at hysteresis code 15

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.include $ROOT/spice/limen_channel.sp
.include $ROOT/benches/shaper.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/bias.inc

.param hyson=1

vdd    vdd    0      {vdd}
xib    vdd    ibias  bias_source rout=50meg cout=1p
rspare vdd    ispare 20k

xcodes vdd t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+      hz3 hz2 hz1 hz0 a1 a0 code_lines thr=64 hys=0 acq=0

* The hysteresis code is applied after the operating point, because the
* regenerating loop leaves the operating point at code 15 without a solution.
vhys   hs     0      pwl(0 0 0.5u 0 0.6u {hyson*vdd})
rh3    hs     h3     1k
rh2    hs     h2     1k
rh1    hs     h1     1k
rh0    hs     h0     1k
xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
* Zero net area up to the rising trip, as in the threshold bench, then a
* ramp back down at 20 mV/us for the falling trip. The hold keeps the servo
* still while the decision is high, so the slow ramp adds no servo error.
vprobe vdiff  0      pwl(0 0 1u 0 1.21u -42m 1.42u 0 1.92u 100m 6.92u 0)
xsrc   vdiff  inp inn shaper_port
bvd    vd     0      v = v(inp) - v(inn)

.control
set num_threads=1
save out vd vdd
* A 1 TOhm shunt on every node helps the operating point converge. It is
* far above the servo OTA's output resistance.
option method=gear reltol=1e-4 rshunt=1e12

op
tran 1n 6.92u
let half = 0.5*v(vdd)[0]
set halfv = "$&half"
let trise = -1
let tfall = -1
meas tran trise when v(out)=$halfv rise=1 td=1u
meas tran tfall when v(out)=$halfv fall=1 td=1u
if trise > 0 and tfall > trise
  meas tran vrise find v(vd) at=$&trise
  meas tran vfall find v(vd) at=$&tfall
  let width = 1000*(vrise - vfall)
  echo "hys_top_mv = $&width"
end
.endc
.end
