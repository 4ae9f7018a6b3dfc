# Behavioural stand-ins

These subcircuits have the ports of the real blocks and were used to close the loop before the transistor blocks existed, then swapped out one at a time (see doc/bringup.md). They are never part of the IP and no sign-off bench includes them. `python3 -m bench.bringup` builds a loop deck from any mix of these and the transistor blocks.
