# sspd: Gm settling through the whole hold window

The first version fed the hold capacitors straight into the PMOS pair. The vtune current then kept
moving for the whole hold window (from 10 uA at 0.8 ns down to 3 uA at 1.9 ns for a 0.14 V sample), so the
charge per period matched neither the static Gm nor a clean window. Two things caused it. The pair saw the
8 GHz swing while the samplers tracked, and its source nodes started every window from a different state.
The degeneration was also eleven 1 um wide rppd units (99 kohm), whose distributed substrate capacitance
gave a settling tail of about 0.4 ns. We now place an NMOS transfer switch between each hold capacitor and
the pair. It closes in the hold phase only, and the pair keeps its last sample while the samplers track.
The degeneration is a single 0.5 um wide rppd, which is also the width of the loop filter resistor.
