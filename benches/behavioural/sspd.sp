* behavioural sspd: track and hold of the attenuated tank, Gm gated to the hold phase
.subckt sspd vdd12 vss tank_p tank_n ref_clk ss_en i_gm vtune gm=18u atten=0.4
btrack vin 0 v = {atten}*(v(tank_p)-v(tank_n))
ssample vin hold ref_clk vss switch_model
chold hold 0 50f
bout vtune vss i = {gm}*v(hold)*(v(ss_en)>0.6 ? 1 : 0)*(v(ref_clk)<0.6 ? 1 : 0)
rgm i_gm vss 10k
.model switch_model sw vt=0.6 vh=0.05 ron=500 roff=1e12
.ends
