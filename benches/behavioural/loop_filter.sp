* behavioural loop filter: the plan's R, C1 and C2 with a preset switch
.subckt loop_filter vdd12 vss vtune v_preset preset
r1 vtune c1top 9k
c1 c1top vss 16p
c2 vtune vss 0.8p
spreset vtune v_preset preset vss preset_model
.model preset_model sw vt=0.6 vh=0.05 ron=1k roff=1e12
.ends
