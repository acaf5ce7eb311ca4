* delay.sp - 20 fC and 80 fC delay from the threshold crossing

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
+      h3 h2 h1 h0 a1 a0 code_lines thr=64 hys=0 acq=0
xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* ----------------------------------------------------------------------------
* Probe, then hits
* ----------------------------------------------------------------------------
* The probe of zero net area, as in the threshold bench, measures this
* run's own threshold, then returns to the baseline within 20 ns.
vprobe probe  0      pwl(0 0 0.21u -42m 0.42u 0 0.92u 100m 0.94u 0)
bsig   vdiff  0      v = v(probe) + hit(20, 3u) + hit(80, 5.5u)
xsrc   vdiff  inp inn shaper_port
bvd    vd     0      v = v(inp) - v(inn)

.control
set num_threads=1
save out vd vdd xdut.xpre.sp xdut.xpre.sn
* A 1 TOhm shunt on every node helps the operating point converge. It is
* far above the servo OTA's output resistance.
option method=gear reltol=1e-4 rshunt=1e12

op
let base = v(vd)
set basev = "$&base"
let half = 0.5*v(vdd)
set halfv = "$&half"

tran 1n 6u

* own threshold
let tedge = -1
meas tran tedge when v(out)=$halfv rise=1
if tedge > 0
  meas tran vedge find v(vd) at=$&tedge
  let level = vedge
  set levelv = "$&level"

* 20 fC
  let tin20 = -1
  let tout20 = -1
  meas tran tin20 when v(vd)=$levelv rise=1 td=2.9u
  meas tran tout20 when v(out)=$halfv rise=1 td=2.9u
* 80 fC
  let tin80 = -1
  let tout80 = -1
  meas tran tin80 when v(vd)=$levelv rise=1 td=5.4u
  meas tran tout80 when v(out)=$halfv rise=1 td=5.4u

  if tin20 > 2.9u and tout20 > tin20 and tin80 > 5.4u and tout80 > tin80
    let d20 = 1e9*(tout20 - tin20)
    let d80 = 1e9*(tout80 - tin80)
    let walk = d20 - d80
    let thr = 1000*(vedge - $basev)
    let tailv = 1000*min(vecmin(v(xdut.xpre.sp)), vecmin(v(xdut.xpre.sn)))
    echo "delay_20fc_ns = $&d20"
    echo "delay_80fc_ns = $&d80"
    echo "walk_ns = $&walk"
    echo "thr_mv = $&thr"
    echo "overload_tail_v_mv = $&tailv"
  end
end
.endc
.end
