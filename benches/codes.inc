* ----------------------------------------------------------------------------
* codes.inc - static code and speed lines for the channel benches
* ----------------------------------------------------------------------------

* Every line is driven through 1 kOhm from a bench source. thr, hys and acq
* are the decimal codes, decoded here as disc_ctrl decodes them.
.subckt code_lines vdd thr_t14 thr_t13 thr_t12 thr_t11 thr_t10 thr_t9 thr_t8 thr_t7
+ thr_t6 thr_t5 thr_t4 thr_t3 thr_t2 thr_t1 thr_t0
+ thr_b3 thr_b2 thr_b1 thr_b0 hys3 hys2 hys1 hys0 acq1 acq0
+ params: thr=64 hys=0 acq=0

* thermometer lines
bt14 st14 0  v = v(vdd)*({(floor(thr/16) > 14) ? 1 : 0})
rt14 st14 thr_t14 1k
bt13 st13 0  v = v(vdd)*({(floor(thr/16) > 13) ? 1 : 0})
rt13 st13 thr_t13 1k
bt12 st12 0  v = v(vdd)*({(floor(thr/16) > 12) ? 1 : 0})
rt12 st12 thr_t12 1k
bt11 st11 0  v = v(vdd)*({(floor(thr/16) > 11) ? 1 : 0})
rt11 st11 thr_t11 1k
bt10 st10 0  v = v(vdd)*({(floor(thr/16) > 10) ? 1 : 0})
rt10 st10 thr_t10 1k
bt9  st9  0  v = v(vdd)*({(floor(thr/16) > 9) ? 1 : 0})
rt9  st9  thr_t9  1k
bt8  st8  0  v = v(vdd)*({(floor(thr/16) > 8) ? 1 : 0})
rt8  st8  thr_t8  1k
bt7  st7  0  v = v(vdd)*({(floor(thr/16) > 7) ? 1 : 0})
rt7  st7  thr_t7  1k
bt6  st6  0  v = v(vdd)*({(floor(thr/16) > 6) ? 1 : 0})
rt6  st6  thr_t6  1k
bt5  st5  0  v = v(vdd)*({(floor(thr/16) > 5) ? 1 : 0})
rt5  st5  thr_t5  1k
bt4  st4  0  v = v(vdd)*({(floor(thr/16) > 4) ? 1 : 0})
rt4  st4  thr_t4  1k
bt3  st3  0  v = v(vdd)*({(floor(thr/16) > 3) ? 1 : 0})
rt3  st3  thr_t3  1k
bt2  st2  0  v = v(vdd)*({(floor(thr/16) > 2) ? 1 : 0})
rt2  st2  thr_t2  1k
bt1  st1  0  v = v(vdd)*({(floor(thr/16) > 1) ? 1 : 0})
rt1  st1  thr_t1  1k
bt0  st0  0  v = v(vdd)*({(floor(thr/16) > 0) ? 1 : 0})
rt0  st0  thr_t0  1k

* binary lines
bb3  sb3  0  v = v(vdd)*({floor(thr/8) - 2*floor(thr/16)})
rb3  sb3  thr_b3 1k
bb2  sb2  0  v = v(vdd)*({floor(thr/4) - 2*floor(thr/8)})
rb2  sb2  thr_b2 1k
bb1  sb1  0  v = v(vdd)*({floor(thr/2) - 2*floor(thr/4)})
rb1  sb1  thr_b1 1k
bb0  sb0  0  v = v(vdd)*({floor(thr/1) - 2*floor(thr/2)})
rb0  sb0  thr_b0 1k

* hysteresis lines
bh3  sh3  0  v = v(vdd)*({floor(hys/8) - 2*floor(hys/16)})
rh3  sh3  hys3   1k
bh2  sh2  0  v = v(vdd)*({floor(hys/4) - 2*floor(hys/8)})
rh2  sh2  hys2   1k
bh1  sh1  0  v = v(vdd)*({floor(hys/2) - 2*floor(hys/4)})
rh1  sh1  hys1   1k
bh0  sh0  0  v = v(vdd)*({floor(hys/1) - 2*floor(hys/2)})
rh0  sh0  hys0   1k

* servo speed
ba1  sa1  0  v = v(vdd)*({floor(acq/2) - 2*floor(acq/4)})
ra1  sa1  acq1   1k
ba0  sa0  0  v = v(vdd)*({floor(acq/1) - 2*floor(acq/2)})
ra0  sa0  acq0   1k
.ends code_lines
