* ----------------------------------------------------------------------------
* limen_channel.sp - discriminator channel top, analog leaves
* ----------------------------------------------------------------------------

.subckt limen_channel vdd vss inp inn ibias
+ thr_t14 thr_t13 thr_t12 thr_t11 thr_t10 thr_t9 thr_t8 thr_t7
+ thr_t6 thr_t5 thr_t4 thr_t3 thr_t2 thr_t1 thr_t0
+ thr_b3 thr_b2 thr_b1 thr_b0 hys3 hys2 hys1 hys0 acq1 acq0 out ispare

* bias
xbias   vdd vss ibias nbias pbias idac vref ispare bias_gen

* servoed preamplifier
xpre    vdd vss inp inn o1p o1n vc vref nbias preamp
xservo  vdd vss o1p o1n vc vref acq1 acq0 hold nbias pbias servo_ota

* threshold injection
xstage  vdd vss o1p o1n o2p o2n isp isn itail hys3 hys2 hys1 hys0 dec decb
+       nbias pbias thr_stage
xdac    vdd vss isp isn itail
+       thr_t14 thr_t13 thr_t12 thr_t11 thr_t10 thr_t9 thr_t8 thr_t7
+       thr_t6 thr_t5 thr_t4 thr_t3 thr_t2 thr_t1 thr_t0
+       thr_b3 thr_b2 thr_b1 thr_b0 idac thr_dac

* output
xdrv    vdd vss o2p o2n acq1 acq0 out dec decb hold nbias pbias out_driver

.ends limen_channel
