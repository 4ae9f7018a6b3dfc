* vco design deck: band edges, tuning near 8 GHz, trimmed swing and the top-code collector voltage
* Run with make decks, or from a folder that holds the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b vco_tb.sp
* The kit's .spiceinit finds these files through $PDK_ROOT and $PDK. Other corners swap the sections, supplies and .temp.
* The sign-off bench of this block is the tuning mode of bench/run.py.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vdd_osc=1.5

.include sg13g2_stdcell.spice
.include ../spice/ptat_bias.sp
.include ../spice/vco.sp
.include ../spice/coil.sp
.include ../spice/sspd.sp
.include ../spice/div_cml2.sp
.include ../spice/out_buffer.sp
.include ../spice/conv_load.sp
.include ../spice/amp_detect.sp

.param band0=0 band1=0 band2=0 band3=0 band4=0 tail0=0 tail1=0 tail2=0 tail3=0 tail4=0
.param vtune_set=0.6 kick=0.045

* codes from kit tie cells
.subckt tie_level out vdd vss level=0
.if (level == 1)
xhigh out vdd vss sg13g2_tiehi
.else
xlow out vdd vss sg13g2_tielo
.endif
.ends tie_level

* supplies
vvdd15 vdd15 0 {vdd_osc}
vvdd12 vdd12 0 {vdd}
vvss vss 0 0

* bias from ptat_bias; outputs that no block here takes go into mirror-input loads
xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
.nodeset v(xbias.na)=0.70 v(xbias.nb)=0.70 v(xbias.ne)=0.64 v(xbias.vg)=0.92 v(xbias.nd)=0.92
.nodeset v(xbias.np)=0.84 v(xbias.nt)=0.34 v(xbias.ntail)=0.39
xl_div2 i_div2 i_div2 vss vss sg13_lv_nmos w=2u l=0.5u
xl_cp i_cp i_cp vss vss sg13_lv_nmos w=2u l=0.5u
xl_slc i_slc i_slc vss vss sg13_lv_nmos w=2u l=0.5u

* oscillator and coil
xvco vdd15 vss tank_p tank_n vtune band4 band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 i_vco v_varbias vco
xcoil tank_p tank_n vdd15 coil

* tank loads, each with its own next stage: the sspd in the helper phase, the first two divider stages,
* the output buffer into the converter, and the amplitude detector
xsspd vdd12 vdd15 vss tank_p tank_n ref_clk ss_en i_gm vtune sspd
xdiv1 vdd12 vss tank_p tank_n i_div0 div1_p div1_n div_cml2 scale=8 cside=2.4e-6 rlen=14e-6 wlat=0.75e-6
xdiv2 vdd12 vss div1_p div1_n i_div1 div2_p div2_n div_cml2 scale=3 cside=4.5e-6 rlen=18e-6 wlat=1e-6
xbuffer vdd15 vss tank_p tank_n i_buf duty_trim3 duty_trim2 duty_trim1 duty_trim0 clk_out_p clk_out_n out_buffer
xconverter clk_out_p clk_out_n vss conv_load
xamp vdd12 vdd15 vss tank_p tank_n clk_logic i_amp v_amp amp_high amp_detect

* codes and controls: duty trim at its centre code 8, ss_en and clk_logic low
xtie_band0 band0 vdd12 vss tie_level level={band0}
xtie_band1 band1 vdd12 vss tie_level level={band1}
xtie_band2 band2 vdd12 vss tie_level level={band2}
xtie_band3 band3 vdd12 vss tie_level level={band3}
xtie_band4 band4 vdd12 vss tie_level level={band4}
xtie_tail0 tail0 vdd12 vss tie_level level={tail0}
xtie_tail1 tail1 vdd12 vss tie_level level={tail1}
xtie_tail2 tail2 vdd12 vss tie_level level={tail2}
xtie_tail3 tail3 vdd12 vss tie_level level={tail3}
xtie_tail4 tail4 vdd12 vss tie_level level={tail4}
xtie_trim3 duty_trim3 vdd12 vss sg13g2_tiehi
xtie_trim2 duty_trim2 vdd12 vss sg13g2_tielo
xtie_trim1 duty_trim1 vdd12 vss sg13g2_tielo
xtie_trim0 duty_trim0 vdd12 vss sg13g2_tielo
xtie_ss_en ss_en vdd12 vss sg13g2_tielo
xtie_clk clk_logic vdd12 vss sg13g2_tielo

* The first reference edge comes after the run, so the samplers hold one state through every point.
vref ref_source 0 pulse(0 {vdd} 3n 30p 30p 1.97n 4n)
rref ref_source ref_clk 100

* tune voltage through 1 k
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
  meas tran tfirst when vd=0 rise=1 from=1n
  meas tran tlast when vd=0 rise=9 from=1n
  meas tran vhigh max vd from=1n to=2.5n
  meas tran vlow min vd from=1n to=2.5n
  let n_ok = 0
  foreach m tfirst tlast vhigh vlow
    if length($m) = 1
      let n_ok = n_ok + 1
    end
  end
  if n_ok = 4
    echo "measures_ok 4 of 4"
  else
    echo "measures_failed: $&n_ok of 4 ran"
    quit 1
  end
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
