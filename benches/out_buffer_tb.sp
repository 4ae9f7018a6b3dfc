* out_buffer design deck: tank drive, converter load, swing, duty, power, input capacitance
* Run with make decks, or from a folder that holds the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b out_buffer_tb.sp
* The kit's .spiceinit finds these files through $PDK_ROOT and $PDK. Other corners swap the sections, supplies and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param code=8 swing=0.45
.param vdd_osc=1.5 vdd_logic=1.2

.include ../spice/ptat_bias.sp
.include ../spice/out_buffer.sp
.include ../spice/conv_load.sp

* supply
vdd vdd15 0 {vdd_osc}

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
xl_amp i_amp i_amp 0 0 sg13_lv_nmos w=2u l=0.5u

* tank drive, 8 GHz, 25 ohm source on each side
vtp src_p 0 dc 1.5 ac 1 sin(1.5 {swing} 8e9 0 0 0)
vtn src_n 0 dc 1.5 ac 1 180 sin(1.5 {swing} 8e9 0 0 180)
rtp src_p tank_p 25
rtn src_n tank_n 25

* trim code through 1.2 V CMOS levels with 200 ohm source
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vt3 t3 0 {b3*vdd_logic}
vt2 t2 0 {b2*vdd_logic}
vt1 t1 0 {b1*vdd_logic}
vt0 t0 0 {b0*vdd_logic}
rt3 t3 duty_trim3 200
rt2 t2 duty_trim2 200
rt1 t1 duty_trim1 200
rt0 t0 duty_trim0 200

xbuf vdd15 0 tank_p tank_n i_buf duty_trim3 duty_trim2 duty_trim1 duty_trim0 clk_out_p clk_out_n out_buffer
xload clk_out_p clk_out_n 0 conv_load

.option method=trap
.control
set num_threads=1
option noinit

* input capacitance at the bias point, differential drive
ac lin 3 7e9 9e9
let cin_p = imag((v(src_p) - v(tank_p)) / 25 / v(tank_p)) / (2*pi*frequency)
let cin_n = imag((v(src_n) - v(tank_n)) / 25 / v(tank_n)) / (2*pi*frequency)
print cin_p cin_n

tran 0.5p 6n 0 1p
let diff = v(clk_out_p) - v(clk_out_n)
meas tran vmax max diff from=4n to=6n
meas tran vmin min diff from=4n to=6n
let vpp = vmax - vmin
meas tran tr1 when diff=0 rise=33
meas tran tr2 when diff=0 rise=41
meas tran tf1 when diff=0 fall=33
let n_ok = 0
foreach m vmax vmin tr1 tr2 tf1
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 5
  echo "measures_ok 5 of 5"
else
  echo "measures_failed: $&n_ok of 5 ran"
  quit 1
end
let period = (tr2 - tr1) / 8
let high = tf1 - tr1
if high < 0
  let high = high + period
end
if high > period
  let high = high - period
end
let duty = high / period * 100

* large-signal input capacitance from the fundamental of the tank current
let ph = 2*pi*8e9*time
let ip = (v(src_p) - v(tank_p)) / 25
let vp = v(tank_p) - 1.5
let ipc = ip * cos(ph)
let ips = ip * sin(ph)
let vpc = vp * cos(ph)
let vps = vp * sin(ph)
meas tran aic avg ipc from=4n to=6n
meas tran ais avg ips from=4n to=6n
meas tran avc avg vpc from=4n to=6n
meas tran avs avg vps from=4n to=6n
let cin_tran = (aic*avs - ais*avc) / (avc*avc + avs*avs) / (2*pi*8e9)

* collector-emitter voltage of every HBT
let vce1p = v(xbuf.mid_n) - v(xbuf.emit1)
let vce1n = v(xbuf.mid_p) - v(xbuf.emit1)
let vce2p = v(clk_out_n) - v(xbuf.emit2)
let vce2n = v(clk_out_p) - v(xbuf.emit2)
meas tran vce1p_max max vce1p from=1n to=6n
meas tran vce1n_max max vce1n from=1n to=6n
meas tran vce2p_max max vce2p from=1n to=6n
meas tran vce2n_max max vce2n from=1n to=6n

meas tran ivdd avg i(vdd) from=4n to=6n
meas tran vsup avg v(vdd15) from=4n to=6n
let pwr = -ivdd * vsup
meas tran vibuf avg v(i_buf) from=4n to=6n
let n_ok = 0
foreach m aic ais avc avs vce1p_max vce1n_max vce2p_max vce2n_max ivdd vsup vibuf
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
print vpp period duty pwr vibuf cin_tran vce1p_max vce1n_max vce2p_max vce2n_max
.endc
.end
