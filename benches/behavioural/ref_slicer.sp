* behavioural slicer: comparator with 40 ps edges
.subckt ref_slicer vdd12 vss ref_in i_slc ref_clk
rin ref_in vss 10k
bslice raw vss v = v(vdd12)*0.5*(1+tanh(40*v(ref_in)))
rout raw ref_clk 200
cout ref_clk vss 60f
rslc i_slc vss 10k
.ends
