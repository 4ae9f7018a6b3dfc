# ptat_bias: start-up sensed on a node that was already high

The first start-up circuit released its pull-down on vg once the VBE node of Q1 (na) turned on an NMOS inverter. In a DC operating point of the bias with its diode loads, at tt and −40 °C, ngspice settled in the state where both HBTs are off and the core current runs through the two R2 resistors only. It read v_preset at 0.2 V, np at 1.3 V (Q3 off), vg at 1.0 V and 9 µA from vdd15, with na and nb equal, because the error amplifier sees equal inputs for any current while the HBTs are off. With vg that high the start-up had already let go: the R2 current alone lifted na far enough for the sense NMOS to beat its weak pull-up. We now sense current instead of voltage. A 1.2 µA copy of the Q3 leg (xmp7 into the diode xmn4) drives xms3, so the start-up stays on until the HBTs really conduct. With the current sense, ptat_bias_tb starts from 0 V supply ramps of 20 ns, 2 µs and 100 µs at tt, slow and fast.
