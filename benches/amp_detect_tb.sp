* amp_detect design bench: trip amplitude by bisection, tank load, hold, power

* corner (tt written here, the run script swaps these lines for slow and fast)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param ibscale=1 tankamp=0.45
.param vdd_osc=1.5 vdd_logic=1.2 iamp={20u*ibscale}
.csparam vdd_osc={vdd_osc} vdd_logic={vdd_logic}

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/amp_detect.sp

* supplies, bias and reference
vdd15 vdd15 0 {vdd_osc}
vdd12 vdd12 0 {vdd_logic}
iamp vdd15 i_amp {iamp}
vamp vamp_src 0 0.45
ramp vamp_src v_amp 10k

* tank drive, 8 GHz, 25 ohm source on each side
vtp src_p 0 dc 1.5 ac 1 sin(1.5 {tankamp} 8e9 0 0 0)
vtn src_n 0 dc 1.5 ac 1 180 sin(1.5 {tankamp} 8e9 0 0 180)
rtp src_p tank_p 25
rtn src_n tank_n 25

* 62.5 MHz logic clock through a kit inverter, first rising edge at 12 ns
vclk clk_src 0 pulse({vdd_logic} 0 12n 100p 100p 7.9n 16n)
xclk clk_logic clk_src vdd12 0 sg13g2_inv_2

xdet vdd12 vdd15 0 tank_p tank_n clk_logic i_amp v_amp amp_high amp_detect

.option method=trap
.control
set num_threads=1
option noinit

op
let vthr = v(xdet.ref_rep) - v(xdet.ref_det)
print v(i_amp) v(v_amp) v(xdet.fb) vthr v(xdet.det) v(xdet.rep) v(xdet.pre_det) v(xdet.pre_rep)

ac lin 3 7e9 9e9
let cin_p = imag((v(src_p) - v(tank_p)) / 25 / v(tank_p)) / (2*pi*frequency)
let cin_n = imag((v(src_n) - v(tank_n)) / 25 / v(tank_n)) / (2*pi*frequency)
print cin_p cin_n

* Bisection on the per-side tank amplitude. Each run settles the detector for
* 12 ns and reads the decision of the first clock edge.
set lo = 0.38
set hi = 0.54
repeat 9
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam tankamp = $mid
  reset
  tran 1p 14n 0 2.5p
  meas tran ah find v(amp_high) at=14n
  meas tran dd find v(xdet.det) at=11.9n
  meas tran dr find v(xdet.rep) at=11.9n
  let ddiff = dd - dr
  print ah ddiff
  if ah > 0.5*vdd_logic
    set hi = $mid
  else
    set lo = $mid
  end
  destroy
end
let atrip = ($lo + $hi) / 2
let atrip_res = $hi - $lo
print atrip atrip_res
let aabove = atrip * 1.02
let abelow = atrip * 0.98
set aabove = "$&aabove"
set abelow = "$&abelow"

* hold check and power, 2% above and below the trip amplitude over three clock edges
alterparam tankamp = $aabove
reset
tran 1p 46n 0 2.5p
meas tran above_min min v(amp_high) from=13n to=46n
meas tran i15 avg i(vdd15) from=14n to=46n
meas tran i12 avg i(vdd12) from=14n to=46n
let pwr = -i15 * vdd_osc - i12 * vdd_logic
let ph = 2*pi*8e9*time
let ip = (v(src_p) - v(tank_p)) / 25
let vp = v(tank_p) - 1.5
let ipc = ip * cos(ph)
let ips = ip * sin(ph)
let vpc = vp * cos(ph)
let vps = vp * sin(ph)
meas tran aic avg ipc from=20n to=40n
meas tran ais avg ips from=20n to=40n
meas tran avc avg vpc from=20n to=40n
meas tran avs avg vps from=20n to=40n
let cin_tran = (aic*avs - ais*avc) / (avc*avc + avs*avs) / (2*pi*8e9)
let vce_det = v(vdd15) - v(xdet.det)
let vce_rep = v(vdd15) - v(xdet.rep)
meas tran vce_det_max max vce_det from=13n to=46n
meas tran fb_min min v(xdet.fb) from=13n to=46n
meas tran fb_max max v(xdet.fb) from=13n to=46n
meas tran vce_rep_max max vce_rep from=13n to=46n
print above_min pwr cin_tran vce_det_max vce_rep_max fb_min fb_max

alterparam tankamp = $abelow
reset
tran 1p 46n 0 2.5p
meas tran below_max max v(amp_high) from=13n to=46n
print below_max
.endc
.end
