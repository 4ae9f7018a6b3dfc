* Tank amplitude detector with replica follower and clocked comparator
.subckt amp_detect vdd12 vdd15 vss tank_p tank_n clk_logic i_amp v_amp amp_high

* bias mirrors from i_amp, long l for matching
xmref i_amp i_amp vss vss sg13_lv_nmos w=8u l=4u ng=2 $ 20 uA
xmsd det i_amp vss vss sg13_lv_nmos w=4u l=4u ng=1 $ 10 uA, both peak followers
xmtl tail_ota i_amp vss vss sg13_lv_nmos w=2u l=4u ng=1 $ 5 uA OTA tail
xmpb pbias i_amp vss vss sg13_lv_nmos w=4u l=4u ng=1 $ 10 uA into the PMOS reference
xmpd pbias pbias vdd15 vdd15 sg13_lv_pmos w=2u l=1u ng=1 $ PMOS reference, 10 uA
xmpa shift_amp pbias vdd15 vdd15 sg13_lv_pmos w=2u l=4u ng=1 $ 2.5 uA level shift, long for matching
xmpf shift_fb pbias vdd15 vdd15 sg13_lv_pmos w=2u l=4u ng=1 $ 2.5 uA level shift, long for matching

* The replica runs at 3.3 times the followers' total current over the same number of devices.
* Its extra V_BE cancels the temperature drift of the detector's shortfall from the true peak.
xmsr rep i_amp vss vss sg13_lv_nmos w=13.2u l=4u ng=2 $ 33 uA

* threshold string, I = v_amp / R_v, so the base offset I * R_t is a resistor ratio times v_amp
xmpass ref_rep gate_pass vdd15 vdd15 sg13_lv_pmos w=8u l=2u ng=2 $ 10 uA at the OTA load density
xrt ref_rep ref_det vss rppd w=0.5e-6 l=21.6e-6 $ R_t, sets the trip amplitude
xrm ref_det fb vss rppd w=0.5e-6 l=128e-6 $ places ref_det near 1.12 V
xrv fb vss vss rppd w=0.5e-6 l=86e-6 $ R_v, 45 kOhm for 10 uA
xcbd ref_det vss cap_cmim w=10e-6 l=10e-6 $ 150 fF bypass

* level shift, then OTA that forces fb to v_amp
* The pass device runs at the load's current density, so the OTA output sits at its
* balanced level at every corner and the systematic offset stays small.
xmla vss v_amp shift_amp shift_amp sg13_lv_pmos w=8u l=1u ng=4 $ lifts 0.45 V by one V_SG, area for matching
xmlf vss fb shift_fb shift_fb sg13_lv_pmos w=8u l=1u ng=4 $ matches xmla
xmo1 load_ota shift_fb tail_ota vss sg13_lv_nmos w=8u l=2u ng=4 $ weak inversion, area for matching
xmo2 gate_pass shift_amp tail_ota vss sg13_lv_nmos w=8u l=2u ng=4 $ weak inversion, area for matching
xmo3 load_ota load_ota vdd15 vdd15 sg13_lv_pmos w=4u l=4u ng=2 $ long l for gain and matching
xmo4 gate_pass load_ota vdd15 vdd15 sg13_lv_pmos w=4u l=4u ng=2 $ long l for gain and matching
xcc gate_pass ref_rep cap_cmim w=20e-6 l=20e-6 $ 600 fF Miller compensation

* tank coupling, about 0.28 of the tank swing reaches the bases
* The base node also carries about 9 fF of the two followers and the bias resistor, which follows
* the HBT corner and not the cmim corner, so the cmim pair is large beside it.
xccp tank_p bp cap_cmim w=3.5e-6 l=3.5e-6 $ 18 fF
xccn tank_n bn cap_cmim w=3.5e-6 l=3.5e-6 $ 18 fF
xcsp bp vss cap_cmim w=5e-6 l=5e-6 $ 37 fF
xcsn bn vss cap_cmim w=5e-6 l=5e-6 $ 37 fF
xrbp bp ref_det vss rppd w=0.5e-6 l=40e-6 $ 21 kOhm, high-pass near 0.12 GHz
xrbn bn ref_det vss rppd w=0.5e-6 l=40e-6 $ 21 kOhm, high-pass near 0.12 GHz

* The running tank's common mode carries a second harmonic of about 0.3 Vpp that dips near each
* crest, so a follower on one node alone reads the crest low. The hold capacitor sits on a tap with
* about the bases' common-mode ratio, so the held voltage rides the common mode and keeps only the
* differential peak.
xcmp tank_p cm cap_cmim w=2.5e-6 l=2.5e-6 $ about 9 fF, half of the coupling pair
xcmn tank_n cm cap_cmim w=2.5e-6 l=2.5e-6 $ about 9 fF
xcsm cm vss cap_cmim w=5e-6 l=5e-6 $ 37 fF, sized so the trip on the tank sits near the clean-sine trip
xrbm cm vss vss rppd w=0.5e-6 l=20e-6 $ 10.5 kOhm to ground, so the hold charge never reaches the threshold string

* peak followers and replica, two and four devices because every HBT carries its own area error
xqp1 vdd15 bp det vss npn13G2 Nx=1
xqp2 vdd15 bp det vss npn13G2 Nx=1
xqn1 vdd15 bn det vss npn13G2 Nx=1
xqn2 vdd15 bn det vss npn13G2 Nx=1
xqr1 vdd15 base_rep rep vss npn13G2 Nx=1
xqr2 vdd15 base_rep rep vss npn13G2 Nx=1
xqr3 vdd15 base_rep rep vss npn13G2 Nx=1
xqr4 vdd15 base_rep rep vss npn13G2 Nx=1
xrbr ref_rep base_rep vss rppd w=0.5e-6 l=10e-6 $ base-current drop close to the followers'
xchd det cm cap_cmim w=10e-6 l=10e-6 $ 150 fF hold, droop about 65 mV/ns
xchr rep vss cap_cmim w=10e-6 l=10e-6 $ matches the hold capacitor

* The hold node rides the tap's common mode, so a low-pass keeps that ripple off the preamp.
xrfd det det_f vss rppd w=0.5e-6 l=10e-6 $ 5 kOhm, with the preamp gate near 0.6 ns
xrfr rep rep_f vss rppd w=0.5e-6 l=10e-6 $ same delay on the replica side

* preamp, keeps latch kickback off the hold node
xmpt tail_pre pbias vdd15 vdd15 sg13_lv_pmos w=3u l=1u ng=1 $ 15 uA
xmp1 pre_det det_f tail_pre tail_pre sg13_lv_pmos w=8u l=2u ng=4 $ 16 um2 for low offset
xmp2 pre_rep rep_f tail_pre tail_pre sg13_lv_pmos w=8u l=2u ng=4 $ 16 um2 for low offset
xrl1 pre_det vss vss rppd w=0.5e-6 l=190e-6 $ 100 kOhm, output near 0.75 V
xrl2 pre_rep vss vss rppd w=0.5e-6 l=190e-6 $ 100 kOhm, output near 0.75 V

* clocked comparator, evaluates while clk_logic is high
xmct tail_cmp clk_logic vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ tail switch
xmc1 x1 pre_rep tail_cmp vss sg13_lv_nmos w=2u l=0.3u ng=1 $ input pair, offset divided by preamp gain
xmc2 x2 pre_det tail_cmp vss sg13_lv_nmos w=2u l=0.3u ng=1 $ input pair, offset divided by preamp gain
xmc3 o1 o2 x1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ latch
xmc4 o2 o1 x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ latch
xmc5 o1 o2 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 $ latch
xmc6 o2 o1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 $ latch
xmr1 o1 clk_logic vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1 $ reset
xmr2 o2 clk_logic vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1 $ reset
xmr3 x1 clk_logic vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1 $ reset
xmr4 x2 clk_logic vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1 $ reset

* Inverters give both latch outputs the same load whatever the held state, to avoid hysteresis.
xinv1 set_high o1 vdd12 vss sg13g2_inv_1
xinv2 set_low o2 vdd12 vss sg13g2_inv_1

* hold the decision until the next rising edge
xlat1 low set_high high vdd12 vss sg13g2_nor2_1
xlat2 high set_low low vdd12 vss sg13g2_nor2_1
xbuf amp_high high vdd12 vss sg13g2_buf_1
ccw_amp_high amp_high vss 10f
.ends amp_detect
