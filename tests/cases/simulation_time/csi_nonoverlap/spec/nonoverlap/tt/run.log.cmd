cd /project/build/signoff/csi_nonoverlap/spec/nonoverlap/tt && ngspice -b run.sp
