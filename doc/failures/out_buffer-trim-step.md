# out_buffer: uneven and oversized trim steps

The binary trim first used one 1 um switch for every bit. Bit 3 carries eight unit currents, so its switch dropped more voltage and pushed its mirror towards triode. The step from code 7 to code 8 shrank to 0.1 % of duty at slow and 0.3 to 0.4 % at tt and fast, while the other steps were 0.6 to 1 %. Switch widths now follow the bit weights, which made the steps even, but at slow they reached 1.17 %, above the 1 % limit. The unit current was then cut by 18 %, which gives 0.79 to 0.93 % steps at slow and a smaller range at fast (see the buffer bench sweep in the report).
