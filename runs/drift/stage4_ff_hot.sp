stage4 drift of the output mean under 0.7 Vpp at ff_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp 85
.include ../../netlist/stage4.spice
vdd vdd 0 1.2
iref vdd ibias dc 20n
vref vref 0 dc 0.6
vin in 0 dc 0.6 sin(0.6 0.0875 200)
xdut vdd 0 in out out vref ibias stage4
cload out 0 1p
.option gmin=1e-15 itl1=1000
.control
set num_threads=1
tran 20u 600m 0 50u
linearize out xdut.gp xdut.gn
let n = length(out)
let per = 250
let k = 0
while k < 120
  let a = k*per
  let b = a+per-1
  let mo = mean(out[a,b])
  let mp = mean(xdut.gp[a,b])
  let mn = mean(xdut.gn[a,b])
  let mx = vecmax(out[a,b])
  let mi = vecmin(out[a,b])
  echo "cycle $&k out_mean=$&mo gp_mean=$&mp gn_mean=$&mn out_max=$&mx out_min=$&mi"
  let k = k + 10
end
.endc
.end
