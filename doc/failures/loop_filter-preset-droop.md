# loop_filter: the preset switch moves v_preset instead of holding vtune

With the preset switch closed for 1 µs, vtune stayed 0.11 to 0.18 V away from 0.6 V at tt and at all four crossings, from a start at 0.9 V and at 0.3 V (loop filter design deck, schematic). v_preset is a tap of the rppd string in ptat_bias with only 0.9 pF on it. Closing the switch shares its charge with the 16.8 pF of the filter, and the string, fed with 5.1 µA, pulls the node back with a time constant of about 2 µs. v_amp sits on the same string and moves by about three quarters as much, which shifts the amplitude trim's reference during band search as well.

The fix is a buffer on v_preset in ptat_bias, as the plan assumes, so that the filter's charge no longer flows into the string. That block was not changed with this note, so the case stays open.
