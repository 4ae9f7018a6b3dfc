* behavioural bias, amplitude detector and output buffer
.subckt ptat_bias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias
ivco vdd15 i_vco 50u
idiv0 vdd15 i_div0 50u
idiv1 vdd15 i_div1 50u
idiv2 vdd15 i_div2 50u
igm vdd15 i_gm 10u
icp vdd15 i_cp 20u
islc vdd15 i_slc 20u
ibuf vdd15 i_buf 50u
iamp vdd15 i_amp 20u
vamp v_amp vss 0.45
vpreset v_preset vss 0.6
vvarbias v_varbias vss 1.0
.ends

.subckt amp_detect vdd12 vdd15 vss tank_p tank_n clk_logic i_amp v_amp amp_high
ramp i_amp vss 10k
rhigh amp_high vss 1meg
.ends

.subckt out_buffer vdd15 vss tank_p tank_n i_buf duty_trim3 duty_trim2 duty_trim1 duty_trim0 clk_out_p clk_out_n
bp clk_out_p vss v = v(vdd15) - 0.2 + 0.2*tanh(10*(v(tank_p)-v(tank_n)))
bn clk_out_n vss v = v(vdd15) - 0.2 - 0.2*tanh(10*(v(tank_p)-v(tank_n)))
rbuf i_buf vss 10k
.ends
