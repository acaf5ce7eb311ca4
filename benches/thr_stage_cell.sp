* thr_stage_cell.sp - stage trip and hysteresis, cell alone

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
iib     vdd    nbias  10u
xmnb    nbias  nbias  0      0   sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iipb    pbias  0      5u
xmpb    pbias  pbias  vdd    vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Threshold current, 20 uA across the degeneration
* ----------------------------------------------------------------------------
iisp    vdd    isp    20u
iisn    isn    0      20u

* ----------------------------------------------------------------------------
* Trip loop
* ----------------------------------------------------------------------------
* The bench amplifier holds o2p - o2n at zero, bounded to +-0.6 V so that no
* false operating point far outside the rails is found.
vcm     cm     0      {vdd-0.24}
bloopp  sp     0      v = v(cm) + 0.3*tanh(4e4*(v(o2n) - v(o2p)))
bloopn  sn     0      v = v(cm) - 0.3*tanh(4e4*(v(o2n) - v(o2p)))
rsp     sp     o1p    1.9k
rsn     sn     o1n    1.9k

xstage  vdd 0 o1p o1n o2p o2n isp isn itail h3 h2 h1 h0 dec decb nbias pbias thr_stage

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

.control
set num_threads=1
save o1p o1n o2p o2n vdd
setplot new
set results = $curplot
let failed = 0

* hysteresis code 0
op
strcmp same $curplot $results
if $same ne 0
  let trip = v(o1p) - v(o1n)
  set tripv = "$&trip"
  set supplyv = "$&v(vdd)"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
  set supplyv = 0
end

* hysteresis code 15, rising then falling trip
foreach line vh3 vh2 vh1 vh0
  alter $line dc = $supplyv
end
op
strcmp same $curplot $results
if $same ne 0
  let rise = v(o1p) - v(o1n)
  set risev = "$&rise"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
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
end

* figures
if failed = 0
  let tripmv = $tripv*1000
  let hys = ($risev - $fallv)*1000
  echo "trip_mv = $&tripmv"
  echo "hys_top_mv = $&hys"
else
  echo "thr_stage_cell: $&failed operating points failed, no figures"
end
.endc
.end
