* pfd_dz design deck: a few phase errors on each side of both zones, with the pump and catch flops as loads
* Run with make decks, or from a folder that holds the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b pfd_dz_tb.sp
* The kit's .spiceinit finds these files through $PDK_ROOT and $PDK. Other corners swap the sections, supplies and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/ptat_bias.sp
.include ../spice/pfd_dz.sp
.include ../spice/charge_pump.sp
.param vdd=1.2 vdd_osc=1.5
.temp 27
.option method=trap

vdd vdd12 0 {vdd}
vdd15 vdd15 0 {vdd_osc}

* ref_clk falls every 4 ns from 2 ns on; fdiv rises 0, 0, then 175, 200, -175, -200 ps after it
* (narrow zone), and 475, 525, -475, -525 ps after it (wide zone, dz_wide high from 25 ns).
* Edges are 50 ps from 0 to 100 %, 40 ps from 10 to 90 %.
vref ref_src 0 pulse({vdd} 0 1.975n 50p 50p 1.95n 4n)
rref ref_src ref_clk 100
vdiv div_src 0 pwl(0 0 1.975n 0 2.025n {vdd} 3.975n {vdd} 4.025n 0
+ 5.975n 0 6.025n {vdd} 7.975n {vdd} 8.025n 0
+ 10.15n 0 10.2n {vdd} 12.15n {vdd} 12.2n 0
+ 14.175n 0 14.225n {vdd} 16.175n {vdd} 16.225n 0
+ 17.8n 0 17.85n {vdd} 19.8n {vdd} 19.85n 0
+ 21.775n 0 21.825n {vdd} 23.775n {vdd} 23.825n 0
+ 26.45n 0 26.5n {vdd} 28.45n {vdd} 28.5n 0
+ 30.5n 0 30.55n {vdd} 32.5n {vdd} 32.55n 0
+ 33.5n 0 33.55n {vdd} 35.5n {vdd} 35.55n 0
+ 37.45n 0 37.5n {vdd} 39.45n {vdd} 39.5n 0)
rdiv div_src fdiv 100
vwide wide_src 0 pwl(0 0 25n 0 25.05n {vdd})
rwide wide_src dz_wide 100
xdut vdd12 0 ref_clk fdiv dz_wide up dn pfd_dz

* loads: the pump with its bias and a filter capacitor, and the logic's catch flops
xpump vdd12 0 up dn vdd12 i_cp vtune charge_pump
xfilter vtune 0 cap_cmim w=30e-6 l=30e-6
.ic v(vtune)=0.6
xcu cu cub up vdd12 vdd12 vdd12 0 sg13g2_dfrbp_1
xcd cd cdb dn vdd12 vdd12 vdd12 0 sg13g2_dfrbp_1

* bias from ptat_bias; outputs that no block here takes go into mirror-input loads. The bias core
* gets no starting guesses here, because with this deck's .ic they stopped its operating point at tt.
xbias vdd15 0 i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
xl_vco i_vco i_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div0 i_div0 i_div0 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div1 i_div1 i_div1 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=0.5u
xl_gm i_gm i_gm 0 0 sg13_lv_nmos w=2u l=0.5u
xl_slc i_slc i_slc 0 0 sg13_lv_nmos w=2u l=0.5u
xl_buf i_buf i_buf 0 0 sg13_lv_nmos w=2u l=0.5u
xl_amp i_amp i_amp 0 0 sg13_lv_nmos w=2u l=0.5u

.control
set num_threads=1
tran 5p 42n 0 20p
* one cycle each: 0 ps twice, narrow 175, 200, -175, -200, wide 475, 525, -475, -525
* each window runs from 1 ns before its ref_clk edge to 3 ns after it; the first cycle only warms up
meas tran up_narrow_175 integ v(up) from=9n to=13n
meas tran up_narrow_200 integ v(up) from=13n to=17n
meas tran dn_narrow_175 integ v(dn) from=17n to=21n
meas tran dn_narrow_200 integ v(dn) from=21n to=25n
meas tran up_wide_475 integ v(up) from=25n to=29n
meas tran up_wide_525 integ v(up) from=29n to=33n
meas tran dn_wide_475 integ v(dn) from=33n to=37n
meas tran dn_wide_525 integ v(dn) from=37n to=41n
meas tran up_zero integ v(up) from=5n to=9n
meas tran dn_zero integ v(dn) from=5n to=9n
let n_ok = 0
foreach m up_narrow_175 up_narrow_200 dn_narrow_175 dn_narrow_200 up_wide_475 up_wide_525 dn_wide_475 dn_wide_525 up_zero dn_zero
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 10
  echo "measures_ok 10 of 10"
else
  echo "measures_failed: $&n_ok of 10 ran"
  quit 1
end
* pulse area in V ps, divide by 1.2 V for the width; zero means no pulse in that cycle
let scale = 1e12
print up_narrow_175*scale up_narrow_200*scale dn_narrow_175*scale dn_narrow_200*scale
print up_wide_475*scale up_wide_525*scale dn_wide_475*scale dn_wide_525*scale
print up_zero*scale dn_zero*scale
.endc
.end
