* vco design bench: band edges, tuning near 8 GHz, trimmed swing and the top-code collector voltage

* corner (tt written here, swap these lines for slow and fast)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd_osc=1.5

.include ../spice/vco.sp
.include ../spice/coil.sp

.param band0=0 band1=0 band2=0 band3=0 band4=0 tail0=0 tail1=0 tail2=0 tail3=0 tail4=0
.param vtune_set=0.6 kick=0.045

* supply, bias current and threshold replica for v_varbias
vvdd15 vdd15 0 {vdd_osc}
vvss vss 0 0
ivco vdd15 i_vco 50u
vpreset preset 0 0.6
ivarbias vdd15 v_varbias 5u
xmreplica v_varbias v_varbias preset vss sg13_lv_nmos w=1u l=0.5u

* oscillator and coil
xvco vdd15 vss tank_p tank_n vtune band4 band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 i_vco v_varbias vco
xcoil tank_p tank_n vdd15 coil

* stand-ins for sspd, divider, buffer and detector, 30 fF differential
xload_p tank_p vss cap_cmim w=6.3e-6 l=6.3e-6
xload_n tank_n vss cap_cmim w=6.3e-6 l=6.3e-6

* codes at 1.2 V, tune voltage through 1 k
vband0 band0 0 {band0*1.2}
vband1 band1 0 {band1*1.2}
vband2 band2 0 {band2*1.2}
vband3 band3 0 {band3*1.2}
vband4 band4 0 {band4*1.2}
vtail0 tail0 0 {tail0*1.2}
vtail1 tail1 0 {tail1*1.2}
vtail2 tail2 0 {tail2*1.2}
vtail3 tail3 0 {tail3*1.2}
vtail4 tail4 0 {tail4*1.2}
vvtune vtune_source 0 {vtune_set}
rvtune vtune_source vtune 1k

* A / Q across the coil starts the tank in quadrature at amplitude A, here about 0.9 V.
.ic v(tank_p)={vdd_osc+kick} v(tank_n)={vdd_osc-kick}

.options method=trap
.control
set num_threads=1

* band code, tail code, vtune; the last two points are the top tail code
compose points values 31 17 0.3  13 17 0.3  13 17 0.6  13 17 0.9  0 17 0.9  13 31 0.6  0 31 0.9
let count = length(points) / 3
let index = 0
while index < count
  let band = points[3 * index]
  let tail = points[3 * index + 1]
  let vt = points[3 * index + 2]
  let bit = 0
  while bit < 5
    let weight = 2 ^ bit
    let value = floor(band / weight) - 2 * floor(band / weight / 2)
    alterparam band$&bit = $&value
    let value = floor(tail / weight) - 2 * floor(tail / weight / 2)
    alterparam tail$&bit = $&value
    let bit = bit + 1
  end
  alterparam vtune_set = $&vt
  reset
  tran 2.5p 2.5n 0 2.5p
  let vd = v(tank_p) - v(tank_n)
  let tfirst = 0
  let tlast = 0
  let vhigh = 0
  let vlow = 0
  meas tran tfirst when vd=0 rise=1 from=1n
  meas tran tlast when vd=0 rise=9 from=1n
  meas tran vhigh max vd from=1n to=2.5n
  meas tran vlow min vd from=1n to=2.5n
  let vce = vecmax(v(tank_p) - v(xvco.tail))
  let vce_n = vecmax(v(tank_n) - v(xvco.tail))
  if vce_n > vce
    let vce = vce_n
  end
  let freq = 8 / (tlast - tfirst) / 1e9
  let swing = (vhigh - vlow) / 2
  echo band $&band tail $&tail vtune $&vt: $&freq GHz, swing $&swing V, highest vce $&vce V
  let index = index + 1
end
quit
.endc
.end
