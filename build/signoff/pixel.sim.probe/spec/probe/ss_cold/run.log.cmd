cd /work/main/build/signoff/pixel.sim.probe/spec/probe/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/pixel.sim.probe/spec/probe/ss_cold/run.sp
