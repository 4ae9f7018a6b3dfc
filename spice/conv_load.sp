* Converter clock input of another chip, plain capacitors because it is not our block
.subckt conv_load clk_p clk_n vss
cin_clk_p clk_p vss 150f
cin_clk_n clk_n vss 150f
ccw_clk_p clk_p vss 30f
ccw_clk_n clk_n vss 30f
.ends conv_load
