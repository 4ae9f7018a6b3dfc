* behavioural charge pump: 80 uA up and down, off when fll_en is low
.subckt charge_pump vdd12 vss up dn fll_en i_cp vtune
bpump vss vtune i = 80u*(v(fll_en)>0.6 ? 1 : 0)*((v(up)>0.6 ? 1 : 0) - (v(dn)>0.6 ? 1 : 0))
rcp i_cp vss 10k
.ends
