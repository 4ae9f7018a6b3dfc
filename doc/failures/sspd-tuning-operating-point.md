# sspd: tuning deck without an operating point

The tuning and pulling benches run the oscillator deck with every tank load, and the band search
solves an operating point for each band with ss_en low and ref_clk low. With the follower sspd the
band search stopped at its second band at tt: gmin and source stepping failed, the transient
operating point failed too, and ngspice reported a NaN at ptat_bias's core transistor
(`signoff sim signoff/sspll.toml pulling --corner tt`, band_search1, schematic).

A copy of that deck, run at bands 0 to 31 outside sign-off, failed at most bands. Taking the
followers, the replica or the emitter sinks out one at a time changed which bands failed but did not
cure it, and neither did an NMOS follower, leaks on the hold nodes or switching off the followers'
self-heating. With the sspd's vdd15 on a source of its own every band solved, so the followers and
replica were loading a point that ngspice could not reach from its start. The old sspd cut its tails
while ss_en was low.

Now ss_en low turns off every current in the sspd but the i_gm diode's: the pmos reference, the
replica and the emitter loads each have an nmos switch. The deck copy then solved every band tried
(0, 4, 8, 12, 16, 20, 24, 28, 31). The emitter loads are rppd at the follower level, since a switch
in series with a mirrored sink would take its headroom. The follower current is therefore set by
the replica's level over the rppd, not by a mirror of i_gm. The hold and dummy nodes also have
long off devices to their follower, so that none floats at an operating point with ref_clk low.
