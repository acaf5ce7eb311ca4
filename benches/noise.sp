* noise.sp - input-referred noise of the channel, 1 Hz to 100 MHz

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this is an estimate from .noise about the operating point.
* The channel's logic is clocked and its output stage regenerates, and
* neither is represented by the linearised circuit. The output is taken at
* o2p - o2n, ahead of the regenerating stage, where the operating point is
* still linear.

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.include $ROOT/spice/limen_channel.sp
.include $ROOT/benches/codes.inc
.include $ROOT/benches/bias.inc

vdd    vdd    0      {vdd}
xib    vdd    ibias  bias_source rout=50meg cout=1p
rspare vdd    ispare 20k

xcodes vdd t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+      h3 h2 h1 h0 a1 a0 code_lines thr=64 hys=0 acq=0
xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* ----------------------------------------------------------------------------
* Shaper port
* ----------------------------------------------------------------------------
* The shaper port of benches/shaper.inc with an independent source for
* .noise. Its resistors are silent because their noise belongs to the
* shaper, not to the channel.
vcm    cm     0      0.70
vsig   vdiff  0      dc 5m ac 1
esp    sp     cm     vdiff  0  0.5
esn    sn     cm     vdiff  0  -0.5
rsp    sp     inp    1k     noisy=0
rsn    sn     inn    1k     noisy=0
csp    inp    0      0.1p
csn    inn    0      0.1p

* ----------------------------------------------------------------------------
* Resistor noise check
* ----------------------------------------------------------------------------
* Each resistor is fed by its own test current, so the product of output
* and input noise density is 4kT whatever its value. rppd and rhigh are
* compact models, so they are compared with a plain resistor.
itp    0      np     dc 0 ac 1
xrtp   np     0      0      rppd  w=1u l=10u
ith    0      nh     dc 0 ac 1
xrth   nh     0      0      rhigh w=1u l=10u
itr    0      nr     dc 0 ac 1
rtr    nr     0      2.5k

.control
set num_threads=1
* KLU cannot run .noise, so the sparse solver is named here.
option sparse method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Resistor noise
* ----------------------------------------------------------------------------
noise v(np) itp lin 1 1meg 1meg
let product = onoise_spectrum*inoise_spectrum
set rppdv = "$&product"
noise v(nh) ith lin 1 1meg 1meg
let product = onoise_spectrum*inoise_spectrum
set rhighv = "$&product"
noise v(nr) itr lin 1 1meg 1meg
let product = onoise_spectrum*inoise_spectrum
set plainv = "$&product"
let rppd_ratio = $rppdv/$plainv
let rhigh_ratio = $rhighv/$plainv
set resistors = 0
if rppd_ratio > 0.9 and rppd_ratio < 1.1 and rhigh_ratio > 0.9 and rhigh_ratio < 1.1
  set resistors = 1
end
echo "rppd_noise_ratio = $&rppd_ratio"
echo "rhigh_noise_ratio = $&rhigh_ratio"

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* A failed operating point falls back to a transient one, which can leave
* the servo unsettled or the decision high. Both are checked.
op
let o1_mv = 1000*(v(xdut.o1p) - v(xdut.o1n))
let o2_mv = 1000*(v(xdut.o2p) - v(xdut.o2n))
let dec_v = v(xdut.dec)
let out_v = v(out)
let vdd_v = v(vdd)
set o1v = "$&o1_mv"
set o2v = "$&o2_mv"
set decv = "$&dec_v"
set outv = "$&out_v"
set vddv = "$&vdd_v"
echo "info: o1 $o1v mV, o2 $o2v mV, dec $decv V, out $outv V"
set settled = 0
if abs(o1_mv) < 2 and dec_v < 0.1*vdd_v and out_v < 0.1*vdd_v
  set settled = 1
end

* ----------------------------------------------------------------------------
* Gain and noise
* ----------------------------------------------------------------------------
ac dec 20 1 100meg
let gain = abs(v(xdut.o2p) - v(xdut.o2n))
let gain_mid = -1
let gain_peak = -1
meas ac gain_mid find gain at=1meg
meas ac gain_peak max gain
set gainv = "$&gain_mid"
echo "info: gain $&gain_mid at 1 MHz, $&gain_peak at its peak"

* The servo removes the gain below about 100 kHz but not its own noise, so
* the output noise is referred to the input by the 1 MHz gain and not by
* the gain at each frequency.
noise v(xdut.o2p, xdut.o2n) vsig dec 20 1 100meg
let out_uv = 1e6*onoise_total
set totalv = "$&out_uv"
echo "out_noise_uv = $totalv"

* output noise by band
noise v(xdut.o2p, xdut.o2n) vsig dec 20 1 100k
let band_uv = 1e6*onoise_total
echo "out_1hz_100khz_uv = $&band_uv"
noise v(xdut.o2p, xdut.o2n) vsig dec 20 100k 10meg
let band_uv = 1e6*onoise_total
echo "out_100khz_10mhz_uv = $&band_uv"
noise v(xdut.o2p, xdut.o2n) vsig dec 20 10meg 100meg
let band_uv = 1e6*onoise_total
echo "out_10mhz_100mhz_uv = $&band_uv"

let input_uv = $totalv/$gainv
if $settled = 1 and $resistors = 1 and $gainv > 0.5
  echo "noise_uv = $&input_uv"
else
  echo "noise: operating point, resistor noise or gain check failed, no figure"
end
.endc
.end
