* threshold_range.sp - thresholds at codes 1, 128 and 255, hits at 255

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.include $ROOT/spice/limen_channel.sp
.include $ROOT/benches/shaper.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/bias.inc

.param code   = 1
.param charge = 0

vdd    vdd    0      {vdd}
xib    vdd    ibias  bias_source rout=50meg cout=1p
rspare vdd    ispare 20k

xcodes vdd t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 unused_t3 unused_t2
+      unused_t1 unused_t0 b3 b2 b1 unused_b0 h3 h2 h1 h0 a1 a0 code_lines
+      thr={code} hys=0 acq=0

* At low codes the operating point does not converge and settles through a
* transient with the decision high and the servo held. Lines t3 to t0 and b0
* therefore hold code 64 (or the code itself above it) through the operating
* point and follow the code from 0.2 us. Lines t3 to t0 are equal at every
* code that is run.
.param upper = {code > 63 ? 1 : 0}
.param odd   = {code - 2*floor(code/2)}
.param oddop = {code > 63 ? odd : 0}
vupper supper 0      pwl(0 {vdd} 0.1u {vdd} 0.2u {upper*vdd})
rt3    supper t3     1k
rt2    supper t2     1k
rt1    supper t1     1k
rt0    supper t0     1k
vodd   sodd   0      pwl(0 {oddop*vdd} 0.1u {oddop*vdd} 0.2u {odd*vdd})
rb0    sodd   b0     1k

xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* ----------------------------------------------------------------------------
* Probe, then hits
* ----------------------------------------------------------------------------
* The servo slews at about 0.1 V/us on the preamplifier's large excursions,
* and a slow probe of zero net area leaves it tens of millivolts off its
* baseline at the trip. The probe therefore jumps to start in 20 ns and
* ramps from there. A second pass starts just below the trip found by the
* first, so that the trip follows the jump within about 0.3 us.
.param start = 0
.param stop  = 1m
.param rate  = 1k
.param tend  = {0.52u + (stop - start)/rate}
.param thit  = {tend + 1.2u}
vprobe probe  0      pwl(0 0 0.5u 0 0.52u {start} {tend} {stop} {tend + 0.2u} 0)
bsig   vdiff  0      v = v(probe) + hit({charge}, {thit}) + hit({charge}, {thit + 2.5u})
+                      + hit({charge}, {thit + 5u}) + hit({charge}, {thit + 7.5u})
xsrc   vdiff  inp inn shaper_port
bvd    vd     0      v = v(inp) - v(inn)

.control
set num_threads=1
save out vd vdd xdut.o1p xdut.o1n

foreach code 1 128 255
  let nominal = $code*0.9375m
  set nominalv = "$&nominal"
  set found = 1

  foreach pass 1 2
    if $found > 0

* code and probe
      if $pass = 1
        let start = 0.6*$nominalv - 1m
        let stop = 1.45*$nominalv + 1m
        let rate = 4*$nominalv/3u
      else
        let start = 0.92*$depthv
        let stop = 1.2*$depthv
        let rate = $nominalv/3u
      end
      alterparam code=$code
      alterparam start=$&start
      alterparam stop=$&stop
      alterparam rate=$&rate
      if $pass = 2 and $code = 255
        alterparam charge=80
      else
        alterparam charge=0
      end
      reset
* A 1 TOhm shunt on every node helps the operating point converge. It is
* far above the servo OTA's output resistance.
      option method=gear reltol=1e-4 rshunt=1e12
      let tend = 0.52u + (stop - start)/rate
      let thit = tend + 1.2u
      let tstop = tend + 0.1u
      if $pass = 2 and $code = 255
        let tstop = thit + 8.5u
      end
      set tendv = "$&tend"
      set thitv = "$&thit"
      set tstopv = "$&tstop"

      tran 5n $tstopv

* baseline
* A failed operating point turns into a transient one and leaves the servo
* unsettled, so the offset must be nulled and the output low at time zero.
      let half = 0.5*v(vdd)[0]
      let base = vd[0]
      let ok = (abs(v(xdut.o1p)[0] - v(xdut.o1n)[0]) lt 2m)*(out[0] lt half)

* first rising edge on the ramp, not on the jump
      let high = out gt half
      let npts = length(high)
      let later = high[1,npts-1]
      let earlier = high[0,npts-2]
      let tlater = time[1,npts-1]
      let edge = later*(1 - earlier)
      let onramp = edge*(tlater gt 0.545u)*(tlater lt ($tendv + 0.2u))
      let tfirst = vecmin(onramp*tlater + (1 - onramp))

      set found = 0
      if ok > 0 and tfirst < 1
        let tstart = tfirst - 20n
        meas tran tedge when v(out)=$&half rise=1 td=$&tstart
        meas tran vedge find v(vd) at=$&tedge
        let trip = vedge - base
        if trip > 0
          set depthv = "$&trip"
          set found = 1
        end
      end
    end
  end

* threshold
  if $found > 0
    let thr = 1000*$depthv
    echo thr_{$code}_mv = $&thr
  end

* hits at code 255
* Each hit's window must hold exactly one rising edge. Edges on the probe
* are left out, since it crosses the trip at hysteresis code 0.
  if $found > 0 and $code = 255
    let after = edge*(tlater gt ($thitv - 0.5u))
    let total = floor(mean(after)*length(after) + 0.5)
    let missed = 0
    let seen = 0
    foreach delay 0 2.5u 5u 7.5u
      let onset = $thitv + $delay
      let window = (tlater gt (onset - 50n))*(tlater lt (onset + 1u))
      let count = floor(mean(edge*window)*length(edge) + 0.5)
      let missed = missed + (count eq 0)
      let seen = seen + (count gt 0)
    end
    let errors = missed + total - seen
    echo "errors_255 = $&errors"
  end
end
.endc
.end
