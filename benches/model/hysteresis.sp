* hysteresis.sp - trip points at hysteresis codes 0 and 15, for the model fit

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
+      hz3 hz2 hz1 hz0 a1 a0 code_lines thr=64 hys=0 acq=0

* Code 15 is applied between the two probes, while the decision is low,
* because the regenerating loop leaves the operating point at code 15
* without a solution.
vhys   hs     0      pwl(0 0 3.0u 0 3.1u {vdd})
rh3    hs     h3     1k
rh2    hs     h2     1k
rh1    hs     h1     1k
rh0    hs     h0     1k
xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Two probes of the threshold bench's shape, each with zero net area up to
* its rising trip and a 40 mV/us ramp down for the falling trip. The hold
* covers each probe from its rising trip until 1 us after its falling trip.
vprobe vdiff  0      pwl(0 0 0.21u -42m 0.42u 0 0.92u 100m 3.42u 0
+                        3.5u 0 3.71u -42m 3.92u 0 4.42u 100m 6.92u 0)
xsrc   vdiff  inp inn shaper_port
bvd    vd     0      v = v(inp) - v(inn)

.control
set num_threads=1
save out vd xdut.o1p xdut.o1n
option method=gear reltol=1e-4 rshunt=1e12

tran 1n 6.3u
let base = v(vd)[0]
echo "vd_base_v = $&base"
let o1start = v(xdut.o1p)[0] - v(xdut.o1n)[0]
echo "o1_start_v = $&o1start"
wrdata hysteresis.dat v(out) v(vd)
.endc
.end
