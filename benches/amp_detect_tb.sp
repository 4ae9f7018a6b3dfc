* amp_detect design deck: trip amplitude by bisection, tank load, hold, power
* Run with make decks, or from a folder that holds the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b amp_detect_tb.sp
* The kit's .spiceinit finds these files through $PDK_ROOT and $PDK. Other corners swap the sections, supplies and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param tankamp=0.45
.param vdd_osc=1.5 vdd_logic=1.2
.csparam vdd_osc={vdd_osc} vdd_logic={vdd_logic}

.include sg13g2_stdcell.spice
.include ../spice/ptat_bias.sp
.include ../spice/amp_detect.sp

* supplies
vdd15 vdd15 0 {vdd_osc}
vdd12 vdd12 0 {vdd_logic}

* bias from ptat_bias on its own supply, so that vdd15 carries the block alone; outputs that no block
* here takes go into mirror-input loads
vbias vdd_bias 0 {vdd_osc}
xbias vdd_bias 0 i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
.nodeset v(xbias.na)=0.70 v(xbias.nb)=0.70 v(xbias.ne)=0.64 v(xbias.vg)=0.92 v(xbias.nd)=0.92
.nodeset v(xbias.np)=0.84 v(xbias.nt)=0.34 v(xbias.ntail)=0.39
xl_vco i_vco i_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div0 i_div0 i_div0 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div1 i_div1 i_div1 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=0.5u
xl_gm i_gm i_gm 0 0 sg13_lv_nmos w=2u l=0.5u
xl_cp i_cp i_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xl_slc i_slc i_slc 0 0 sg13_lv_nmos w=2u l=0.5u
xl_buf i_buf i_buf 0 0 sg13_lv_nmos w=2u l=0.5u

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
  let n_ok = 0
  foreach m ah dd dr
    if length($m) = 1
      let n_ok = n_ok + 1
    end
  end
  if n_ok = 3
    echo "measures_ok 3 of 3"
  else
    echo "measures_failed: $&n_ok of 3 ran"
    quit 1
  end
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
let n_ok = 0
foreach m above_min i15 i12 aic ais avc avs vce_det_max fb_min fb_max vce_rep_max
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 11
  echo "measures_ok 11 of 11"
else
  echo "measures_failed: $&n_ok of 11 ran"
  quit 1
end
print above_min pwr cin_tran vce_det_max vce_rep_max fb_min fb_max

alterparam tankamp = $abelow
reset
tran 1p 46n 0 2.5p
meas tran below_max max v(amp_high) from=13n to=46n
let n_ok = 0
foreach m below_max
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 1
  echo "measures_ok 1 of 1"
else
  echo "measures_failed: $&n_ok of 1 ran"
  quit 1
end
print below_max
.endc
.end
