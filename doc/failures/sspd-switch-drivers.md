# sspd: drivers of the output cascodes

Each output cascode's gate swings between vss (off) and vcn (on), so its driver's upper device
must pass vcn. The first drivers used a pmos from vcn. With its source at 0.52 V and its well at
vdd12 it hardly turned on, the nmos branches never reached vtune, and vtune saw the 24 uA of the
pmos source alone (design deck, tt, schematic). An nmos with its gate at vdd12 passed vcn at tt, but
each edge took about 35 fC from vcn for the cascode gates, and vcn, made by a 10 uA diode with
150 fF, sagged by 0.1 V and took 2 ns to come back. The mirrors then left saturation in the window.
vcn now comes from an 80 uA diode with 1 pF, and the cascodes' gates are smaller.

At slow the nmos stopped a threshold below its gate, under vcn, and the cascode gates rose over
0.6 ns. The sspd bench read D = 0.39 at slow at 0.6 V (schematic, outside sign-off). The on level
now passes through a transmission gate (6u nmos, 12u pmos with its well at vcn), and the gate
reaches vcn within about 50 ps at tt and 80 ps at slow.
