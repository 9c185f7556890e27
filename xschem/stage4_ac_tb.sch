v {xschem version=3.4.7 file_version=1.2
* stage4 placed from its symbol in the circuit of the ac bench: supply, reference current,
* vref, an ac source on in, 1 pF on out and fb tied to out. The control block measures the
* closed-loop gain at 200 Hz as the ac bench does.
}
G {}
K {}
V {}
S {}
E {}
C {stage4.sym} 600 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 600 -80 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 600 80 0 0 {name=p2 lab=0}
C {devices/lab_pin.sym} 500 -40 0 0 {name=p3 lab=in}
C {devices/lab_pin.sym} 500 -20 0 0 {name=p4 lab=out}
C {devices/lab_pin.sym} 500 20 0 0 {name=p5 lab=vref}
C {devices/lab_pin.sym} 500 40 0 0 {name=p6 lab=ibias}
C {devices/lab_pin.sym} 700 0 0 1 {name=p7 lab=out}
C {devices/vsource.sym} 100 0 0 0 {name=vdd value=1.2}
C {devices/lab_pin.sym} 100 -30 0 0 {name=p8 lab=vdd}
C {devices/lab_pin.sym} 100 30 0 0 {name=p9 lab=0}
C {devices/isource.sym} 200 0 0 0 {name=iref value="dc 20n"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p10 lab=vdd}
C {devices/lab_pin.sym} 200 30 0 0 {name=p11 lab=ibias}
C {devices/vsource.sym} 100 200 0 0 {name=vref value="dc 0.6"}
C {devices/lab_pin.sym} 100 170 0 0 {name=p12 lab=vref}
C {devices/lab_pin.sym} 100 230 0 0 {name=p13 lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=vin value="dc 0.6 ac 1"}
C {devices/lab_pin.sym} 200 170 0 0 {name=p14 lab=in}
C {devices/lab_pin.sym} 200 230 0 0 {name=p15 lab=0}
C {devices/capa.sym} 300 200 0 0 {name=cload value=1p m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=p16 lab=out}
C {devices/lab_pin.sym} 300 230 0 0 {name=p17 lab=0}
C {devices/code_shown.sym} 0 320 0 0 {name=control only_toplevel=true value="
.include ../netlist/stage4.spice
.option gmin=1e-15 itl1=1000 rshunt=1e14
.control
set num_threads=1
optran 1 1 1 1m 2 0
ac dec 100 1 10meg
meas ac gain find vm(out) at=200
.endc
"}
