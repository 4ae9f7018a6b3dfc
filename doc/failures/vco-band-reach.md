# vco: band reach margin below 10 MHz at slow

The band_reach row asks that every band which band search may accept reaches at least 10 MHz beyond the search tolerance from 0.6 V, either way.
The tolerance is half the largest band step plus one fine count (8 MHz), so it is set by the top of the range, while the reach is that of the band near 8 GHz.
All figures below are schematic, from the loaded tuning deck.

## Attempt 1: the starting design

With the binary bank whose capacitors each carried a fixed 0.33 µm and the varactor at 4.9 µm, the margin was 9.4 MHz at tt and 4.1 MHz at fast (`signoff sim signoff/sspll.toml tuning --corner tt` and `--corner fast`), and 6.8 MHz at slow in the last sign-off run.
At fast a carry set the largest step (68.2 MHz) and at every corner the chosen band reached less below 0.6 V than above it (46.7 and 61.2 MHz at tt).

## Attempt 2: a bank of equal cells

Bit n became 2^n copies of one cell (see the note on band steps at the carries), which brought the largest step to 57.9, 57.7 and 58.1 MHz at tt, slow and fast.
The margin rose to 11.9 MHz at tt and 16.0 MHz at fast but only to 7.5 MHz at slow (`signoff sim signoff/sspll.toml tuning --corner slow`), where band 5 locks at 0.489 V and reaches 44.4 MHz below 0.6 V against a tolerance of 36.9 MHz.
Widening the varactor alone would lift the slow margin, but the local Kvco at lock is already 208 MHz/V at tt and 223 MHz/V at fast against the 175 to 205 MHz/V that the loop needs.

## Attempt 3: the varactor curve centred on 0.6 V

In an exploration deck with the varactor's gate bias lowered by 0.12 V (an ideal source in series with the bias resistors, not a design), the chosen band reached 56.8 and 54.0 MHz below and above 0.6 V at tt, 52.1 and 50.6 MHz at slow, and 61.4 and 57.9 MHz at fast.
With the steps of attempt 2 that is a margin of about 17, 14 and 21 MHz.
With the varactor narrowed to 4.5 µm as well, the margin is about 14.5, 11.2 and 18.2 MHz and the slope at 0.6 V is 200, 186 and 211 MHz/V.
The bias shift has to come from ptat_bias (see the note on the tuning curve), so the row stays unmet at slow with 7.5 MHz until v_varbias comes down by about 0.12 V.
