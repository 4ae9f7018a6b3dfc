# Bring-up: helper pump firing in the behavioural loop

The all-behavioural loop (benches/behavioural, bench.bringup) counted 640 cycles in the last 20 reference periods but wandered 28° and fired the helper pump 14 times. The behavioural divider started in a fixed state that put fdiv 1.96 ns from the sampling edge, far outside the dead zone, so the pump pushed vtune by about 0.15 V every cycle against the sspd. The behavioural sampler also lagged by a 25 ps switch time constant, which moved the lock point to 56°. The transistor loop bench now measures the fdiv position in its open-loop preset run and delays the reference by whole tank periods so that fdiv lands within half a tank period of the sampling edge.

The behavioural stand-ins and the bring-up script were removed later, because they no longer closed the loop with the present blocks.
