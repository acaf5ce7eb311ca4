* thr_stage.sp - stage gain, trip, hysteresis and headroom
vdd     vdd    0      {vdd}
iib     vdd    ibias  10u
xbias   vdd    0      ibias nbias pbias idac vref ispare bias_gen
rspare  vdd    ispare 20k

* ----------------------------------------------------------------------------
* Trip loop
* ----------------------------------------------------------------------------
* The bench amplifier holds o2p - o2n at zero while loopon is 1, bounded to
* +-0.6 V so that no false operating point far outside the rails is found.
* With loopon at 0 the input is set by vforcep and vforcen alone.
vcm     cm     0      {vdd-0.24}
vloop   loopon 0      1
bloopp  lp     0      v = v(cm) + v(loopon)*0.3*tanh(4e4*(v(o2n) - v(o2p)))
bloopn  ln     0      v = v(cm) - v(loopon)*0.3*tanh(4e4*(v(o2n) - v(o2p)))
vforcep sp     lp     0
vforcen sn     ln     0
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
* Hysteresis code and decision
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
* Threshold code lines
* ----------------------------------------------------------------------------
vt14    t14s   0      0
vt13    t13s   0      0
vt12    t12s   0      0
vt11    t11s   0      0
vt10    t10s   0      0
vt9     t9s    0      0
vt8     t8s    0      0
vt7     t7s    0      0
vt6     t6s    0      0
vt5     t5s    0      0
vt4     t4s    0      0
vt3     t3s    0      {vdd}
vt2     t2s    0      {vdd}
vt1     t1s    0      {vdd}
vt0     t0s    0      {vdd}
vb3     b3s    0      0
vb2     b2s    0      0
vb1     b1s    0      0
vb0     b0s    0      0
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
save o1p o1n o2p o2n vdd
setplot new
set results = $curplot
let failed = 0

* code 64 trip, hysteresis code 0
op
strcmp same $curplot $results
if $same ne 0
  let trip = v(o1p) - v(o1n)
  let cm = (v(o2p) + v(o2n))/2
  let tail = @n.xstage.xmtail.nsg13_lv_nmos[ids]*1e6
  set tripv = "$&trip"
  set cmv = "$&cm"
  set tailv = "$&tail"
  set supplyv = "$&v(vdd)"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
  set tripv = 0
  set supplyv = 0
end

* gain at the trip, loop open, +-1 mV about it
alter vloop dc = 0
let force = $tripv/2 + 0.5e-3
alter vforcep dc = $&force
alter vforcen dc = -$&force
op
strcmp same $curplot $results
if $same ne 0
  let outhigh = v(o2p) - v(o2n)
  set outhighv = "$&outhigh"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
  set outhighv = 0
end
let force = $tripv/2 - 0.5e-3
alter vforcep dc = $&force
alter vforcen dc = -$&force
op
strcmp same $curplot $results
if $same ne 0
  let outlow = v(o2p) - v(o2n)
  set outlowv = "$&outlow"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
  set outlowv = 0
end
alter vloop dc = 1
alter vforcep dc = 0
alter vforcen dc = 0

* hysteresis code 15, rising then falling trip
foreach line vh3 vh2 vh1 vh0
  alter $line dc = $supplyv
end
op
strcmp same $curplot $results
if $same ne 0
  let rise = v(o1p) - v(o1n)
  let cross = @n.xstage.xmxp.nsg13_lv_nmos[ids] + @n.xstage.xmxn.nsg13_lv_nmos[ids]
  let cross = cross*1e6
  set risev = "$&rise"
  set crossv = "$&cross"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
  set risev = 0
end
alter vdec dc = $supplyv
alter vdecb dc = 0
op
strcmp same $curplot $results
if $same ne 0
  let fall = v(o1p) - v(o1n)
  set fallv = "$&fall"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
  set fallv = 0
end

* code 255 headroom, hysteresis code 0
foreach line vh3 vh2 vh1 vh0 vdec
  alter $line dc = 0
end
alter vdecb dc = $supplyv
foreach line vt14 vt13 vt12 vt11 vt10 vt9 vt8 vt7 vt6 vt5 vt4 vb3 vb2 vb1 vb0
  alter $line dc = $supplyv
end
op
strcmp same $curplot $results
if $same ne 0
  let mpair = @n.xstage.xminp.nsg13_lv_nmos[vds] - @n.xstage.xminp.nsg13_lv_nmos[vdss]
  let mpair = min(mpair, @n.xstage.xminn.nsg13_lv_nmos[vds] - @n.xstage.xminn.nsg13_lv_nmos[vdss])
  let msrc = abs(@n.xdac.xmpt14.nsg13_lv_pmos[vds]) - abs(@n.xdac.xmpt14.nsg13_lv_pmos[vdss])
  let msrc = min(msrc, abs(@n.xdac.xmpb3.nsg13_lv_pmos[vds]) - abs(@n.xdac.xmpb3.nsg13_lv_pmos[vdss]))
  let msrc = min(msrc, abs(@n.xdac.xmpb0.nsg13_lv_pmos[vds]) - abs(@n.xdac.xmpb0.nsg13_lv_pmos[vdss]))
  let msink = @n.xdac.xmnt14.nsg13_lv_nmos[vds] - @n.xdac.xmnt14.nsg13_lv_nmos[vdss]
  let msink = min(msink, @n.xdac.xmnb3.nsg13_lv_nmos[vds] - @n.xdac.xmnb3.nsg13_lv_nmos[vdss])
  let msink = min(msink, @n.xdac.xmnb0.nsg13_lv_nmos[vds] - @n.xdac.xmnb0.nsg13_lv_nmos[vdss])
  let margin = min(mpair, min(msrc, msink))*1000
  let trip255 = (v(o1p) - v(o1n))*1000
  set mpairv = "$&mpair"
  set msrcv = "$&msrc"
  set msinkv = "$&msink"
  set marginv = "$&margin"
  set trip255v = "$&trip255"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
end

* figures
if failed = 0
  let a2 = ($outhighv - $outlowv)/2e-3
  let tripmv = $tripv*1000
  let hys = ($risev - $fallv)*1000
  echo "a2 = $&a2"
  echo "trip_mv = $&tripmv"
  echo "cm_v = $cmv"
  echo "hys_top_mv = $&hys"
  echo "vds_margin_mv = $marginv"
  echo "tail_ua = $tailv"
  echo "cross_ua = $crossv"
  echo "trip_255_mv = $trip255v"
  echo "margin_pair_v = $mpairv"
  echo "margin_source_v = $msrcv"
  echo "margin_sink_v = $msinkv"
else
  echo "thr_stage: $&failed operating points failed, no figures"
end
.endc
.end
