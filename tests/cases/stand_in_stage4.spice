* Stand-in for stage4 with known figures, for the bench tests: gain 4 from in, a 20 Hz
* high-pass and a 20 kHz low-pass, output 5 mV above vref, gp 1 mV above vref, gn 2 mV
* below out, 120 nA from vdd besides the reference current, and 3 nA out of vref.
.subckt stage4 vdd vss in out fb vref ibias
rsupply vdd vss 10meg
rbias ibias vss 1meg
rvref vref vss 200meg
chigh in hp 1u
rhigh hp vref 7957.747
egain amp vss hp vref 4
rlow amp pole 1meg
clow pole vss 7.957747p
vshift shift vref 5m
eout out shift pole vss 1
vgp gp vref 1m
vgn gn out -2m
.ends stage4
