* Reference slicer with a duty-cycle loop
.subckt ref_slicer vdd12 vss ref_in i_slc ref_clk

* input coupling and self-biased first stage
xcin ref_in n1 cap_cmim w=14e-6 l=14e-6                      ; 294 fF, 3% loss against the gate of the first stage
xrfb n1 n2 vss rppd w=0.5e-6 l=96e-6                         ; 50 kohm, high-pass near 20 MHz and 2% duty per uA of trim
xm1n n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u                 ; small, it conducts through most of the sine
xm1p n2 n1 vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u

* restoring stages and output driver
* Six inversions in all, so ref_clk falls on the falling zero crossing of ref_in.
xm2n n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u                 ; sharpens the 450 ps edges of the first stage
xm2p n3 n2 vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u
xm3n n5 n3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xm3p n5 n3 vdd12 vdd12 sg13_lv_pmos w=3u l=0.13u
xm4n n6 n5 vss vss sg13_lv_nmos w=5u l=0.13u ng=2            ; taper of about 3
xm4p n6 n5 vdd12 vdd12 sg13_lv_pmos w=10u l=0.13u ng=2
xm5n n4 n6 vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xm5p n4 n6 vdd12 vdd12 sg13_lv_pmos w=30u l=0.13u ng=2       ; wide pmos, its rising edge sets the fall of ref_clk
xm6n ref_clk n4 vss vss sg13_lv_nmos w=20u l=0.13u ng=4      ; 40 ps fall into about 90 fF and its own drains
xm6p ref_clk n4 vdd12 vdd12 sg13_lv_pmos w=40u l=0.13u ng=4
ccw_ref_clk ref_clk vss 30f

* bias from i_slc
xmb0 i_slc i_slc vss vss sg13_lv_nmos w=4u l=1u              ; 20 uA at about 0.41 V
xmb1 tail_t i_slc vss vss sg13_lv_nmos w=1.6u l=1u           ; 8 uA trim tail
xmb2 pb i_slc vss vss sg13_lv_nmos w=0.8u l=1u               ; 4 uA
xmb3 pb pb vdd12 vdd12 sg13_lv_pmos w=4u l=1u
xmb4 tail_a pb vdd12 vdd12 sg13_lv_pmos w=2u l=1u            ; 2 uA integrator tail
xmb5 n1 pb vdd12 vdd12 sg13_lv_pmos w=4u l=1u                ; 4 uA, half the trim tail, so the trim spans +-4 uA

* duty sense, average of ref_clk against half the supply
xra ref_clk avg vss rppd w=0.5e-6 l=192e-6                   ; 100 kohm with 96 fF, 10 ns against 100 ns of settling
xca avg vss cap_cmim w=8e-6 l=8e-6
xrh1 vdd12 half vss rppd w=0.5e-6 l=192e-6                   ; equal rppd, so half tracks the supply
xrh2 half vss vss rppd w=0.5e-6 l=192e-6
xch half vss cap_cmim w=8e-6 l=8e-6

* error integrator
xma1 da avg tail_a vdd12 sg13_lv_pmos w=4u l=1u              ; pmos pair, the inputs sit at mid-rail
xma2 ctl half tail_a vdd12 sg13_lv_pmos w=4u l=1u
xma3 da da vss vss sg13_lv_nmos w=0.5u l=4u                  ; long load puts da near ctl, 3 mV of systematic offset
xma4 ctl da vss vss sg13_lv_nmos w=0.5u l=4u
xci ctl vss cap_cmim w=20e-6 l=20e-6                         ; 600 fF sets the loop's time constant

* threshold trim into the first stage input
xmt1 n1 ctl tail_t vss sg13_lv_nmos w=4u l=1u                ; sinks from n1 as the duty rises above half
xmt2 vdd12 half tail_t vss sg13_lv_nmos w=4u l=1u
.ends ref_slicer
