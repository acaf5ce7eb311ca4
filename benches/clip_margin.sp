* clip_margin.sp - clipped preamplifier output over the code-255 trip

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
+      h3 h2 h1 h0 a1 a0 code_lines thr=255 hys=0 acq=0
xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* ----------------------------------------------------------------------------
* Hit, then probe
* ----------------------------------------------------------------------------
* Both figures are read at the stage input, where the servo's drift does not
* move the trip, so the probe needs no lobe. It jumps to 0.6 times the
* nominal code-255 threshold and ramps at twice the threshold bench's
* relative rate, which reads the trip about 1 mV high.
.param nominal = {255*0.9375m}
.param rate    = {nominal/1.5u}
vprobe probe  0      pwl(0 0 0.4u 0 0.42u {0.6*nominal} {0.42u + nominal/rate}
+                        {1.6*nominal})
bsig   vdiff  0      v = v(probe) + hit(80, 20n)
xsrc   vdiff  inp inn shaper_port

.control
set num_threads=1
save out vdd xdut.o1p xdut.o1n
* A 1 TOhm shunt on every node helps the operating point converge. It is
* far above the servo OTA's output resistance.
option method=gear reltol=1e-4 rshunt=1e12

tran 5n 2u

* baseline
* A failed operating point turns into a transient one and leaves the servo
* unsettled, so the offset must be nulled and the output low at time zero.
let half = 0.5*v(vdd)[0]
let o1 = v(xdut.o1p) - v(xdut.o1n)
let base = o1[0]
let ok = (abs(base) lt 2m)*(out[0] lt half)

* clip and trip
let high = out gt half
let npts = length(high)
let later = high[1,npts-1]
let earlier = high[0,npts-2]
let tlater = time[1,npts-1]
let onramp = later*(1 - earlier)*(tlater gt 0.43u)
let tfirst = vecmin(onramp*tlater + (1 - onramp))
meas tran peak max o1 from=0 to=0.3u
if ok > 0 and peak > 0.1 and tfirst < 1
  let tstart = tfirst - 20n
  meas tran tedge when v(out)=$&half rise=1 td=$&tstart
  meas tran trip find o1 at=$&tedge
  let clip = 1000*(peak - base)
  let level = 1000*(trip - base)
  let margin = 100*(clip - level)/level
  echo "clip_mv = $&clip"
  echo "trip_mv = $&level"
  echo "clip_margin_pct = $&margin"
end
.endc
.end
