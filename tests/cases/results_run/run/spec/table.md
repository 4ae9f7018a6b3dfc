| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the lowest band over the tune window | at most 7.8 | 7.272 | GHz | tt | 6.963 | 7.272 | met on the schematic |
| wide dead zone less narrow dead zone | at least 250 | 240.5 | ps | slow | 240.5 | 333.75 | failed |
| slicer_duty_max | at most 51 | 50.12 | % | slow | 50.102 | 50.12 | met on the schematic |
| CPU minutes of the loop bench at one corner | at most 30 | 42.69 | min | tt | 42.69 | 42.69 | open (pending) |
| model: integrated 10 kHz to 100 MHz | at most 1500 | 322.5 | fs | slow | 319.1 | 322.5 | met on the schematic |
