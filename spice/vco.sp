* LC oscillator: npn13G2 cross-coupled pair, switched-capacitor bank, MOS varactor and tail DAC
.subckt vco vdd15 vss tank_p tank_n vtune band4 band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 i_vco v_varbias

* cross-coupled pair
xq_p tank_p base_p tail vss npn13G2 Nx=4                 ; 1.3 mA per emitter at the top code, near peak fT
xq_n tank_n base_n tail vss npn13G2 Nx=4
xcc_p tank_n base_p cap_cmim w=10e-6 l=10e-6              ; 150 fF passes about 0.75 of the swing to the base
xcc_n tank_p base_n cap_cmim w=10e-6 l=10e-6
xrb_p base_p vbase vss rppd w=0.5e-6 l=3.8e-6             ; 2 k keeps the base-current drop under 50 mV at the top code
xrb_n base_n vbase vss rppd w=0.5e-6 l=3.8e-6

* base bias, 0.87 of vdd15
xrbias_top vdd15 vbase vss rppd w=0.5e-6 l=13e-6          ; 52 k in all, 29 uA
xrbias_bot vbase vss vss rppd w=0.5e-6 l=87e-6

* tank
xrsh tank_p tank_n vss rppd w=1e-6 l=6.3e-6               ; 1.7 k lowers the swing per milliampere, so the trim lands near mid code
xcfix tank_p tank_n cap_cmim w=12.225e-6 l=12.225e-6        ; about 224 fF, sets where 8 GHz falls on each corner's chosen band

* varactor
xcv_p tank_p vgate_p cap_cmim w=16e-6 l=16e-6             ; 380 fF, nine times the varactor's largest value
xcv_n tank_n vgate_n cap_cmim w=16e-6 l=16e-6
xrv_p vgate_p v_varbias vss rppd w=0.5e-6 l=38e-6         ; 20 k, DC path only
xrv_n vgate_n v_varbias vss rppd w=0.5e-6 l=38e-6
xmv_p vtune vgate_p vtune vss sg13_lv_nmos w=4.9u l=0.5u ng=5 rfmode=1  ; length of the v_varbias replica so that the thresholds track, width sets Kvco
xmv_n vtune vgate_n vtune vss sg13_lv_nmos w=4.9u l=0.5u ng=5 rfmode=1

* band bank
* Bit n is 2^n copies of one cell (capacitors, switch and pull-down), so that the parasitics
* scale with the bit and the weights stay binary at every corner. A bit that is off is pulled
* to vdd15 so that its switch is reverse-biased. The pull-up is one per bit, because one per
* cell would hang 31 of them on an all-off bank and cut the swing by about 9%.
xcb0_p tank_p bank0_p cap_cmim w=4e-6 l=1.99e-6 m=1            ; 12 fF a cell
xcb0_n tank_n bank0_n cap_cmim w=4e-6 l=1.99e-6 m=1
xms0 bank0_p band0 bank0_n vss sg13_lv_nmos w=4.2u l=0.13u ng=2 m=1  ; Q of the cell about 20
xmd0_p bank0_p band0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1     ; holds an on bit at 0 V against the pull-up
xmd0_n bank0_n band0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xmu0_p bank0_p band0 vdd15 vdd15 sg13_lv_pmos w=0.15u l=1u  ; about 200 k, too weak to load the tank
xmu0_n bank0_n band0 vdd15 vdd15 sg13_lv_pmos w=0.15u l=1u

xcb1_p tank_p bank1_p cap_cmim w=4e-6 l=1.99e-6 m=2
xcb1_n tank_n bank1_n cap_cmim w=4e-6 l=1.99e-6 m=2
xms1 bank1_p band1 bank1_n vss sg13_lv_nmos w=4.2u l=0.13u ng=2 m=2
xmd1_p bank1_p band1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xmd1_n bank1_n band1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xmu1_p bank1_p band1 vdd15 vdd15 sg13_lv_pmos w=0.15u l=1u
xmu1_n bank1_n band1 vdd15 vdd15 sg13_lv_pmos w=0.15u l=1u

xcb2_p tank_p bank2_p cap_cmim w=4e-6 l=1.99e-6 m=4
xcb2_n tank_n bank2_n cap_cmim w=4e-6 l=1.99e-6 m=4
xms2 bank2_p band2 bank2_n vss sg13_lv_nmos w=4.2u l=0.13u ng=2 m=4
xmd2_p bank2_p band2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xmd2_n bank2_n band2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xmu2_p bank2_p band2 vdd15 vdd15 sg13_lv_pmos w=0.15u l=1u
xmu2_n bank2_n band2 vdd15 vdd15 sg13_lv_pmos w=0.15u l=1u

xcb3_p tank_p bank3_p cap_cmim w=4e-6 l=1.99e-6 m=8
xcb3_n tank_n bank3_n cap_cmim w=4e-6 l=1.99e-6 m=8
xms3 bank3_p band3 bank3_n vss sg13_lv_nmos w=4.2u l=0.13u ng=2 m=8
xmd3_p bank3_p band3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xmd3_n bank3_n band3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xmu3_p bank3_p band3 vdd15 vdd15 sg13_lv_pmos w=0.15u l=1u
xmu3_n bank3_n band3 vdd15 vdd15 sg13_lv_pmos w=0.15u l=1u

xcb4_p tank_p bank4_p cap_cmim w=4e-6 l=1.99e-6 m=16
xcb4_n tank_n bank4_n cap_cmim w=4e-6 l=1.99e-6 m=16
xms4 bank4_p band4 bank4_n vss sg13_lv_nmos w=4.2u l=0.13u ng=2 m=16
xmd4_p bank4_p band4 vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
xmd4_n bank4_n band4 vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
xmu4_p bank4_p band4 vdd15 vdd15 sg13_lv_pmos w=0.15u l=1u
xmu4_n bank4_n band4 vdd15 vdd15 sg13_lv_pmos w=0.15u l=1u

* tail DAC, 1.5 mA + code x 0.125 mA
xmref i_vco i_vco vss vss sg13_lv_nmos w=4u l=1u ng=2 m=8     ; 25 uA per unit from 200 uA, i_vco near 0.45 V, long for flicker noise
xmfix tail i_vco vss vss sg13_lv_nmos w=4u l=1u ng=2 m=60     ; 1.5 mA
xmt0 dac0 i_vco vss vss sg13_lv_nmos w=4u l=1u ng=2 m=5       ; 0.125 mA
xmt1 dac1 i_vco vss vss sg13_lv_nmos w=4u l=1u ng=2 m=10
xmt2 dac2 i_vco vss vss sg13_lv_nmos w=4u l=1u ng=2 m=20
xmt3 dac3 i_vco vss vss sg13_lv_nmos w=4u l=1u ng=2 m=40
xmt4 dac4 i_vco vss vss sg13_lv_nmos w=4u l=1u ng=2 m=80
xmts0 tail tail0 dac0 vss sg13_lv_nmos w=2u l=0.13u           ; width scales with the bit current
xmts1 tail tail1 dac1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmts2 tail tail2 dac2 vss sg13_lv_nmos w=8u l=0.13u ng=4
xmts3 tail tail3 dac3 vss sg13_lv_nmos w=16u l=0.13u ng=8
xmts4 tail tail4 dac4 vss sg13_lv_nmos w=32u l=0.13u ng=16

* estimated wire load
ccw_tank_p tank_p vss 20f
ccw_tank_n tank_n vss 20f
.ends vco
