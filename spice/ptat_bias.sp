* ptat_bias: delta-VBE/R bias currents, a flat tail unit and temperature-flat references
.subckt ptat_bias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias

* core sources
xmp1 na vg vdd15 vdd15 sg13_lv_pmos w=16u l=4u       ; 10 uA at gm/ID 7.6, l=4u for output resistance
xmp2 nb vg vdd15 vdd15 sg13_lv_pmos w=16u l=4u       ; same as xmp1

* delta-VBE pair and CTAT resistors
* The kit gives every npn13G2 instance its own 10% area error, whatever its Nx, so Q1 is ten
* instances and Q2 twenty, and the error of their ratio falls to 3.9%. Q1's larger area lowers
* its VBE by VT*ln(10), a PTAT step that the shorter xr1 puts back, so the flat current stays flat.
* Q2 is built of Nx=4 devices because with Nx=8 the bias bench's operating points often failed.
xq1_1 na na vss vss npn13G2 Nx=1                     ; 3.9 uA PTAT at 27 C over ten emitters
xq1_2 na na vss vss npn13G2 Nx=1
xq1_3 na na vss vss npn13G2 Nx=1
xq1_4 na na vss vss npn13G2 Nx=1
xq1_5 na na vss vss npn13G2 Nx=1
xq1_6 na na vss vss npn13G2 Nx=1
xq1_7 na na vss vss npn13G2 Nx=1
xq1_8 na na vss vss npn13G2 Nx=1
xq1_9 na na vss vss npn13G2 Nx=1
xq1_10 na na vss vss npn13G2 Nx=1
xq2_1 ne ne vss vss npn13G2 Nx=4                     ; area ratio 8, delta-VBE 55 mV at 27 C
xq2_2 ne ne vss vss npn13G2 Nx=4
xq2_3 ne ne vss vss npn13G2 Nx=4
xq2_4 ne ne vss vss npn13G2 Nx=4
xq2_5 ne ne vss vss npn13G2 Nx=4
xq2_6 ne ne vss vss npn13G2 Nx=4
xq2_7 ne ne vss vss npn13G2 Nx=4
xq2_8 ne ne vss vss npn13G2 Nx=4
xq2_9 ne ne vss vss npn13G2 Nx=4
xq2_10 ne ne vss vss npn13G2 Nx=4
xq2_11 ne ne vss vss npn13G2 Nx=4
xq2_12 ne ne vss vss npn13G2 Nx=4
xq2_13 ne ne vss vss npn13G2 Nx=4
xq2_14 ne ne vss vss npn13G2 Nx=4
xq2_15 ne ne vss vss npn13G2 Nx=4
xq2_16 ne ne vss vss npn13G2 Nx=4
xq2_17 ne ne vss vss npn13G2 Nx=4
xq2_18 ne ne vss vss npn13G2 Nx=4
xq2_19 ne ne vss vss npn13G2 Nx=4
xq2_20 ne ne vss vss npn13G2 Nx=4
xr1 nb ne vss rppd w=1e-6 l=54.44e-6                 ; 14 kohm sets the PTAT current, 1 um wide for matching
xr2a na vss vss rppd w=1e-6 l=404.1e-6               ; VBE/R2, ratio to xr1 trimmed for a flat v_preset at tt
xr2b nb vss vss rppd w=1e-6 l=404.1e-6               ; same as xr2a

* error amplifier
* The tail is 10 uA because vg carries xo1's twenty units of gate. With 4 uA, v_amp was still
* 0.5% high 3 us after a 0.2 us supply ramp at slow; with 10 uA it is within 0.1% after 1.5 us.
xmn1 nd nb ntail vss sg13_lv_nmos w=32u l=8u         ; NMOS pair because the inputs sit at VBE, gm/ID 18 at 5 uA, 256 um2 for 0.35 mV offset
xmn2 vg na ntail vss sg13_lv_nmos w=32u l=8u         ; same as xmn1
xmp4 nd nd vdd15 vdd15 sg13_lv_pmos w=15.75u l=8u    ; width sets nd at the vg level, l=8u for matching
xmp5 vg nd vdd15 vdd15 sg13_lv_pmos w=15.75u l=8u    ; same as xmp4
xmn3 ntail nbt vss vss sg13_lv_nmos w=10u l=2u       ; 10 uA tail, 0.40 V of headroom at 27 C
xmpt nbt vg vdd15 vdd15 sg13_lv_pmos w=15u l=4u      ; tail follows the core current, which keeps the offset under 0.3 mV over supply
xmnt nbt nbt vss vss sg13_lv_nmos w=10u l=2u         ; mirror for xmn3
xcc vdd15 vg cap_cmim w=20e-6 l=20e-6                ; 0.6 pF dominant pole on vg

* PTAT reference from the Q1 current density
xq3_1 np na vss vss npn13G2 Nx=3                     ; three times Q1's area, 11.6 uA over ten instances
xq3_2 np na vss vss npn13G2 Nx=3
xq3_3 np na vss vss npn13G2 Nx=3
xq3_4 np na vss vss npn13G2 Nx=3
xq3_5 np na vss vss npn13G2 Nx=3
xq3_6 np na vss vss npn13G2 Nx=3
xq3_7 np na vss vss npn13G2 Nx=3
xq3_8 np na vss vss npn13G2 Nx=3
xq3_9 np na vss vss npn13G2 Nx=3
xq3_10 np na vss vss npn13G2 Nx=3
xmp6 np np vdd15 vdd15 sg13_lv_pmos w=11.78u l=4u    ; output mirror diode, 11.78u so that the 10u outputs give 10 uA, gm/ID 6
xmp7 nt np vdd15 vdd15 sg13_lv_pmos w=1u l=4u        ; 1.2 uA copy for the start-up sense
xmn4 nt nt vss vss sg13_lv_nmos w=1u l=2u            ; sense diode

* start-up
xms1 vg ns vss vss sg13_lv_nmos w=0.5u l=1u          ; pulls vg low while the PTAT leg is dead
xms2 ns vss vdd15 vdd15 sg13_lv_pmos w=0.15u l=20u   ; 0.5 uA pull-up, weak so that xms3 wins at 1.2 uA
xms3 ns nt vss vss sg13_lv_nmos w=4u l=2u            ; four times xmn4, releases xms1 once the PTAT leg runs

* flat reference strings and threshold replica
xmp3 v_varbias vg vdd15 vdd15 sg13_lv_pmos w=8u l=4u ; half of xmp1, 5.1 uA of flat current
xmrep v_varbias v_varbias preset_ref vss sg13_lv_nmos w=1u l=0.5u ; threshold replica, size and current fixed by the varactor bias
xr3 preset_ref vss vss rppd w=0.5e-6 l=231e-6        ; 0.6 V for the preset
xmp8 v_amp vg vdd15 vdd15 sg13_lv_pmos w=8u l=4u     ; same as xmp3, a string of its own for v_amp
xr4 v_amp vss vss rppd w=0.5e-6 l=171.05e-6          ; v_amp 0.45 V, the same width as xr3 for the ratio
xca v_amp vss cap_cmim w=25e-6 l=25e-6               ; 0.9 pF against 8 GHz coupling
xcv v_varbias vss cap_cmim w=25e-6 l=25e-6           ; 0.9 pF against 8 GHz coupling

* preset buffer
* Two copies of the replica at twice its current follow v_varbias, so v_preset repeats the string's
* 0.6 V at low impedance and the preset switch never reaches the string. The follower's drain sits
* at vdd15, which puts v_preset 5 to 12 mV above preset_ref. It sources hard into an empty C1
* and sinks 11 uA from a full one.
xmf vdd15 v_varbias v_preset vss sg13_lv_nmos w=1u l=0.5u m=2  ; the replica's own width and length, so both share its narrow-width effects
xmp9 nsink vg vdd15 vdd15 sg13_lv_pmos w=8u l=4u     ; same as xmp3
xmsd nsink nsink vss vss sg13_lv_nmos w=2u l=2u       ; sink mirror diode, l=2u for the ratio
xmfs v_preset nsink vss vss sg13_lv_nmos w=2u l=2u m=2 ; 11 uA
xcp v_preset vss cap_cmim w=25e-6 l=25e-6            ; 0.9 pF against 8 GHz coupling

* flat tail unit for the vco, twenty times xmp1
* i_vco is 200 uA so that the gate line of the vco's tail DAC, up to 215 units, settles quickly
* once the tank starts: its pole at slow and tail code 31 is 25 MHz, against 6.6 MHz at 50 uA.
xo1 i_vco vg vdd15 vdd15 sg13_lv_pmos w=16u l=4u m=20    ; 200 uA

* PTAT outputs, 10 uA per unit, l=4u for under 5% change over 0.3 to 1.0 V
xo2 i_div0 np vdd15 vdd15 sg13_lv_pmos w=10u l=4u m=5    ; 50 uA
xo3 i_div1 np vdd15 vdd15 sg13_lv_pmos w=10u l=4u m=5    ; 50 uA
xo4 i_div2 np vdd15 vdd15 sg13_lv_pmos w=10u l=4u m=5    ; 50 uA
xo5 i_gm np vdd15 vdd15 sg13_lv_pmos w=10u l=4u m=1      ; 10 uA
xo6 i_cp np vdd15 vdd15 sg13_lv_pmos w=10u l=4u m=2      ; 20 uA
xo7 i_slc np vdd15 vdd15 sg13_lv_pmos w=10u l=4u m=2     ; 20 uA
xo8 i_buf np vdd15 vdd15 sg13_lv_pmos w=10u l=4u m=5     ; 50 uA
xo9 i_amp np vdd15 vdd15 sg13_lv_pmos w=10u l=4u m=2     ; 20 uA
.ends ptat_bias
