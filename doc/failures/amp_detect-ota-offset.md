# amp_detect: OTA offset moved the threshold over corners

The threshold current v_amp / R_v was first set by an NMOS pass device under a 5-transistor OTA. The OTA output had to sit at fb plus the pass V_GS, while its mirror load sat at vdd15 less a PMOS V_SG, and with an OTA gain of only about 20 the difference showed as an input offset. fb read 440 mV at slow and 455 mV at fast for v_amp = 450 mV, which moved the trip amplitude by -4.4 % and +2.3 % against tt. The pass device is now a PMOS at the same current density as the OTA load, so the output sits at its balanced level at every corner. fb is now within 1.5 mV of v_amp at tt, slow and fast (schematic, amp_detect bench).
