cd /work/main/build/signoff/limen.sim.preamp/spec/preamp/tt && stdbuf -oL ngspice -b /work/main/build/signoff/limen.sim.preamp/spec/preamp/tt/run.sp
