* Helper charge pump: 80 uA sources steered between vtune and the rails
.subckt charge_pump vdd12 vss up dn fll_en i_cp vtune

* down source, cascoded
* The nmos units lose about a quarter of their current from 0.9 V down to 0.3 V of drain voltage, so
* the down source and both nmos references are cascoded and all run at the same drain voltage. Near
* vtune = 0.3 V the cascode leaves saturation at fast and the down current falls again.
xmn0c i_cp vcas n0 vss sg13_lv_nmos w=6u l=0.5u m=4
xmn0 n0 i_cp vss vss sg13_lv_nmos w=6u l=2u m=4              ; 20 uA, 5 uA per unit
xmn1 sink i_cp vss vss sg13_lv_nmos w=6u l=2u m=16           ; 80 uA
xmn1c sink_c vcas sink vss sg13_lv_nmos w=6u l=0.5u m=16
xmn2 n2 i_cp vss vss sg13_lv_nmos w=6u l=2u m=4              ; 20 uA into the pmos reference
xmn2c pbias vcas n2 vss sg13_lv_nmos w=6u l=0.5u m=4

* cascode gate
xmp3 vcas pbias vdd12 vdd12 sg13_lv_pmos w=4u l=1u m=1        ; 5 uA
xmn3 vcas vcas vss vss sg13_lv_nmos w=1u l=2u

* up source
* At 0.9 V on the 1.14 V rail there is no room for a cascode. A longer or wider up source holds its
* current better but adds drain capacitance, whose charge from the idle level to vtune is taken from
* every up pulse, so the up source keeps short units.
xmp0 pbias pbias vdd12 vdd12 sg13_lv_pmos w=4u l=1u m=4      ; 20 uA, 5 uA per unit
xmp1 source pbias vdd12 vdd12 sg13_lv_pmos w=4u l=1u m=16    ; 80 uA

* switch drive, both sources stay on their rail while fll_en is low
xg1 up_on_b up fll_en vdd12 vss sg13g2_nand2_1
xg2 up_on up_on_b vdd12 vss sg13g2_inv_1
xg3 dn_on_b dn fll_en vdd12 vss sg13g2_nand2_1
xg4 dn_on dn_on_b vdd12 vss sg13g2_inv_1

* steering
* An idle source runs into the opposite rail, so its switch to vtune sees a reverse gate bias of about
* 0.7 V and leaks nothing into the filter while the subsampler holds lock.
xms1 vtune up_on_b source vdd12 sg13_lv_pmos w=8u l=0.13u
xms2 vss up_on source vdd12 sg13_lv_pmos w=8u l=0.13u
xms3 vtune dn_on sink_c vss sg13_lv_nmos w=2u l=0.13u
xms4 vdd12 dn_on_b sink_c vss sg13_lv_nmos w=2u l=0.13u
.ends charge_pump
