* Tri-state PFD with a dead zone on the up/dn difference
.subckt pfd_dz vdd12 vss ref_clk fdiv dz_wide up dn

* clock inputs
xiref refb ref_clk vdd12 vss sg13g2_inv_1          ; falling sampling edge becomes a rising clock
xidiv1 fdivb fdiv vdd12 vss sg13g2_inv_4           ; two fast stages match the ref inverter, lead and lag zones within 10 ps
xidiv2 fdivd fdivb vdd12 vss sg13g2_inv_4
xtie hi vdd12 vss sg13g2_tiehi

* phase flops and reset
xfu qu qun refb hi rstb vdd12 vss sg13g2_dfrbp_1
xfd qd qdn fdivd hi rstb vdd12 vss sg13g2_dfrbp_1
xnrst both qu qd vdd12 vss sg13g2_nand2_1
xdrst rstb both vdd12 vss sg13g2_dlygate4sd1_1     ; about 115 ps, clears the flops and holds a caught pulse past 100 ps

* difference, up and not dn, dn and not up
* Q_N of one flop against Q of the other makes the difference pulse about as long as the phase error.
xndu du qun qd vdd12 vss sg13g2_nor2_2             ; double width, drives the narrow RC only
xndd dd qdn qu vdd12 vss sg13g2_nor2_2
xnwu duw qun qd vdd12 vss sg13g2_nor2_2            ; own driver for the wide RC so that it does not slow the narrow one
xnwd ddw qdn qu vdd12 vss sg13g2_nor2_2

* zone width select
xiw wideb dz_wide vdd12 vss sg13g2_inv_1

* zone filters
* Each RC node charges while the difference lasts and is discharged at once when the other flop fires,
* so only a difference longer than the filter's delay sets the catch latch.
xrnu du rnu vss rppd w=0.5e-6 l=1e-6               ; small, the narrow zone is mostly gate delay
xcnu rnu vss cap_cmim w=3e-6 l=3e-6                ; 14 fF
xxnu rnu qd vss vss sg13_lv_nmos w=1u l=0.13u      ; discharge, a few ps against 20 fF
xsnu snu rnu wideb vdd12 vss sg13g2_nand2_1        ; sense, off while dz_wide is high
xrwu duw rwu vss rppd w=0.5e-6 l=18e-6             ; 9.4 kohm, with 40 fF sets the wide zone about 330 ps above the narrow one
xcwu rwu vss cap_cmim w=5e-6 l=5e-6                ; 38 fF, rppd and cmim corners move the gap less than gates would
xxwu rwu qd vss vss sg13_lv_nmos w=1u l=0.13u      ; discharge
xswu swu rwu vdd12 vss sg13g2_inv_1                ; sense

xrnd dd rnd vss rppd w=0.5e-6 l=1e-6
xcnd rnd vss cap_cmim w=3e-6 l=3e-6
xxnd rnd qu vss vss sg13_lv_nmos w=1u l=0.13u
xsnd snd rnd wideb vdd12 vss sg13g2_nand2_1
xrwd ddw rwd vss rppd w=0.5e-6 l=18e-6
xcwd rwd vss cap_cmim w=5e-6 l=5e-6
xxwd rwd qu vss vss sg13_lv_nmos w=1u l=0.13u
xswd swd rwd vdd12 vss sg13g2_inv_1

* pulse catch
* A set-reset latch turns a marginal filter output into a whole pulse that ends with the PFD reset.
* Its output is buffered by a small inverter to keep the latch loop light, so it resolves quickly.
xlu1 lu snu swu lub vdd12 vss sg13g2_nand3_1
xlu2 lub lu rstb vdd12 vss sg13g2_nand2_1
xpu pu lu vdd12 vss sg13g2_inv_1
xou up pu vdd12 vss sg13g2_inv_4                   ; pump switch gates, the catch flop and wire
xld1 ld snd swd ldb vdd12 vss sg13g2_nand3_1
xld2 ldb ld rstb vdd12 vss sg13g2_nand2_1
xpd pd ld vdd12 vss sg13g2_inv_1
xod dn pd vdd12 vss sg13g2_inv_4
.ends pfd_dz
