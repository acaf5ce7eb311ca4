* servo_ota.sp - servo OTA transconductance, hold charge and start-up

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.include $ROOT/benches/bias.inc

vdd    vdd    0      dc {vdd} pwl(0 {vdd} 1 {vdd})
xib    vdd    ibias  bias_source rout=50meg cout=1p
xbias  vdd 0 ibias nbias pbias idac vref ispare bias_gen
rspare vdd    ispare 20k
ridac  vdd    idac   20k

* ----------------------------------------------------------------------------
* Preamplifier stand-in
* ----------------------------------------------------------------------------
* The aux pair is modelled as o1p - o1n = -0.13 (vc - vref), limited to
* +-0.25 V, so the OTA runs in its own loop. vloop = 0 opens it and vdif
* then sets the input directly.
vloop  loop   0      dc 1
vdif   dif    0      dc 0
bdiff  diff   0      v = v(loop)*0.25*tanh(-0.52*(v(vc) - v(vref))) + v(dif)
bsp    sp     0      v = max(v(vdd) - 0.24, 0) + 0.5*v(diff)
bsn    sn     0      v = max(v(vdd) - 0.24, 0) - 0.5*v(diff)
rop    sp     o1p    1.9k
ron    sn     o1n    1.9k
cop    o1p    0      80f
con    o1n    0      80f

* ----------------------------------------------------------------------------
* Logic inputs through 1 kOhm
* ----------------------------------------------------------------------------
vsel1  sel1   0      dc 0
vsel0  sel0   0      dc 0 pwl(0 0 1 0)
ba1    a1s    0      v = v(vdd)*v(sel1)
ba0    a0s    0      v = v(vdd)*v(sel0)
ra1    a1s    acq1   1k
ra0    a0s    acq0   1k
vhold  hs     0      dc 0 pulse(0 {vdd} 5u 100p 100p 300n 1)
rhold  hs     hold   1k

* ----------------------------------------------------------------------------
* Output force for the transconductance
* ----------------------------------------------------------------------------
vforce fc     0      dc 0.7
rforce fc     vc     1e13

xdut   vdd 0 o1p o1n vc vref acq1 acq0 hold nbias pbias servo_ota

* ----------------------------------------------------------------------------
* Front end at rest for the hand-over kicks
* ----------------------------------------------------------------------------
vkp    ksp    0      dc 0.7025
vkn    ksn    0      dc 0.6975
rkp    ksp    kinp   1k
rkn    ksn    kinn   1k
ckp    kinp   0      0.1p
ckn    kinn   0      0.1p

xkpre  vdd 0 kinp kinn ko1p ko1n kvc vref nbias preamp
ckgp   ko1p   0      60f
ckgn   ko1n   0      60f

* acq steps 11, 10, 01, 00 at 3, 6 and 16 us
vka1   ka1s   0      dc {vdd} pwl(0 {vdd} 6u {vdd} 6.001u 0)
vka0   ka0s   0      dc {vdd} pwl(0 {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd} 16u {vdd} 16.001u 0)
rka1   ka1s   kacq1  1k
rka0   ka0s   kacq0  1k
rkhold khold  0      1k

xkick  vdd 0 ko1p ko1n kvc vref kacq1 kacq0 khold nbias pbias servo_ota

.options reltol=1e-5 vntol=1e-8 abstol=1e-15 method=gear
.option rshunt=1e12

.control
set num_threads=1
save v(vc) v(vref) v(vdd) i(vforce) i(vdd) v(xdut.sor) v(ko1p) v(ko1n)

* failing values, seen only where an analysis or measure fails
setplot const
let iplus = 1
let gmv = -1
let vcp = -1
let vcb = -1
let vcn = 1
let vstart = -1
let vrefend = -1
let thigh = -1
let tlow = -1
let kickop = 1e3
let kickb10 = 1e3
let kickb01 = 1e3
let kickb00 = 1e3
let kickend = 1e3
let kicka10 = 0
let kicka01 = 0
let kicka00 = 0

* ----------------------------------------------------------------------------
* Transconductance per speed, vc forced to vref, +-1 mV
* ----------------------------------------------------------------------------
alter vloop dc = 0
alter rforce = 1
op
let vrefv = v(vref)
let vddv = v(vdd)
set vrefs = "$&vrefv"
set vdds = "$&vddv"
alter vforce dc = $vrefs

foreach mode 00 01 10 11
  if $mode = 0
    alter vsel1 dc = 0
    alter vsel0 dc = 0
  end
  if $mode = 1
    alter vsel1 dc = 0
    alter vsel0 dc = 1
  end
  if $mode = 10
    alter vsel1 dc = 1
    alter vsel0 dc = 0
  end
  if $mode = 11
    alter vsel1 dc = 1
    alter vsel0 dc = 1
  end
  destroy all
  alter vdif dc = 1m
  op
  let iplus = i(vforce)
  set ips = "$&iplus"
  alter vdif dc = -1m
  destroy all
  op
  let gmv = abs($ips - i(vforce))/2m
  let iddv = -i(vdd)*1e6
  echo "info: mode $mode gm $&gmv idd_ua $&iddv vc $&v(vc)"
  set gm$mode = "$&gmv"
end
alter vsel1 dc = 0
alter vsel0 dc = 0
alter vdif dc = 0
alter rforce = 1e13
alter vloop dc = 1

* ----------------------------------------------------------------------------
* Hand-over kicks, input-referred baseline 2 us after each change less
* its value just before, and the end value less the operating point
* ----------------------------------------------------------------------------
destroy all
op
let kickop = 1000*(v(ko1p) - v(ko1n))/1.5
set kickops = "$&kickop"
destroy all
tran 5n 20u
let base = 1000*(v(ko1p) - v(ko1n))/1.5
meas tran kicka10 find base at=2.99u
meas tran kickb10 find base at=5u
meas tran kicka01 find base at=5.99u
meas tran kickb01 find base at=8u
meas tran kicka00 find base at=15.99u
meas tran kickb00 find base at=18u
meas tran kickend find base at=20u
let kick10 = kickb10 - kicka10
let kick01 = kickb01 - kicka01
let kick00 = kickb00 - kicka00
let kickendv = kickend - $kickops
set kick10s = "$&kick10"
set kick01s = "$&kick01"
set kick00s = "$&kick00"
set kickends = "$&kickendv"
alter @vka1[pwl] = [ 0 $vdds 1 $vdds ]
alter @vka0[pwl] = [ 0 $vdds 1 $vdds ]

* ----------------------------------------------------------------------------
* Hold charge, normal speed, loop closed at zero input
* ----------------------------------------------------------------------------
destroy all
tran 2n 12u
meas tran vcp find v(vc) at=11u
meas tran vcb find v(vc) at=4.9u
set vcps = "$&vcp"
set vcbs = "$&vcb"
alter @vhold[pulse] = [ 0 0 5u 100p 100p 300n 1 ]
destroy all
tran 2n 12u
meas tran vcn find v(vc) at=11u
let qhold = ($vcps - vcn)*10p*1e15
set qholds = "$&qhold"
echo "info: vc before $vcbs with pulse $vcps without $&vcn"

* ----------------------------------------------------------------------------
* Hand-over 01 to 00, acq0 falling with a 1 ns edge, timed on the ramp
* ----------------------------------------------------------------------------
set handovers = 1e3
let level = 0.9*$vdds
set highs = "$&level"
let level = 0.1*$vdds
set lows = "$&level"
alter vsel1 dc = 0
alter vsel0 dc = 1
alter @vsel0[pwl] = [ 0 1 2u 1 2.001u 0 1 0 ]
destroy all
tran 20n 40u
meas tran thigh when v(xdut.sor)=$highs fall=1
meas tran tlow when v(xdut.sor)=$lows fall=1
let span = (tlow - thigh)*1e6
if thigh > 2u & span > 0
  set handovers = "$&span"
end
echo "info: hand-over 01 to 00, sor 90 to 10 % in $&span us"
alter @vsel0[pwl] = [ 0 0 1 0 ]
alter vsel0 dc = 0
alter vsel1 dc = 0
alter @vdd[pwl] = [ 0 $vdds 1 $vdds ]
if $handovers = 1e3
  set handovers = -1
end

* ----------------------------------------------------------------------------
* Start-up from a 1 us supply ramp, fast speed
* ----------------------------------------------------------------------------
alter vsel1 dc = 1
alter vsel0 dc = 1
alter @vdd[pwl] = [ 0 0 1u $vdds 1 $vdds ]
destroy all
tran 10n 21u
meas tran vstart find v(vc) at=21u
meas tran vrefend find v(vref) at=21u
set vstarts = "$&vstart"
echo "info: vref at the end $&vrefend"

let gm00 = $gm00*1e9
let gm11 = $gm11*1e6
echo "gm_00_ns = $&gm00"
echo "gm_11_us = $&gm11"
echo "hold_charge_fc = $qholds"
echo "vc_start_v = $vstarts"
echo "handover_us = $handovers"
echo "kick_10_mv = $kick10s"
echo "kick_01_mv = $kick01s"
echo "kick_00_mv = $kick00s"
echo "end_mv = $kickends"
.endc
.end
