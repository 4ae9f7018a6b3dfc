# ptat_bias: the preset switch pulled v_amp off

v_amp used to be a tap on the rppd string that also made v_preset, about 118 kΩ fed with 5.1 µA of flat current and 0.9 pF on each node. When the sequencer raised preset at BAND, the loop filter's switch put C1 (16 pF) on that string through R, and the string needed microseconds to bring C1 to 0.6 V. The bias bench (schematic, `signoff sim signoff/sspll.toml bias --corner tt`, run on the old ptat_bias) found v_amp 18.9% low at worst in the TRIM state after a cold start with C1 empty, 9.3% off after a relock onto C1 at 0.9 V and 9.7% off onto C1 at 0.3 V. The trimmed tank swing would have followed it.

v_amp now has a string of its own (xmp8 into xr4), and v_preset comes from a follower of two threshold replicas on v_varbias, so C1 is charged from vdd15 and never from a string. The same bench gives a v_amp error of at most 2.1e-5% at tt, slow and fast and at the four crossings, and vtune reaches v_preset well before TRIM after all three starts.
