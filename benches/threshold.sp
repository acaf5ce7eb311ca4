* threshold.sp - code-64 threshold at the channel input, from the operating point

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
* Probe
* ----------------------------------------------------------------------------
* A V-shaped lobe of -42 mV ahead of a 0.2 mV/ns ramp gives zero net area
* at 60 mV, so the servo has integrated nothing by the time the channel
* fires. The whole probe lasts 0.7 us, a fifth of the servo's normal time
* constant, which leaves about 0.3 mV of second-order servo error.
vprobe vdiff  0      pwl(0 0 0.21u -42m 0.42u 0 0.92u 100m)
xsrc   vdiff inp inn shaper_port
bvd    vd     0      v = v(inp) - v(inn)

.control
set num_threads=1
save out vd vdd xdut.o1p xdut.o1n xdut.xpre.sp xdut.xpre.sn
* A 1 TOhm shunt on every node helps the operating point converge. It is
* far above the servo OTA's output resistance.
option method=gear reltol=1e-4 rshunt=1e12

* baseline and tail voltage
op
let base = v(vd)
let o1off = 1000*(v(xdut.o1p) - v(xdut.o1n))
set o1offv = "$&o1off"
let tailm = 1000*min(v(xdut.xpre.sp), v(xdut.xpre.sn))
set basev = "$&base"
set tailv = "$&tailm"
let half = 0.5*v(vdd)
set halfv = "$&half"

tran 1n 0.92u
let tedge = -1
meas tran tedge when v(out)=$halfv rise=1
if tedge > 0
  meas tran vedge find v(vd) at=$&tedge
  let thr = 1000*(vedge - $basev)
  echo "thr_mv = $&thr"
end
echo "tail_v_mv = $tailv"
echo "o1_offset_mv = $o1offv"
.endc
.end
