# Loop bench: the tank drifts with the varactor's bias after the start

In the .ci/run of commit 6e9499e (schematic) the loop settled about 5° below the lock point that its settling periods measured (loop.lock_point_difference_deg −5.0 at tt, −5.6 at fast), and over the last 20 periods at tt C1 still climbed while the tank ran 30 to 60 kHz below 8 GHz. A type-2 loop lags a frequency ramp by R·C1·(ramp)/(Kvco·Kpd), and the ramp that gives 4.7° with the tt blocks is 2.7 kHz/ns. The first leg's periods showed the same drift, about 26 kHz/ns, once the change of vtune is taken out of their frequencies.

The cause is the varactor's bias. The varactor's gates are AC-coupled to the tank (380 fF) and fed from v_varbias through 20 kΩ, and v_varbias sits on 0.9 pF behind roughly 120 kΩ of the replica string in ptat_bias. When the tank starts, the gates' mean steps down, and the current that brings it back draws v_varbias down as well. In the first leg at tt the gates' mean rose from 1.0612 V to 1.0654 V while v_varbias dipped from 1.0703 V (its operating point) to 1.0653 V and then recovered at about 0.07 mV a period, a time constant of a few hundred nanoseconds. The varactor sees vtune against its gate, so every millivolt of the gates' mean moves the tank like a millivolt of vtune (about 200 MHz/V). The restart took all of this from the snapshot, so the recovery went on through the whole restarted leg.

Neither node carries a DC current once the tank runs steadily, so their settled values are known without waiting: v_varbias and the rest of its string (the replica's source node, v_preset and the two 0.9 pF plates) at the open deck's operating point, and the mean of each varactor gate on v_varbias. The bench now restarts the string at its operating point and moves each gate by its offset from v_varbias over the last period before the snapshot. The first leg's fit takes each period's vtune less the gates' offset from v_varbias, which is the vtune that gives the same tank once the gates have settled.

| Run | Corner | Gates' offset over the fit | v_varbias moved at the restart | vtune correction | Lock point difference |
|---|---|---|---|---|---|
| 6e9499e (.ci/run) | tt | not taken | not moved | −0.04 mV | −4.99° |
| 1566129 | tt | −5.51 mV | +5.04 mV | +8.29 mV | −1.78° |
| 1566129 | slow | −4.99 mV | +4.53 mV | +14.57 mV | −4.14° |

(`signoff sim signoff/sspll.toml loop --corner tt` and `--corner slow`, schematic, with the loop filter of R 8.0 kΩ, C1 16 pF and C2 0.6 pF.) In the restarted leg at tt v_varbias then stayed within 0.1 mV of 1.0702 V and both gates settled onto it within 10 periods. At slow v_varbias settled 0.5 mV above its operating point, and C1 still climbed at about 9 µV/ns over the last 20 periods (a ramp near 1.6 kHz/ns), so a second, smaller drift remains at slow whose source was not found in this work.
