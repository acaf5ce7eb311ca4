* cases_codes.sp - hand-over hits, code changes and hysteresis limit

* ----------------------------------------------------------------------------
* Channel and logic
* ----------------------------------------------------------------------------
.include $ROOT/spice/limen_channel.sp
.include $ROOT/benches/shaper.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/bias.inc

vdd    vdd    0      dc {vdd} pwl(0 0 1u {vdd})
xib    vdd    ibias  bias_source rout=50meg cout=1p
rspare vdd    ispare 20k

* reset released after the supply's 90 % point
vclk   clk    0      pulse(0 {vdd} 5n 0.5n 0.5n 12n 25n)
vrst   rst_n  0      pwl(0 0 1u 0 1.001u {vdd})
vlo    low    0      0

* Codes 64, 128, 64, then 8 with hysteresis code 15. Each load pulse holds
* one clock edge, 200 ns after its code lines have settled. The second load
* lands on the top of an 80 fC hit.
vload  load   0      pwl(0 0 1.2u 0 1.201u {vdd} 1.23u {vdd} 1.231u 0
+                        12.5u 0 12.501u {vdd} 12.53u {vdd} 12.531u 0
+                        19.0u 0 19.001u {vdd} 19.03u {vdd} 19.031u 0
+                        23.0u 0 23.001u {vdd} 23.03u {vdd} 23.031u 0)
vc7    c7     0      pwl(0 0 12.3u 0 12.301u {vdd} 18.8u {vdd} 18.801u 0)
vc6    c6     0      pwl(0 {vdd} 12.3u {vdd} 12.301u 0 18.8u 0 18.801u {vdd}
+                        22.8u {vdd} 22.801u 0)
vc3    c3     0      pwl(0 0 22.8u 0 22.801u {vdd})
vhy    hy     0      pwl(0 0 22.8u 0 22.801u {vdd})

aadc   [clk rst_n load low c7 c6 low low c3 low low low hy hy hy hy]
+      [d_clk d_rst_n d_load d_reacq d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+       d_h3 d_h2 d_h1 d_h0] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

acontrol [d_clk d_rst_n d_load d_reacq d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+         d_h3 d_h2 d_h1 d_h0]
+        [d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2
+         d_t1 d_t0 d_b3 d_b2 d_b1 d_b0 d_y3 d_y2 d_y1 d_y0 d_a1 d_a0] disc_ctrl
.model disc_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/disc_ctrl.vvp"]

adac   [d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2
+       d_t1 d_t0 d_b3 d_b2 d_b1 d_b0 d_y3 d_y2 d_y1 d_y0 d_a1 d_a0]
+      [u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 ub3 ub2 ub1 ub0
+       uy3 uy2 uy1 uy0 ua1 ua0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* kit buffers between the logic and the analog pins
xbt14 t14 u14 vdd 0 sg13g2_buf_1
xbt13 t13 u13 vdd 0 sg13g2_buf_1
xbt12 t12 u12 vdd 0 sg13g2_buf_1
xbt11 t11 u11 vdd 0 sg13g2_buf_1
xbt10 t10 u10 vdd 0 sg13g2_buf_1
xbt9  t9  u9  vdd 0 sg13g2_buf_1
xbt8  t8  u8  vdd 0 sg13g2_buf_1
xbt7  t7  u7  vdd 0 sg13g2_buf_1
xbt6  t6  u6  vdd 0 sg13g2_buf_1
xbt5  t5  u5  vdd 0 sg13g2_buf_1
xbt4  t4  u4  vdd 0 sg13g2_buf_1
xbt3  t3  u3  vdd 0 sg13g2_buf_1
xbt2  t2  u2  vdd 0 sg13g2_buf_1
xbt1  t1  u1  vdd 0 sg13g2_buf_1
xbt0  t0  u0  vdd 0 sg13g2_buf_1
xbb3  b3  ub3 vdd 0 sg13g2_buf_1
xbb2  b2  ub2 vdd 0 sg13g2_buf_1
xbb1  b1  ub1 vdd 0 sg13g2_buf_1
xbb0  b0  ub0 vdd 0 sg13g2_buf_1
xbh3  h3  uy3 vdd 0 sg13g2_buf_1
xbh2  h2  uy2 vdd 0 sg13g2_buf_1
xbh1  h1  uy1 vdd 0 sg13g2_buf_1
xbh0  h0  uy0 vdd 0 sg13g2_buf_1
xba1  a1  ua1 vdd 0 sg13g2_buf_1
xba0  a0  ua0 vdd 0 sg13g2_buf_1

xdut   vdd 0 inp inn ibias t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      b3 b2 b1 b0 h3 h2 h1 h0 a1 a0 out ispare limen_channel
cout   out    0      30f

* applied codes, read back from the analog pins
bthr   thr    0      v = (16*(v(t14) + v(t13) + v(t12) + v(t11) + v(t10) + v(t9)
+                      + v(t8) + v(t7) + v(t6) + v(t5) + v(t4) + v(t3) + v(t2)
+                      + v(t1) + v(t0)) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0))/{vdd}
bhys   hys    0      v = (8*v(h3) + 4*v(h2) + 2*v(h1) + v(h0))/{vdd}

* ----------------------------------------------------------------------------
* Hits
* ----------------------------------------------------------------------------
* Hand-overs fall at 3.98, 4.98 and 5.98 us, and each gets a hit 20 ns
* ahead of it. Below 12 us the pattern runs at code 64, up to 22.8 us
* across the code changes, then the small pulse and the hit at code 8.
* measure.cases takes the hit list from this line, and its case windows
* follow these times.
bsig   vdiff  0      v = hit(80, 3.96u) + hit(80, 4.96u) + hit(80, 5.96u)
+ + hit(20, 6.5u) + hit(4, 9u) + hit(80, 11.5u)
+ + hit(10, 14u) + hit(20, 16.5u) + hit(80, 18.99u) + hit(10, 21.5u)
+ + hit(2, 24u) + hit(20, 25.5u)
xsrc   vdiff  inp inn shaper_port
bvd    vd     0      v = v(inp) - v(inn)
bo1    o1d    0      v = v(xdut.o1p) - v(xdut.o1n)

.control
set num_threads=1
save out vd o1d a1 a0 vdd thr hys
option method=gear reltol=1e-4

* The co-simulation runs once per session, so measure.cases takes the
* operating point from a copy of this deck with the logic outputs held.
tran 2n 26.6u
wrdata cases.dat v(out) v(vd) v(o1d) v(a1) v(a0) v(vdd) v(thr) v(hys)
.endc
.end
