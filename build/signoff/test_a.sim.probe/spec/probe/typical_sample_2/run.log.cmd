cd /work/main/build/signoff/test_a.sim.probe/spec/probe/typical_sample_2 && stdbuf -oL ngspice -b /work/main/build/signoff/test_a.sim.probe/spec/probe/typical_sample_2/run.sp
