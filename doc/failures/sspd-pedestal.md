# sspd: sampler pedestal pushed the Gm pair into triode

With 10 um sampling switches the held common mode dropped by about 0.12 V at every falling edge of
ref_clk, from channel charge and gate overlap. The pair then sat with its gates near 0.2 V and its drains
at 0.46 V, out of saturation, and the transient showed up to 3 uA more sink current than the DC sweep at
the same differential voltage. Each hold node now has a half-size NMOS with source and drain shorted,
clocked by track_b, which takes the charge back. The transfer switch got the same treatment (clocked by
xfer_b), and the sampler level vb_in sits at about 0.35 V.
