* pulse_window.sp - 15 ns pulses just below and above the static threshold

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.include $ROOT/spice/limen_channel.sp
.include $ROOT/benches/shaper.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/bias.inc

.param code  = 64
.param depth = 42m
.param slope = 0.2m

vdd    vdd    0      {vdd}
xib    vdd    ibias  bias_source rout=50meg cout=1p
rspare vdd    ispare 20k

xcodes vdd t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+      h3 h2 h1 h0 a1 a0 code_lines thr={code} hys=0 acq=0
xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* ----------------------------------------------------------------------------
* Probe, then the two pulses
* ----------------------------------------------------------------------------
* The probe is the threshold bench's: a V-shaped lobe of zero net area with
* the ramp up to the expected threshold, both scaled with the code, so the
* ramp takes the same time at either code. The ramp would run 40 % past the
* expected threshold; the first edge on out cuts it off within about 1 ns,
* so the probe's net area stays near zero and the servo is left where it
* was.
.param tlow  = 3.341u
.param thigh = 5.841u
.param tflat = 20n
.param tlobe = 0.42u
.param tramp = 0.841u
vprobe probe  0      pwl(0 0 {tflat} 0 {tflat+0.21u} {-depth} {tflat+tlobe} 0 {tflat+tramp}
+                    {1.4*code*0.94m} {tflat+tramp+20n} 0)

* Sample and hold of the pin voltage, bench only. base tracks vd for the
* first 10 ns, ahead of the probe. flag is held at zero over the same
* time, because the operating point alone once left it at hundreds of kV.
* hold tracks vd (0.1 ns) until the first rising edge of out charges flag,
* which then holds it at the static threshold, keeping 10 pS to vd (0.1 s)
* so that the operating point after a reset never finds it floating.
* basel and baseh track vd over the 100 ns before each pulse, which rides
* on them.
bvd    vd     0      v = v(inp) - v(inn)
bflag  0      flag   i = time < 10n ? -10m*v(flag) : 1m*(1 + tanh(50*(v(out) - 0.5*v(vdd))))/2
cflag  flag   0      1p
rflag  flag   0      1g
bbase  0      base   i = (time < 10n ? 1 : 0)*10m*(v(vd) - v(base))
cbase  base   0      1p
bhold  0      hold   i = (v(flag) < 0.1 ? 1 : 1e-9)*10m*(v(vd) - v(hold))
chold  hold   0      1p
bbasel 0      basel  i = (time > {tlow-100n} && time < {tlow} ? 1 : 0)*10m*(v(vd) - v(basel))
cbasel basel  0      1p
rbasel basel  0      1g
bbaseh 0      baseh  i = (time > {thigh-100n} && time < {thigh} ? 1 : 0)*10m*(v(vd) - v(baseh))
cbaseh baseh  0      1p
rbaseh baseh  0      1g
bgate  gate   0      v = max(0, 1 - max(v(flag) - 0.2, 0))

* 15 ns shaper pulses at 0.96 and 1.04 of the held threshold
bsig   vdiff  0      v = v(probe)*v(gate) + (v(hold) - v(base))*(0.96*shaper_unit(time - {tlow})
+                    + 1.04*shaper_unit(time - {thigh}))
xsrc   vdiff  inp inn shaper_port

.control
set num_threads=1
save out vd vdd hold base basel baseh flag
* A 1 TOhm shunt on every node helps the operating point converge. It is
* far above the servo OTA's output resistance.
option method=gear reltol=1e-4 rshunt=1e12

set errors = 0
set runs = 0
foreach c 64 192
  if $c eq 192
    alterparam code=192
    alterparam depth=126m
    alterparam slope=0.6m
    reset
  end
  tran 1n 6.841u
  let half = 0.5*v(vdd)[0]
  let t1 = 3.341u
  let t2 = 5.841u
  let t3 = t2 + 100n
  let t4 = t2 + 200n

  let tedge = -1
  let tl = -1
  let th = -1
  meas tran tedge when v(out)=$&half rise=1
  meas tran tl when v(out)=$&half rise=1 td=$&t1
  meas tran th when v(out)=$&half rise=1 td=$&t2
  meas tran vthr find v(hold) at=$&t2
  meas tran vbase find v(base) at=$&t2
  meas tran vbasel find v(basel) at=$&t2
  meas tran vbaseh find v(baseh) at=$&t3
  meas tran peaklow max v(vd) from=$&t1 to=$&t2
  meas tran peakhigh max v(vd) from=$&t2 to=$&t3

  if tedge gt 0 and tedge lt t1
    let thr = 1000*(vthr - vbase)
    let lowratio = (peaklow - vbasel)/(vthr - vbase)
    let highratio = (peakhigh - vbaseh)/(vthr - vbase)
    let drift = 1000*(vbaseh - vbase)
    let fired_low = 0
    if tl gt t1 and tl lt t2
      let fired_low = 1
    end
    let fired_high = 0
    if th gt t2 and th lt t4
      let fired_high = 1
    end
    let sum = $errors + fired_low + 1 - fired_high
    set errors = "$&sum"
    let count = $runs + 1
    set runs = "$&count"
    echo "thr_mv_$c = $&thr"
    echo "low_ratio_$c = $&lowratio"
    echo "high_ratio_$c = $&highratio"
    echo "baseline_drift_mv_$c = $&drift"
    echo "low_edges_$c = $&fired_low"
    echo "high_edges_$c = $&fired_high"
  end
end
if $runs eq 2
  echo "pulse_window_errors = $errors"
end
.endc
.end
