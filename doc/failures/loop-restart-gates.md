# Loop bench: the Gm gates left the lock point's voltage after the restart

The restart sets the Gm pair's gates to the held voltage at which the pair gives no current (0.8 mV at tt) about their common mode, so that the first window after the restart starts from the lock point rather than from the first leg's last sample (−177 mV in the run below). In the first run at tt (commit 3021f55) every other node of the sspd was forced from the snapshot as well, so the pair's sources and drains sat where the old held voltage had put them. Once released, the sources moved to their new currents, and the floating gates, coupled mostly to the sources, followed them: within 300 ps of the restart the held voltage was back at +161 mV and at +218 mV by the first sampling edge. The first window then sank current, vtune fell 5 mV below the restart's value before the first edge, and the settling periods' lock-point estimates ran from −128.4° to −121.8° (6.6° of spread against 2°).

A 1.3 ns rerun of the restart probe from that run's folder, by hand, with only the gates and the sspd's capacitor nodes (attenuator, hold, dummy, bias and quiet capacitors with their inner plates) forced and the pair's other nodes given as a guess, held the gates within 1 mV until the first edge. The bench now restarts that way, and takes the capacitor nodes from the sspd's netlist.

The figures come from `signoff sim signoff/sspll.toml loop --corner tt` on the schematic at commit 3021f55 and from the hand rerun of its restart_probe deck.

In the run with that change (commit 0b38239, tt) the gates held, the tank phase at the five settling edges stayed within 0.1° of −129.0°, and vtune stayed within its 8 GHz ripple of the restart's value until the first edge.
