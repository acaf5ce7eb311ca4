* node_delay.sp - 20 fC delay split node by node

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
bsig   vdiff  0      v = v(probe) + hit(20, 3u)
xsrc   vdiff  inp inn shaper_port
bvd    vd     0      v = v(inp) - v(inn)
bd1    d1     0      v = v(xdut.o1p) - v(xdut.o1n)
bd2    d2     0      v = v(xdut.o2p) - v(xdut.o2n)
bd3    d3     0      v = v(xdut.xdrv.gain_p) - v(xdut.xdrv.gain_n)

.control
set num_threads=1
save out vd vdd d1 d2 d3
option method=gear reltol=1e-4 rshunt=1e12

op
let base = v(vd)
set basev = "$&base"
let half = 0.5*v(vdd)
set halfv = "$&half"
tran 0.1n 3.2u

* trip levels of every node, read at the probe's output edge
meas tran tedge when v(out)=$halfv rise=1
meas tran lin find v(vd) at=tedge
meas tran l1 find v(d1) at=tedge
meas tran l2 find v(d2) at=tedge
meas tran l3 find v(d3) at=tedge

* 20 fC hit, each node crossing its own trip level
meas tran tin when v(vd)=lin rise=1 td=2.9u
meas tran t1 when v(d1)=l1 rise=1 td=2.9u
meas tran t2 when v(d2)=l2 rise=1 td=2.9u
meas tran t3 when v(d3)=l3 rise=1 td=2.9u
meas tran tout when v(out)=$halfv rise=1 td=2.9u
let preamp_ns = 1e9*(t1 - tin)
let stage_ns = 1e9*(t2 - t1)
let gain_ns = 1e9*(t3 - t2)
let output_ns = 1e9*(tout - t3)
let total_ns = 1e9*(tout - tin)
echo "preamp_ns = $&preamp_ns"
echo "stage_ns = $&stage_ns"
echo "gain_ns = $&gain_ns"
echo "output_ns = $&output_ns"
echo "total_ns = $&total_ns"
.endc
.end
