* delay.sp - channel delay at 20, 30, 50 and 80 fC and the hold, for the model fit

* ----------------------------------------------------------------------------
* Corner and cells
* ----------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/limen_channel.sp
.include $ROOT/benches/shaper.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/bias.inc

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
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
* The delay bench's probe and 20 fC hit, then 80, 30 and 50 fC. The 80 fC
* hit comes second, so that its hold ends before the next hit.
vprobe probe  0      pwl(0 0 0.21u -42m 0.42u 0 0.92u 100m 0.94u 0)
bsig   vdiff  0      v = v(probe) + hit(20, 3u) + hit(80, 4.5u) + hit(30, 6u)
+                        + hit(50, 7.5u)
xsrc   vdiff  inp inn shaper_port
bvd    vd     0      v = v(inp) - v(inn)

.control
set num_threads=1
save out vd xdut.hold xdut.o1p xdut.o1n
option method=gear reltol=1e-4 rshunt=1e12

tran 1n 7.8u
let base = v(vd)[0]
echo "vd_base_v = $&base"
let o1start = v(xdut.o1p)[0] - v(xdut.o1n)[0]
echo "o1_start_v = $&o1start"
wrdata delay.dat v(out) v(vd) v(xdut.hold)
.endc
.end
