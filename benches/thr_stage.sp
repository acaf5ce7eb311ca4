* thr_stage.sp - stage gain, trip, hysteresis, headroom and DAC halves
.include $ROOT/benches/bias.inc

vdd     vdd    0      {vdd}
xib     vdd    ibias  bias_source rout=50meg cout=1p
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
* Threshold code lines, code 64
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
  let source = @n.xstage.xmsp.nsg13_lv_pmos[ids]*1e6
  set tripv = "$&trip"
  set cmv = "$&cm"
  set tailv = "$&tail"
  set sourcev = "$&source"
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

* PMOS sources at the baseline, codes 64 and 192
* The input sits at zero, so the pair carries the whole DAC imbalance.
alter vforcep dc = 0
alter vforcen dc = 0
op
strcmp same $curplot $results
if $same ne 0
  let vdsp = abs(@n.xstage.xmsp.nsg13_lv_pmos[vds])
  let vdsn = abs(@n.xstage.xmsn.nsg13_lv_pmos[vds])
  let satp = vdsp - abs(@n.xstage.xmsp.nsg13_lv_pmos[vdss])
  let satn = vdsn - abs(@n.xstage.xmsn.nsg13_lv_pmos[vdss])
  let vds64 = min(vdsp, vdsn)*1000
  let sat64 = min(satp, satn)*1000
  set vds64v = "$&vds64"
  set sat64v = "$&sat64"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
end
foreach line vt11 vt10 vt9 vt8 vt7 vt6 vt5 vt4
  alter $line dc = $supplyv
end
op
strcmp same $curplot $results
if $same ne 0
  let vdsp = abs(@n.xstage.xmsp.nsg13_lv_pmos[vds])
  let vdsn = abs(@n.xstage.xmsn.nsg13_lv_pmos[vds])
  let satp = vdsp - abs(@n.xstage.xmsp.nsg13_lv_pmos[vdss])
  let satn = vdsn - abs(@n.xstage.xmsn.nsg13_lv_pmos[vdss])
  let vds192 = min(vdsp, vdsn)*1000
  let sat192 = min(satp, satn)*1000
  set vds192v = "$&vds192"
  set sat192v = "$&sat192"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
end
foreach line vt11 vt10 vt9 vt8 vt7 vt6 vt5 vt4
  alter $line dc = 0
end
alter vloop dc = 1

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
alter vdec dc = 0
alter vdecb dc = $supplyv

* code 255 headroom, hysteresis codes 15 and 0
foreach line vt14 vt13 vt12 vt11 vt10 vt9 vt8 vt7 vt6 vt5 vt4 vb3 vb2 vb1 vb0
  alter $line dc = $supplyv
end
op
strcmp same $curplot $results
if $same ne 0
  let mpair = @n.xstage.xminp.nsg13_lv_nmos[vds] - @n.xstage.xminp.nsg13_lv_nmos[vdss]
  let mpair = min(mpair, @n.xstage.xminn.nsg13_lv_nmos[vds] - @n.xstage.xminn.nsg13_lv_nmos[vdss])
  let mpair = mpair*1000
  let drop = (v(vdd) - (v(o2p) + v(o2n))/2)*1000
  set mpair15v = "$&mpair"
  set drop15v = "$&drop"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
end
foreach line vh3 vh2 vh1 vh0
  alter $line dc = 0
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
  let mpair = mpair*1000
  let margin = min(mpair, min(msrc, msink)*1000)
  let drop = (v(vdd) - (v(o2p) + v(o2n))/2)*1000
  let trip255 = (v(o1p) - v(o1n))*1000
  let sinkmsb = @n.xdac.xmnt14.nsg13_lv_nmos[ids]/abs(@n.xdac.xmpt14.nsg13_lv_pmos[ids])
  let sinklsb = @n.xdac.xmnb0.nsg13_lv_nmos[ids]/abs(@n.xdac.xmpb0.nsg13_lv_pmos[ids])
  let fullsink = 0
  let fullsource = 0
  let fullsink = fullsink + @n.xdac.xmnt14.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt13.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt12.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt11.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt10.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt9.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt8.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt7.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt6.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt5.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt4.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt3.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt2.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt1.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnt0.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnb3.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnb2.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnb1.nsg13_lv_nmos[ids]
  let fullsink = fullsink + @n.xdac.xmnb0.nsg13_lv_nmos[ids]
  let fullsource = fullsource + abs(@n.xdac.xmpt14.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt13.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt12.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt11.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt10.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt9.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt8.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt7.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt6.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt5.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt4.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt3.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt2.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt1.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpt0.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpb3.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpb2.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpb1.nsg13_lv_pmos[ids])
  let fullsource = fullsource + abs(@n.xdac.xmpb0.nsg13_lv_pmos[ids])
  let sinkfull = fullsink/fullsource
  set mpair0v = "$&mpair"
  set drop0v = "$&drop"
  set msrcv = "$&msrc"
  set msinkv = "$&msink"
  set marginv = "$&margin"
  set trip255v = "$&trip255"
  set sinkmsbv = "$&sinkmsb"
  set sinklsbv = "$&sinklsb"
  set sinkfullv = "$&sinkfull"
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
  echo "tail_ua = $tailv"
  echo "source_ua = $sourcev"
  echo "source_vds_64_mv = $vds64v"
  echo "source_sat_64_mv = $sat64v"
  echo "source_vds_192_mv = $vds192v"
  echo "source_sat_192_mv = $sat192v"
  echo "hys_top_mv = $&hys"
  echo "cross_ua = $crossv"
  echo "trip_255_mv = $trip255v"
  echo "drop_255_mv = $drop0v"
  echo "drop_255_hys15_mv = $drop15v"
  echo "pair_margin_255_mv = $mpair0v"
  echo "pair_margin_255_hys15_mv = $mpair15v"
  echo "vds_margin_mv = $marginv"
  echo "margin_source_v = $msrcv"
  echo "margin_sink_v = $msinkv"
  echo "sink_ratio_msb = $sinkmsbv"
  echo "sink_ratio_lsb = $sinklsbv"
  echo "sink_ratio_full = $sinkfullv"
else
  echo "thr_stage: $&failed operating points failed, no figures"
end
.endc
.end
