* Subsampling phase detector: attenuator, samplers, degenerated Gm and pulser
.subckt sspd vdd12 vdd15 vss tank_p tank_n ref_clk ss_en i_gm vtune

* bias from i_gm
xmn0 i_gm i_gm vss vss sg13_lv_nmos w=1u l=1u m=5          ; 10 uA sink, unit of 2 uA for every nmos mirror
xmn1 vbp i_gm vss vss sg13_lv_nmos w=1u l=1u m=5           ; feeds the pmos reference
xmp0 vbp vbp vdd12 vdd12 sg13_lv_pmos w=2u l=1u m=5        ; 10 uA, unit of 2 uA for every pmos mirror
xmp1 vb_in vbp vdd12 vdd12 sg13_lv_pmos w=2u l=1u m=2
xmn2 vb_in vb_in vss vss sg13_lv_nmos w=2u l=0.5u          ; sampler input level, about 0.33 V
xcb vb_in vss cap_cmim w=11.5e-6 l=11.5e-6                 ; quiet node for the attenuator bias
xmp2 vcn vbp vdd12 vdd12 sg13_lv_pmos w=2u l=1u m=1
xmn3 vcn vcn vss vss sg13_lv_nmos w=0.5u l=5u              ; nmos cascode gate, about 0.6 V
xmn4 vcp i_gm vss vss sg13_lv_nmos w=1u l=1u m=1
xmp3 vcp vcp vdd12 vdd12 sg13_lv_pmos w=0.5u l=1.5u        ; pmos cascode gate, about 0.5 V

* attenuators
xca_p tank_p att_p cap_cmim w=4.75e-6 l=4.75e-6            ; 35 fF against the hold cap and about 28 fF of switches and wiring, near 0.4
xca_n tank_n att_n cap_cmim w=4.75e-6 l=4.75e-6
xra_p att_p vb_in vss rppd w=0.5e-6 l=290e-6               ; 150 kohm, a longer one would add its own substrate capacitance
xra_n att_n vb_in vss rppd w=0.5e-6 l=290e-6

* samplers, tracking while track is high
* Every swap of sampler and dummy moves charge between the tank and a capacitor that was last
* connected at another point of the tank cycle, and the tank's frequency then depends on the sampling
* phase. That charge scales with the capacitors and switches, so hold caps, dummies and switches are
* half their first size. The attenuator shrank less, because the switches' own capacitance did not halve.
xms_p att_p track hold_p vss sg13_lv_nmos w=5u l=0.13u ng=2    ; about 240 ohm, 6 ps against the hold cap
xms_n att_n track hold_n vss sg13_lv_nmos w=5u l=0.13u ng=2
xmk_p hold_p track_b hold_p vss sg13_lv_nmos w=2.5u l=0.13u ng=1  ; half-size device takes back the pedestal charge
xmk_n hold_n track_b hold_n vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xch_p hold_p vss cap_cmim w=4.0e-6 l=4.0e-6                ; 25 fF, kT/C of 0.4 mV
xch_n hold_n vss cap_cmim w=4.0e-6 l=4.0e-6

* transfer to the pair in the hold phase
* The pair keeps the previous sample while the samplers track, so it never sees the 8 GHz swing and
* only moves by the change from one sample to the next. The leak devices give the gates a DC path.
xmx_p hold_p xfer gate_p vss sg13_lv_nmos w=2u l=0.13u
xmx_n hold_n xfer gate_n vss sg13_lv_nmos w=2u l=0.13u
xml_p gate_p vb_in vb_in vss sg13_lv_nmos w=0.15u l=2u
xml_n gate_n vb_in vb_in vss sg13_lv_nmos w=0.15u l=2u
xmkx_p gate_p xfer_b gate_p vss sg13_lv_nmos w=1u l=0.13u   ; half-size, keeps the pair's common mode through the tracking half
xmkx_n gate_n xfer_b gate_n vss sg13_lv_nmos w=1u l=0.13u

* dummy samplers in the opposite phase
xmd_p att_p track_b dummy_p vss sg13_lv_nmos w=5u l=0.13u ng=2
xmd_n att_n track_b dummy_n vss sg13_lv_nmos w=5u l=0.13u ng=2
xcd_p dummy_p vss cap_cmim w=4.15e-6 l=4.15e-6             ; 26.5 fF, the hold node with its switches
xcd_n dummy_n vss cap_cmim w=4.15e-6 l=4.15e-6

* clocks
* A switch turns off before its gate's midpoint and on after it, so each capacitor is reconnected
* later in the tank cycle than it was left, and track_b lags track. Both gaps set the charge of a
* swap, so the drivers are sized for fast edges.
xi1 ref_b ref_clk vdd12 vss sg13g2_inv_4
xi2 track ref_b vdd12 vss sg13g2_inv_8
xi3 track_b track vdd12 vss sg13g2_inv_8
xi4 ss_en_b ss_en vdd12 vss sg13g2_inv_1

* transfer, from the sampling edge until ref_clk rises, off before the samplers track again
xi5 xfer ref_clk track ss_en_b vdd12 vss sg13g2_nor3_2
xi6 xfer_b xfer vdd12 vss sg13g2_inv_1

* pulser window
* It opens two small inverters after track_b rises and closes when ref_b falls. Every edge passes
* through inverters, so the window is half a period less a few inverter delays at every corner
* (D near 0.48). The two extra stages make up for the faster sampler drivers.
xi10 open_b track_b vdd12 vss sg13g2_inv_1
xi11 open open_b vdd12 vss sg13g2_inv_1
xi7 window_b open ref_b ss_en vdd12 vss sg13g2_nand3_1
xi8 hold_on window_b vdd12 vss sg13g2_inv_2
xi9 hold_off hold_on vdd12 vss sg13g2_inv_2

* degenerated pmos pair
xmsw tail ss_en_b vdd12 vdd12 sg13_lv_pmos w=8u l=0.13u     ; cuts the tails and the output source while ss_en is low
xmt_p tcas_p vbp tail vdd12 sg13_lv_pmos w=2u l=1u m=10      ; 20 uA
xmt_n tcas_n vbp tail vdd12 sg13_lv_pmos w=2u l=1u m=10
xmtc_p src_p vcp tcas_p vdd12 sg13_lv_pmos w=4u l=0.3u       ; cascodes hold the tails at the output source's drain voltage
xmtc_n src_n vcp tcas_n vdd12 sg13_lv_pmos w=4u l=0.3u
xmi_p drain_p gate_p src_p src_p sg13_lv_pmos w=12u l=0.25u ng=2  ; own wells, 2/gm is about a tenth of the degeneration
xmi_n drain_n gate_n src_n src_n sg13_lv_pmos w=12u l=0.25u ng=2
xrd src_p src_n vss rppd w=0.5e-6 l=203e-6                ; 103 kohm, narrow to keep its distributed RC under 0.1 ns, same width as the filter resistor
xmf_p fcas_p drain_p vss vss sg13_lv_nmos w=4u l=0.25u     ; keeps both pair drains at the same level
xmf_n fcas_n drain_n vss vss sg13_lv_nmos w=4u l=0.25u
xmfc_p drain_p vcn fcas_p vss sg13_lv_nmos w=4u l=0.3u       ; cascoded diodes so that the output mirror sees its own drain voltage
xmfc_n drain_n vcn fcas_n vss sg13_lv_nmos w=4u l=0.3u

* output, 2 I0 less twice the current of the n side
xmo_n casc_n drain_n vss vss sg13_lv_nmos w=4u l=0.25u m=2  ; short for speed, the cascode gives the output resistance
xmc_n out vcn casc_n vss sg13_lv_nmos w=4u l=0.3u m=2      ; small drains, out swings by the follower error at every switch-over
xmo_p casc_p vbp tail vdd12 sg13_lv_pmos w=2u l=1u m=20    ; 40 uA, on the same switch as the tails
xmc_p out vcp casc_p vdd12 sg13_lv_pmos w=4u l=0.3u m=2

* pulser, out goes to vtune in the hold phase and to the dummy node otherwise
xmv_n out hold_on vtune vss sg13_lv_nmos w=1u l=0.13u
xmv_p out hold_off vtune vdd12 sg13_lv_pmos w=2u l=0.13u
xmq_n out hold_off quiet vss sg13_lv_nmos w=1u l=0.13u
xmq_p out hold_on quiet vdd12 sg13_lv_pmos w=2u l=0.13u

* follower that keeps the dummy node at vtune
xmft follow_tail i_gm vss vss sg13_lv_nmos w=1u l=1u m=30  ; 60 uA, low output resistance, so out hardly moves at the switch-over
xmfa follow_a vtune follow_tail vss sg13_lv_nmos w=24u l=0.5u  ; nmos input, low threshold reaches 0.3 V
xmfb quiet quiet follow_tail vss sg13_lv_nmos w=24u l=0.5u
xmla follow_a follow_a vdd12 vdd12 sg13_lv_pmos w=12u l=1u
xmlb quiet follow_a vdd12 vdd12 sg13_lv_pmos w=12u l=1u
xcq quiet vss cap_cmim w=11.5e-6 l=11.5e-6                 ; 200 fF takes the switching steps
.ends sspd
