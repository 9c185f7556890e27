stage4 gain split at 200 Hz at ff_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp 85
.include ../../netlist/stage4.spice
vdd vdd 0 1.2
iref vdd ibias dc 20n
vref vref 0 dc 0.6
vin in 0 dc 0.6 ac 1
xdut vdd 0 in out out vref ibias stage4
cload out 0 1p
.option gmin=1e-15 itl1=1000
.control
set num_threads=1
op
print v(out) v(xdut.fa) v(xdut.fo) v(xdut.tail) v(xdut.mirror) v(xdut.vpr)
ac lin 1 200 200
print vm(out) vm(xdut.gp) vm(xdut.gn) vm(out)/(vm(xdut.gp)-vm(xdut.gn)) vp(out)
ac lin 1 2000 2000
print vm(out) vm(xdut.gp) vm(xdut.gn) 
.endc
.end
