* threshold.sp - channel threshold at one code, for the model fit

* ----------------------------------------------------------------------------
* Corner and cells
* ----------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/limen_channel.sp
.include $ROOT/benches/shaper.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/bias.inc

.param code=64
.param scale={code/64}

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
xib    vdd    ibias  bias_source rout=50meg cout=1p
rspare vdd    ispare 20k

xcodes vdd t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+      h3 h2 h1 h0 a1 a0 code_lines thr={code} hys=0 acq=0
xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------
* The threshold bench's probe of zero net area, scaled with the code so that
* its area still cancels at the trip.
vprobe vdiff  0      pwl(0 0 0.21u {-42m*scale} 0.42u 0 0.92u {100m*scale})
xsrc   vdiff  inp inn shaper_port
bvd    vd     0      v = v(inp) - v(inn)

.control
set num_threads=1
save out vd vdd xdut.o1p xdut.o1n
option method=gear reltol=1e-4 rshunt=1e12

* A failed operating point turns into a transient one, and the hold
* leaves the servo free only while the decision is low, so a run that
* starts high or with the offset not nulled is void.
tran 1n 0.92u
let base = v(vd)[0]
let half = 0.5*v(vdd)[0]
let o1off = 1000*(v(xdut.o1p)[0] - v(xdut.o1n)[0])
set basev = "$&base"
set halfv = "$&half"
let outstart = v(out)[0]
let o1abs = abs(o1off)
let tedge = -1
meas tran tedge when v(out)=$halfv rise=1
if outstart < $halfv and o1abs < 2 and tedge > 0.42u
  meas tran vedge find v(vd) at=$&tedge
  let thr = 1000*(vedge - $basev)
  echo "thr_mv = $&thr"
  echo "o1_offset_mv = $&o1off"
end
.endc
.end
