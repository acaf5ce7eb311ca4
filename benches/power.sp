* power.sp - supply power with 80 fC hits at 400 kHz

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.include $ROOT/spice/limen_channel.sp
.include $ROOT/benches/shaper.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/bias.inc

vdd    vdd    0      {vdd}
xib    vdd    ibias  bias_source rout=50meg cout=1p
rspare vdd    ispare 20k

xcodes vdd t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+      hz3 hz2 hz1 hz0 a1 a0 code_lines thr=64 hys=0 acq=0

* hysteresis code 15 applied after the operating point, as in the hysteresis bench
vhys   hs     0      pwl(0 0 0.5u 0 0.6u {vdd})
rh3    hs     h3     1k
rh2    hs     h2     1k
rh1    hs     h1     1k
rh0    hs     h0     1k
xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* ----------------------------------------------------------------------------
* Hits
* ----------------------------------------------------------------------------
bsig   vdiff  0      v = hit(80, 1u) + hit(80, 3.5u) + hit(80, 6u) + hit(80, 8.5u)
xsrc   vdiff  inp inn shaper_port

.control
set num_threads=1
save vdd vdd#branch out
* A 1 TOhm shunt on every node helps the operating point converge. It is
* far above the servo OTA's output resistance.
option method=gear reltol=1e-4 rshunt=1e12
tran 2n 11u

* four whole periods; the spare output's 5 uA is counted, the code lines' are not
let edges = -1
let half = 0.5*v(vdd)[0]
set halfv = "$&half"
meas tran edges when v(out)=$halfv rise=4
meas tran iavg avg vdd#branch from=1u to=11u
if edges > 0
  let power = -1e6*iavg*v(vdd)[0]
  echo "power_uw = $&power"
end
.endc
.end
