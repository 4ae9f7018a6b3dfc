* Subsampling phase detector: attenuator, emitter followers, samplers on the Gm gates, degenerated Gm, pulsed output
.subckt sspd vdd12 vdd15 vss tank_p tank_n ref_clk ss_en i_gm vtune

* bias from i_gm
* ss_en low turns off every current but the i_gm diode's. With the followers and the Gm biased,
* the tuning deck (ss_en low, ref_clk low at its operating point) found no operating point at most bands.
xmn0 i_gm i_gm vss vss sg13_lv_nmos w=1u l=1u m=5            ; 10 uA, unit of 2 uA for every nmos mirror of i_gm
xmn1 vbp i_gm en1 vss sg13_lv_nmos w=1u l=1u m=5             ; feeds the pmos reference
xmen1 en1 ss_en vss vss sg13_lv_nmos w=4u l=0.13u              ; enable, wide so it drops a few mV
xmp0 vbp vbp vdd12 vdd12 sg13_lv_pmos w=4u l=2u m=10         ; 10 uA, long unit of 1 uA shared by the tails and the output source
xmp2 vcn vbp vdd12 vdd12 sg13_lv_pmos w=4u l=2u m=80         ; 80 uA, the switch drivers draw about 10 uA from vcn
xmn3 vcn vcn vss vss sg13_lv_nmos w=4u l=0.3u              ; narrow diode, about 0.15 V across the output mirror
xcvcn vcn vss cap_cmim w=25e-6 l=25e-6                       ; 1 pF, the drivers take about 14 fC at each edge

* follower level, a replica of the follower on an nmos diode
xmn5 vrp i_gm en5 vss sg13_lv_nmos w=1u l=1u m=10              ; 20 uA, enough to hold vbb against the base currents
xmen5 en5 ss_en vss vss sg13_lv_nmos w=4u l=0.13u              ; enable
xmp4 vrp vrp vdd15 vdd15 sg13_lv_pmos w=4u l=1u m=2            ; diode on vdd15, the replica sits near 1.25 V
xmp5 vbb vrp vdd15 vdd15 sg13_lv_pmos w=4u l=1u m=2          ; 20 uA into the replica
xqr vbb vbb level vss npn13G2 Nx=1                           ; base sits one Vbe above the level
xmn6 level level vss vss sg13_lv_nmos w=1.5u l=0.5u            ; about 0.5 V, the followers sit near 0.4 V
xcvbb vbb vss cap_cmim w=10e-6 l=10e-6                         ; 150 fF, AC ground for the base resistors

* attenuators, about 0.41 of the tank swing at the bases
xca_p tank_p att_p cap_cmim w=4.8e-6 l=4.8e-6                ; 36 fF, about 22 fF on the tank in series with the rest
xca_n tank_n att_n cap_cmim w=4.8e-6 l=4.8e-6
xcb_p att_p vss cap_cmim w=5.3e-6 l=5.3e-6                   ; 44 fF, with the base and wiring near 52 fF
xcb_n att_n vss cap_cmim w=5.3e-6 l=5.3e-6
xrb_p att_p vbb vss rppd w=0.5e-6 l=19e-6                    ; 10 kohm, 0.8 ns with the attenuator, so every period starts settled
xrb_n att_n vbb vss rppd w=0.5e-6 l=19e-6

* emitter followers
* The emitters sink through rppd, so the follower current follows i_gm through the replica's level.
xqf_p vdd15 att_p fol_p vss npn13G2 Nx=1                       ; smallest device, fT above 200 GHz at 0.45 mA
xqf_n vdd15 att_n fol_n vss npn13G2 Nx=1
xre_p fol_p ene_p vss rppd w=2e-6 l=6.5e-6                   ; about 0.9 kohm, 0.45 mA at the follower level
xmene_p ene_p ss_en vss vss sg13_lv_nmos w=10u l=0.13u ng=2    ; enable, about 50 ohm in series with the load
xre_n fol_n ene_n vss rppd w=2e-6 l=6.5e-6
xmene_n ene_n ss_en vss vss sg13_lv_nmos w=10u l=0.13u ng=2    ; enable

* samplers onto the pair's gates, tracking while track is high
xms_p fol_p track gate_p vss sg13_lv_nmos w=10u l=0.13u ng=4    ; about 200 ohm at slow, so the held swing hardly moves with the corner
xms_n fol_n track gate_n vss sg13_lv_nmos w=10u l=0.13u ng=4
xmk_p gate_p track_b gate_p vss sg13_lv_nmos w=5u l=0.13u ng=2       ; half-size, takes back the pedestal charge
xmk_n gate_n track_b gate_n vss sg13_lv_nmos w=5u l=0.13u ng=2 ; half-size, takes back the pedestal charge
xch_p gate_p vss cap_cmim w=1.8e-6 l=1.8e-6                    ; 5 fF beside about 8 fF of gate
xch_n gate_n vss cap_cmim w=1.8e-6 l=1.8e-6

* leaks, so a hold node never floats at an operating point found with ref_clk low
xml_p gate_p fol_p fol_p vss sg13_lv_nmos w=0.15u l=4u         ; off at zero gate drive, its droop over a hold is far below 0.1 mV
xml_n gate_n fol_n fol_n vss sg13_lv_nmos w=0.15u l=4u

* dummies in the opposite phase, so the followers always drive one hold node
xmd_p fol_p track_b dummy_p vss sg13_lv_nmos w=10u l=0.13u ng=4 ; same switch as the sampler
xmd_n fol_n track_b dummy_n vss sg13_lv_nmos w=10u l=0.13u ng=4
xmkd_p dummy_p track dummy_p vss sg13_lv_nmos w=5u l=0.13u ng=2 ; same pedestal device as the sampler's
xmkd_n dummy_n track dummy_n vss sg13_lv_nmos w=5u l=0.13u ng=2
xcd_p dummy_p vss cap_cmim w=3.1e-6 l=3.1e-6                   ; 15 fF, the hold node's gate and capacitor
xcd_n dummy_n vss cap_cmim w=3.1e-6 l=3.1e-6
xmld_p dummy_p fol_p fol_p vss sg13_lv_nmos w=0.15u l=4u       ; same leak as the hold node
xmld_n dummy_n fol_n fol_n vss sg13_lv_nmos w=0.15u l=4u

* complementary sampler clocks
* track goes through a pass gate and track_b through an inverter of the same delay, and the weak
* cross-coupled pair pulls the two middle nodes into step, so sampler and dummy swap together.
xi1 ref_b ref_clk vdd12 vss sg13g2_inv_4                       ; input buffer, a light load on the slicer
xmi2_n mid_a ref_b vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4   ; inv_4 nmos, sets the fall of mid_a
xmi2_p mid_a ref_b vdd12 vdd12 sg13_lv_pmos w=7.5u l=0.13u ng=8     ; strong rise, so that track_b falls as track rises
xmg_n ref_b vdd12 mid_b vss sg13_lv_nmos w=3u l=0.13u          ; pass gate, twice as wide as the first try to keep up with mid_a
xmg_p ref_b vss mid_b vdd12 sg13_lv_pmos w=6u l=0.13u
xi3 mid_a mid_b vdd12 vss sg13g2_inv_1                         ; weak keeper pair pulls mid_a and mid_b into step
xi4 mid_b mid_a vdd12 vss sg13g2_inv_1
xi5 track mid_b vdd12 vss sg13g2_inv_8                         ; drives the samplers' 20 um of gate and the dummies' pedestal devices
xi6 track_b mid_a vdd12 vss sg13g2_inv_8                       ; same load as track

* pulser window, from track_b rising until ref_b falls, so it closes before the samplers track again
* The opening edge goes through an RC of rppd and cap_cmim and two small inverters, which set D near
* 0.48 at tt.
xrw track_b open_rc vss rppd w=0.5e-6 l=7e-6                   ; about 3.5 kohm
xcw open_rc vss cap_cmim w=3.1e-6 l=3.1e-6                     ; 15 fF
xi7 open_a open_rc vdd12 vss sg13g2_inv_1                      ; squares the RC edge
xi8 open open_a vdd12 vss sg13g2_inv_1
xmw1 open_b open wn1 vss sg13_lv_nmos w=3u l=0.13u             ; 3 um stack, so the window opens soon after the sample at slow
xmw2 wn1 ref_b wn2 vss sg13_lv_nmos w=3u l=0.13u
xmw3 wn2 ss_en vss vss sg13_lv_nmos w=3u l=0.13u
xmw4 open_b open vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u       ; pull-ups need not be fast, the window closes on ref_b's fall through the stack
xmw5 open_b ref_b vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u
xmw6 open_b ss_en vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u
xi10 window open_b vdd12 vss sg13g2_inv_4                      ; drives the two driver pairs and xi11
xi11 window_b window vdd12 vss sg13g2_inv_4

* output switch drivers
* Each on level is vcn, passed by a transmission gate: an nmos alone stops a threshold below its
* gate and, at slow, below vcn.
xmdn1_u gn_on window vcn vss sg13_lv_nmos w=6u l=0.13u         ; passes vcn while the gate is low
xmdn1_v gn_on window_b vcn vcn sg13_lv_pmos w=12u l=0.13u      ; well at vcn, completes the rise to vcn at slow
xmdn1_d gn_on window_b vss vss sg13_lv_nmos w=2u l=0.13u       ; pulls the cascode gate to vss within about 20 ps
xmdn2_u gn_off window_b vcn vss sg13_lv_nmos w=6u l=0.13u
xmdn2_v gn_off window vcn vcn sg13_lv_pmos w=12u l=0.13u
xmdn2_d gn_off window vss vss sg13_lv_nmos w=2u l=0.13u

* degenerated pmos pair
xmt_p src_p vbp vdd12 vdd12 sg13_lv_pmos w=4u l=2u ng=2 m=10         ; 10 uA, long so the tails stay saturated and stiff at slow
xmt_n src_n vbp vdd12 vdd12 sg13_lv_pmos w=4u l=2u ng=2 m=10
xmi_p drain_p gate_p src_p src_p sg13_lv_pmos w=4u l=0.25u ng=2  ; own wells, about 8 fF of gate, 2/gm near a fifth of the degeneration
xmi_n drain_n gate_n src_n src_n sg13_lv_pmos w=4u l=0.25u ng=2
xrd src_p src_n vss rppd w=0.5e-6 l=84e-6                       ; 42 kohm, same width as the filter resistor
xmf_p fcas_p drain_p vss vss sg13_lv_nmos w=6u l=0.5u          ; matches the output side's diode
xmf_n fcas_n drain_n vss vss sg13_lv_nmos w=6u l=0.5u          ; gm near 0.3 mS, 0.1 ns with its mirror
xmfc_p drain_p vcn fcas_p vss sg13_lv_nmos w=6u l=0.5u         ; cascoded diodes, so the mirror sees its output's drain voltage
xmfc_n drain_n vcn fcas_n vss sg13_lv_nmos w=6u l=0.5u

* output
* The long pmos source feeds vtune all the time. In the window the n side's drain current sinks it,
* outside the window a fixed copy of the tail current does, so the sum is zero while the samplers
* track. Each nmos branch sits under a pair of cascodes, one to vtune and one to vdd12, with the
* same on level, so the node below them never moves and no switch ever connects vtune to another node.
xmo_p vtune vbp vdd12 vdd12 sg13_lv_pmos w=8u l=4u m=10          ; 10 uA, the one long device on the top rail
xmo_n nsh drain_n vss vss sg13_lv_nmos w=6u l=0.5u               ; 1:1 mirror of the n side
xmsn_on vtune gn_on nsh vss sg13_lv_nmos w=6u l=0.5u               ; cascode gain near 40 holds nsh within 15 mV over the tune window
xmsn_off vdd12 gn_off nsh vss sg13_lv_nmos w=6u l=0.5u
xmr_p rtop vbp vdd12 vdd12 sg13_lv_pmos w=8u l=4u m=10           ; reference copy of the output source
xmrc rtop vcn rbot vss sg13_lv_nmos w=6u l=0.5u                ; same cascode as the signal side
xmrd rbot rtop vss vss sg13_lv_nmos w=24u l=2u                ; DC only, long for a stiff copy
xmro rsh rtop vss vss sg13_lv_nmos w=24u l=2u
xmsr_on vtune gn_off rsh vss sg13_lv_nmos w=6u l=0.5u          ; same switch as the signal side
xmsr_off vdd12 gn_on rsh vss sg13_lv_nmos w=6u l=0.5u

* wire loads
ccw_att_p att_p vss 3f
ccw_att_n att_n vss 3f
ccw_fol_p fol_p vss 5f
ccw_fol_n fol_n vss 5f
ccw_gate_p gate_p vss 2f
ccw_gate_n gate_n vss 2f
ccw_track track vss 5f
ccw_track_b track_b vss 5f
ccw_window window vss 3f
.ends sspd
