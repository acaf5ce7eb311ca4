* ----------------------------------------------------------------------------
* bias.inc - bench bias current with a real source's output impedance
* ----------------------------------------------------------------------------

* 10 uA from vdd, as a mirror output on the bench's side would give it
* (a long PMOS mirror of about 50 MOhm and 1 pF of wiring). Each deck
* states rout and cout on its instance.
.subckt bias_source vdd ibias params: rout=50meg cout=1p
iout   vdd    ibias  10u
rout   vdd    ibias  {rout}
cout   ibias  0      {cout}
.ends bias_source
