* hold_release.sp - a DC error above the trip must not freeze the servo

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.include $ROOT/spice/limen_channel.sp
.include $ROOT/benches/shaper.inc
.include $ROOT/benches/bias.inc

vdd    vdd    0      {vdd}
xib    vdd    ibias  bias_source rout=50meg cout=1p
rspare vdd    ispare 20k

* Code 64 for the operating point, which does not converge at low codes at
* ss_cold, then code 12 from 0.5 us. Every line is driven through 1 kOhm.
vlow   low    0      0
vdown  down   0      pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
vup    up     0      pwl(0 0 0.5u 0 0.51u {vdd})
rt14   low    t14    1k
rt13   low    t13    1k
rt12   low    t12    1k
rt11   low    t11    1k
rt10   low    t10    1k
rt9    low    t9     1k
rt8    low    t8     1k
rt7    low    t7     1k
rt6    low    t6     1k
rt5    low    t5     1k
rt4    low    t4     1k
rt3    down   t3     1k
rt2    down   t2     1k
rt1    down   t1     1k
rt0    down   t0     1k
rb3    up     b3     1k
rb2    up     b2     1k
rb1    low    b1     1k
rb0    low    b0     1k
rh3    low    h3     1k
rh2    low    h2     1k
rh1    low    h1     1k
rh0    low    h0     1k
ra1    low    a1     1k
ra0    low    a0     1k
xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* ----------------------------------------------------------------------------
* Step
* ----------------------------------------------------------------------------
* A 20 mV step at the input lies above the code-12 trip (about 11 mV) and
* inside the servo's range (30 mV less the port's 5 mV offset). While the
* hold lasts the servo stands still, so out stays high until the hold's
* time-out lets the servo pull the error back under the falling trip.
vstep  vdiff  0      pwl(0 0 1.5u 0 1.55u 20m)
xsrc   vdiff  inp inn shaper_port

.control
set num_threads=1
save out vdd xdut.hold
option method=gear reltol=1e-4 rshunt=1e12
tran 2n 25u

* the channel must start quiet and fire on the step
let half = 0.5*v(vdd)[0]
set halfv = "$&half"
let quiet = (out[0] lt half)*(v(xdut.hold)[0] lt half)
let trise = -1
let tfall = -1
meas tran trise when v(out)=$halfv rise=1
if quiet > 0 and trise > 1.5u and trise < 1.7u
  meas tran tfall when v(out)=$halfv fall=1 td=$&trise
  if tfall > trise
    let release = 1e6*(tfall - 1.5u)
    echo "release_us = $&release"
    let hon = -1
    let hoff = -1
    meas tran hon when v(xdut.hold)=$halfv rise=1
    meas tran hoff when v(xdut.hold)=$halfv fall=1 td=$&trise
    if hon > 1.5u and hoff > hon
      let held = 1e6*(hoff - hon)
      echo "held_us = $&held"
    end
  end
end
.endc
.end
