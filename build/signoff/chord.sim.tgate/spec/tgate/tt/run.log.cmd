cd /work/main/build/signoff/chord.sim.tgate/spec/tgate/tt && stdbuf -oL ngspice -b /work/main/build/signoff/chord.sim.tgate/spec/tgate/tt/run.sp
