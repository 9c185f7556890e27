stage4 folding-node voltage and gain with 1 um bottom cascodes at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.subckt stage4 vdd vss in out fb vref ibias
* bias
xnref ibias ibias vss vss sg13_lv_nmos w=2u l=10u
xnb vbp ibias vss vss sg13_lv_nmos w=2u l=10u
xnr vpr ibias vss vss sg13_lv_nmos w=0.15u l=10u
xpb1 xb vbp vdd vdd sg13_lv_pmos w=0.4u l=10u
xpb2 vbp vbp xb vdd sg13_lv_pmos w=0.8u l=0.4u
* top sources
xpt1 xt1 vbp vdd vdd sg13_lv_pmos w=0.7u l=10u
xpc1 d1 vbp xt1 vdd sg13_lv_pmos w=1.4u l=0.4u
xpt2 xt2 vbp vdd vdd sg13_lv_pmos w=0.7u l=10u
xpc2 out vbp xt2 vdd sg13_lv_pmos w=1.4u l=0.4u
* tail and pair
xptail tail vbp vdd vdd sg13_lv_pmos w=2.8u l=10u
xm1 fa gp tail tail sg13_lv_pmos w=2u l=1u
xm2 fo gn tail tail sg13_lv_pmos w=2u l=1u
* bottom mirror
xna1 fa d1 vss vss sg13_lv_nmos w=1u l=5u
xna2 d1 d1 fa vss sg13_lv_nmos w=1.4u l=1u
xnb1 fo d1 vss vss sg13_lv_nmos w=1u l=5u
xnb2 out d1 fo vss sg13_lv_nmos w=1.4u l=1u
* gate bias
xrrep vpr vpr vref vref sg13_hv_pmos w=10u l=0.45u
xrp gp vpr vref vref sg13_hv_pmos w=0.3u l=10u
xrn gn vpr fb fb sg13_hv_pmos w=0.3u l=10u
* capacitor array
xcp1 gp in cap_cmim w=31u l=31u
xcp2 gp in cap_cmim w=31u l=31u
xcp3 gp in cap_cmim w=31u l=31u
xcp4 gp in cap_cmim w=31u l=31u
xcf gn fb cap_cmim w=31u l=31u
xcn1 gn vss cap_cmim w=31u l=31u
xcn2 gn vss cap_cmim w=31u l=31u
xcn3 gn vss cap_cmim w=31u l=31u
.ends

vdd vdd 0 1.2
ib vdd ibias 20n
vref vref 0 0.6
vin in 0 dc 0.6 ac 1
xdut vdd 0 in out out vref ibias stage4
cl out 0 1p
.option gmin=1e-15 itl1=1000
.control
set num_threads=1
op
echo "fa = $&v(xdut.fa)"
echo "fo = $&v(xdut.fo)"
ac dec 20 100 1k
meas ac gain find vm(out) at=200
let gpn = v(xdut.gp) - v(xdut.gn)
meas ac differential find vm(gpn) at=200
meas ac feedback find vm(xdut.gn) at=200
let loop_gain = feedback / differential
echo "loop_gain = $&loop_gain"
.endc
.end
