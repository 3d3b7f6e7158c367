cd /work/main/build/signoff/test_a.sim.probe/spec/probe/typical_sample_1 && stdbuf -oL ngspice -b /work/main/build/signoff/test_a.sim.probe/spec/probe/typical_sample_1/run.sp
