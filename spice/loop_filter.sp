* Loop filter: series R-C1 with shunt C2 on vtune, and the preset switch
.subckt loop_filter vdd12 vss vtune v_preset preset

* zero
xr1 vtune c1top vss rppd w=0.5e-6 l=15.76e-6      ; 8.08 kohm for the Kpd of TRIM's own codes on the running tank; width as the Gm degeneration, so Gm R is a ratio
xc1a c1top vss cap_cmim w=51.6e-6 l=51.6e-6      ; five 4.0 pF units make C1 = 20 pF, zero near 0.9 MHz, a sixth of the bandwidth, for 67 deg of margin
xc1b c1top vss cap_cmim w=51.6e-6 l=51.6e-6
xc1c c1top vss cap_cmim w=51.6e-6 l=51.6e-6
xc1d c1top vss cap_cmim w=51.6e-6 l=51.6e-6
xc1e c1top vss cap_cmim w=51.6e-6 l=51.6e-6

* ripple pole
xc2 vtune vss cap_cmim w=19.96e-6 l=19.96e-6     ; one 0.6 pF unit, with the vtune wiring the ripple pole sits near 30 MHz; a pole nearer 4 times the bandwidth costs 2 deg of margin and 1% of the slow bandwidth

* preset switch
xm1 preset_b preset vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u   ; inverter for the pmos half of the gate
xm2 preset_b preset vss vss sg13_lv_nmos w=0.5u l=0.13u
xm3 vtune preset v_preset vss sg13_lv_nmos w=4u l=0.3u      ; longer channel for low leakage and charge injection
xm4 vtune preset_b v_preset vdd12 sg13_lv_pmos w=8u l=0.3u  ; pmos twice as wide for an even on-resistance at 0.6 V

ccw_vtune vtune vss 30f
.ends loop_filter
