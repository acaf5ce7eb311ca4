* preamp_cell.sp - preamplifier differential gain, cell alone

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
iib    vdd    nbias  10u
xmb    nbias  nbias  0      0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vref   vref   0      dc 0.60
vc     vc     0      dc 0.60

* ----------------------------------------------------------------------------
* Shaper source, 1 kOhm and 0.1 pF a side
* ----------------------------------------------------------------------------
vip    sp     0      dc 0.70
vin    sn     0      dc 0.70
rsp    sp     inp    1k
rsn    sn     inn    1k
csp    inp    0      0.1p
csn    inn    0      0.1p

xdut   vdd 0 inp inn o1p o1n vc vref nbias preamp

* thr_stage gate load stand-in
cgp    o1p    0      0.3p
cgn    o1n    0      0.3p

.control
set num_threads=1
save o1p o1n
setplot new
set results = $curplot
let failed = 0

* +5 mV differential
alter vip dc = 0.705
alter vin dc = 0.695
op
strcmp same $curplot $results
if $same ne 0
  let high = v(o1p) - v(o1n)
  set highv = "$&high"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
end

* -5 mV differential
alter vip dc = 0.695
alter vin dc = 0.705
op
strcmp same $curplot $results
if $same ne 0
  let low = v(o1p) - v(o1n)
  set lowv = "$&low"
  set opplot = $curplot
  setplot $results
  destroy $opplot
else
  let failed = failed + 1
end

* figures
if failed = 0
  let gain = ($highv - $lowv)/0.02
  echo "gain = $&gain"
else
  echo "preamp_cell: $&failed operating points failed, no figures"
end
.endc
.end
