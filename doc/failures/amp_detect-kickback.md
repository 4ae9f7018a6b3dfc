# amp_detect: comparator kickback on the hold node

The first version drove the StrongARM input pair straight from the peak-hold node and the replica emitter. The decision tripped 11 mV below the balance point, and at 2 % below the trip amplitude the output still went high on later clock edges. Kickback through the input devices moves both nodes, but the hold node is only pulled up quickly (the follower) and pulled down slowly (10 uA into 150 fF), so each upward kick stayed and the detector drifted towards a high decision. A PMOS preamp with rppd loads now sits between the detector and the latch, and inverters isolate the SR latch from the StrongARM outputs. The trip now comes within 0.5 mV of the balance point and repeats over three clock edges at 2 % above and below it.
