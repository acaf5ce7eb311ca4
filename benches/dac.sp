* dac.sp - threshold DAC linearity at the stage trip
vdd     vdd    0      {vdd}
iib     vdd    ibias  10u
xbias   vdd    0      ibias nbias pbias idac vref ispare bias_gen
rspare  vdd    ispare 20k

* ----------------------------------------------------------------------------
* Trip loop
* ----------------------------------------------------------------------------
* The bench amplifier drives the stage input until o2p - o2n is zero, so each
* sweep point sits at the trip of its code. Its output is bounded to +-0.6 V
* differential because an unbounded loop lets the first operating point
* settle at a false solution tens of volts away.
vcm     cm     0      {vdd-0.24}
bloopp  sp     0      v = v(cm) + 0.3*tanh(4e4*(v(o2n) - v(o2p)))
bloopn  sn     0      v = v(cm) - 0.3*tanh(4e4*(v(o2n) - v(o2p)))
rsp     sp     o1p    1.9k
rsn     sn     o1n    1.9k

xstage  vdd 0 o1p o1n o2p o2n isp isn itail h3 h2 h1 h0 dec decb nbias pbias thr_stage
xdac    vdd 0 isp isn itail t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 idac thr_dac

* out_driver gain stage stand-in
xload1  dl1    o2p    dls    0 sg13_lv_nmos w=9u l=2u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xload2  dl2    o2n    dls    0 sg13_lv_nmos w=9u l=2u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
rload1  vdd    dl1    4k
rload2  vdd    dl2    4k
xloadt  dls    nbias  0      0 sg13_lv_nmos w=12u l=1u ng=2 m=1 as=4.08p ad=4.08p ps=25.36u pd=25.36u

* ----------------------------------------------------------------------------
* Hysteresis code 0, decision low
* ----------------------------------------------------------------------------
vh3     h3s    0      0
vh2     h2s    0      0
vh1     h1s    0      0
vh0     h0s    0      0
vdec    decs   0      0
vdecb   decbs  0      {vdd}
rh3     h3s    h3     1k
rh2     h2s    h2     1k
rh1     h1s    h1     1k
rh0     h0s    h0     1k
rdec    decs   dec    1k
rdecb   decbs  decb   1k

* ----------------------------------------------------------------------------
* Code decoder
* ----------------------------------------------------------------------------
* The code is a swept voltage, and every line ramps linearly across the code
* interval before the one where it changes, so integer codes see clean levels.
* The sweep takes 100 points per code (12 mV of line a step) because Newton
* from the previous point fails now and then for steps of 24 mV or more, and
* every failure falls back to a gmin-stepping operating point, which on the
* extracted thr_stage can take minutes.
.func bit(m, w) {floor(m/w) - 2*floor(m/(2*w))}
.func ramp(c, w) {bit(floor(c), w) + (c - floor(c))*(bit(floor(c) + 1, w) - bit(floor(c), w))}

vcode   code   0      0
bt14    t14s   0      v = v(vdd)*min(max(v(code) - 239, 0), 1)
bt13    t13s   0      v = v(vdd)*min(max(v(code) - 223, 0), 1)
bt12    t12s   0      v = v(vdd)*min(max(v(code) - 207, 0), 1)
bt11    t11s   0      v = v(vdd)*min(max(v(code) - 191, 0), 1)
bt10    t10s   0      v = v(vdd)*min(max(v(code) - 175, 0), 1)
bt9     t9s    0      v = v(vdd)*min(max(v(code) - 159, 0), 1)
bt8     t8s    0      v = v(vdd)*min(max(v(code) - 143, 0), 1)
bt7     t7s    0      v = v(vdd)*min(max(v(code) - 127, 0), 1)
bt6     t6s    0      v = v(vdd)*min(max(v(code) - 111, 0), 1)
bt5     t5s    0      v = v(vdd)*min(max(v(code) - 95, 0), 1)
bt4     t4s    0      v = v(vdd)*min(max(v(code) - 79, 0), 1)
bt3     t3s    0      v = v(vdd)*min(max(v(code) - 63, 0), 1)
bt2     t2s    0      v = v(vdd)*min(max(v(code) - 47, 0), 1)
bt1     t1s    0      v = v(vdd)*min(max(v(code) - 31, 0), 1)
bt0     t0s    0      v = v(vdd)*min(max(v(code) - 15, 0), 1)
bb3     b3s    0      v = v(vdd)*ramp(v(code), 8)
bb2     b2s    0      v = v(vdd)*ramp(v(code), 4)
bb1     b1s    0      v = v(vdd)*ramp(v(code), 2)
bb0     b0s    0      v = v(vdd)*ramp(v(code), 1)

rt14    t14s   t14    1k
rt13    t13s   t13    1k
rt12    t12s   t12    1k
rt11    t11s   t11    1k
rt10    t10s   t10    1k
rt9     t9s    t9     1k
rt8     t8s    t8     1k
rt7     t7s    t7     1k
rt6     t6s    t6     1k
rt5     t5s    t5     1k
rt4     t4s    t4     1k
rt3     t3s    t3     1k
rt2     t2s    t2     1k
rt1     t1s    t1     1k
rt0     t0s    t0     1k
rb3     b3s    b3     1k
rb2     b2s    b2     1k
rb1     b1s    b1     1k
rb0     b0s    b0     1k

.control
set num_threads=1
* A 1 TOhm shunt on every node gives the extraction's capacitor-only nodes a
* DC path. Without it the sweep on the extracted thr_stage ran 15 times slower.
* KLU takes a third off the sweep's time.
option rshunt=1e12 klu
save o1p o1n o2p o2n
setplot new
set results = $curplot
dc vcode 0 255.0005 0.01

* sweep check, every 100th point is an integer code
let points = 0
let settled = 0
strcmp same $curplot $results
if $same ne 0
  let sweep = v(o1p) - v(o1n)
  let points = length(sweep)
  let settled = vecmax(abs(v(o2p) - v(o2n))) lt 1e-3
end

* end-point fit
if points = 25501 and settled
  let trips = vector(256)
  let code = 0
  while code < 256
    let trips[code] = sweep[100*code]
    let code = code + 1
  end
  let lsbv    = (trips[255] - trips[0])/255
  let steps   = trips[1,255] - trips[0,254]
  let dnl     = steps/lsbv - 1
  let inl     = (trips - trips[0])/lsbv - vector(256)
  let dnlmax  = vecmax(abs(dnl))
  let inlmax  = vecmax(abs(inl))
  let reverse = mean(steps le 0)*255
  let trip64  = trips[64]*1000
  let trip255 = trips[255]*1000
  let lsbmv   = lsbv*1000
  if lsbv gt 0
    echo "dnl_lsb = $&dnlmax"
    echo "inl_lsb = $&inlmax"
    echo "reversals = $&reverse"
    echo "trip_64_mv = $&trip64"
    echo "trip_255_mv = $&trip255"
    echo "lsb_mv = $&lsbmv"
  else
    echo "dac: non-positive LSB, no figures"
  end
else
  echo "dac: $&points of 25501 sweep points converged or the loop did not settle, no figures"
end
.endc
.end
