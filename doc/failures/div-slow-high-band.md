# div_cml2: first stage failed at the slow corner at 8.75 GHz

At the slow corner with a flat 50 µA bias the first stage stopped dividing at 8.75 GHz and the second stage then lost its clock. At 125 °C and ss the latch is both slower and lower in gain, so its free-running frequency fell below the 4.4 GHz needed. We raised the stage to scale = 8 (about 1.35 mA) so the fixed wire and next-stage load count for less, made the latch pair smaller than the tracking pair (wlat = 0.75 µm) to raise its speed, and set rlen = 14 µm for gain. The second stage got rlen = 18 µm, which keeps it locked at 4.4 GHz in and still gives it enough gain when ss transistors meet low-resistance rppd. The chain now divides at tt, slow and fast from 7.25 to 8.75 GHz, with 50 µA and with the bias ±25%.
