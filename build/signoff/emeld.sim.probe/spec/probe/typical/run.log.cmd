cd /work/main/build/signoff/emeld.sim.probe/spec/probe/typical && stdbuf -oL ngspice -b /work/main/build/signoff/emeld.sim.probe/spec/probe/typical/run.sp
