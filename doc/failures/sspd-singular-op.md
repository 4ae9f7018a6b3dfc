# sspd: operating point warned of a singular matrix

With the degeneration built from eleven rppd units in series, ngspice printed "Warning: singular matrix"
at the internal nodes of the chain before its gmin stepping converged. The sign-off session treats that
line as an error, so the bench failed although the run was fine. The chain only touches MOS channels
and rppd internals, which carry no current at the all-zero starting point. A single rppd of the same
width removed the warning. The benches also start with ref_clk high, so that the hold nodes are tied to
the attenuator at the operating point, and the pair gates have a weak long-channel leak to vb_in.
