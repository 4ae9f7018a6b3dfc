* Helper charge pump: 80 uA sources steered between vtune and the rails
.subckt charge_pump vdd12 vss up dn fll_en i_cp vtune

* mirrors from i_cp
xmn0 i_cp i_cp vss vss sg13_lv_nmos w=2u l=1u m=4            ; 20 uA sink, 5 uA per unit
xmn1 sink i_cp vss vss sg13_lv_nmos w=2u l=1u m=16           ; 80 uA down source
xmn2 pbias i_cp vss vss sg13_lv_nmos w=2u l=1u m=4
xmp0 pbias pbias vdd12 vdd12 sg13_lv_pmos w=4u l=1u m=4      ; 20 uA, 5 uA per unit
xmp1 source pbias vdd12 vdd12 sg13_lv_pmos w=4u l=1u m=14    ; up source, two units fewer than the down source; the two drift apart towards the edges of the tune window (pfd bench)

* switch drive, both sources stay on their rail while fll_en is low
xg1 up_on_b up fll_en vdd12 vss sg13g2_nand2_1
xg2 up_on up_on_b vdd12 vss sg13g2_inv_1
xg3 dn_on_b dn fll_en vdd12 vss sg13g2_nand2_1
xg4 dn_on dn_on_b vdd12 vss sg13g2_inv_1

* steering
* An idle source runs into the opposite rail, so its switch to vtune sees a reverse gate bias of about
* 0.7 V and leaks nothing into the filter while the subsampler holds lock.
xms1 vtune up_on_b source vdd12 sg13_lv_pmos w=4u l=0.13u
xms2 vss up_on source vdd12 sg13_lv_pmos w=4u l=0.13u
xms3 vtune dn_on sink vss sg13_lv_nmos w=2u l=0.13u
xms4 vdd12 dn_on_b sink vss sg13_lv_nmos w=2u l=0.13u
.ends charge_pump
