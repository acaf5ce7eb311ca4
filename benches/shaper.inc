* ----------------------------------------------------------------------------
* shaper.inc - shaper output model for the channel benches
* ----------------------------------------------------------------------------

* unit pulse: peak 1 at 15 ns, zero crossing at 35.5 ns, zero net area
.func shaper_unit(t) {pow(max(t,0)/11.83n,2)*(3-max(t,0)/11.83n)*exp(-max(t,0)/11.83n)/0.7837}

* hit of charge q fC at time t0, 8 mV/fC differential
.func hit(q, t0) {q*8m*shaper_unit(time-t0)}

* Differential source around 0.70 V with the +5 mV offset, 1 kOhm and
* 0.1 pF a side. vdiff is the open-circuit differential signal in volts.
.subckt shaper_port vdiff inp inn
bsp   sp   0    v = 0.70 + (v(vdiff) + 5m)/2
bsn   sn   0    v = 0.70 - (v(vdiff) + 5m)/2
rsp   sp   inp  1k
rsn   sn   inn  1k
csp   inp  0    0.1p
csn   inn  0    0.1p
.ends shaper_port
