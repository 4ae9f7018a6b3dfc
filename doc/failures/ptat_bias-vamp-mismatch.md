# ptat_bias: v_amp spread under mismatch

With the kit's mismatch models, `signoff sim signoff/sspll.toml amp --corner tt --samples 20 --at temp=27` gave v_amp a sigma of 16.1 mV, 3.6% of its 0.450 V, and the trimmed swing a sigma of 3.91% (schematic). amp_detect's trip is proportional to v_amp, so this spread goes straight into the amplitude trim.

## Cause

The kit draws one area error of 10% sigma for every npn13G2 instance, whatever its Nx, and one threshold error for every MOS instance that falls with the square root of its gate area (3.9 mV·µm for NMOS, 2.2 mV·µm for PMOS). The ΔVbe core had a single instance for Q1 and one for Q2, so the logarithm of their area ratio carried 14% of error. A third of the flat current is PTAT, so an error of ln(ratio) reaches v_amp as a fifth of itself. The error amplifier's 4/2 µm pair added about 2 mV of offset sigma against a ΔVbe of 55 mV.

We split the spread with ptat_bias alone under diode loads at tt and 27 °C, one ngspice run per seed, with mismatch left on in one group of devices and turned off (mm_ok=0) in the rest. The scratch decks are not committed.

| Devices with mismatch | Seeds | v_amp sigma |
|---|---|---|
| all | 100 | 3.03% |
| Q1, Q2 and Q3 | 40 | 2.64% |
| error amplifier pair | 40 | 1.52% |
| core mirror xmp1, xmp2 | 40 | 0.36% |
| amplifier load xmp4, xmp5 | 40 | 0.31% |
| xr1, xr2a, xr2b | 40 | 0.30% |
| xmp8, v_amp's own mirror | 40 | 0.29% |
| xr4 | 40 | 0.22% |
| amplifier tail | 40 | 0.09% |

## Attempts

All of these were scratch copies of ptat_bias, run with the same split, with a DC temperature sweep at tt, slow and fast, and with copies of the design deck benches/ptat_bias_tb.sp whose corner sections and .temp were swapped.

1. Q1 of eight Nx=1 devices, Q2 of sixteen Nx=4 devices, Q3 of eight Nx=3 devices, and only xr2 retuned. The flat current held its value at 27 °C but rose 1.6% at −40 °C and fell 3.3% at 125 °C at tt. Q1's larger area lowers its Vbe by V_T·ln 8, a PTAT step, so the PTAT current has to rise by the same step over R2. That means a shorter xr1 (1/R1' = 1/R1 + ln A1 / (ln 8 · R2)) and a wider PTAT mirror diode xmp6 to keep the 10 µA unit.
2. As 1 with xr1 shortened and xmp6 widened. Every output then came within 0.05% of the old core at all three corners and temperatures. A 32/4 µm pair on a 5/8 µm load, tried alongside, found a second operating point near ten times the normal current at some corners and temperatures, where the pair sinks all that the weak load can source. We kept the pair's W/L within about twice the load's.
3. A 16/8 µm pair, a 6.3/8 µm load and the 4 µA tail: v_amp sigma 1.27% (100 seeds), of which the HBTs gave 1.02%.
4. Q1 of sixteen Nx=1 devices, Q2 of sixteen Nx=8 devices, Q3 of eight Nx=6 devices, the core resistors 1 µm wide, and xo1 at twenty units for the 200 µA of i_vco: v_amp sigma 0.95%. vg now carries about three times its former gate, and the 4 µA tail pulled it back slowly after start-up. The bias bench's cold start left v_amp 0.11% and v_preset 0.31% off in the TRIM state at slow, against about 1e-5% before, and the row still held.
5. As 4 with a 32/8 µm pair, a 15.75/8 µm load and a 10 µA tail. The start-up was fast again, but `signoff sim signoff/sspll.toml bias --corner tt,slow,fast` found no operating point for the settled deck at tt with any of its three aids, and the crossings run failed the same way at fast_passives_slow for tail code 0. We reran the bias bench's three operating-point decks (settled, tail codes 0 and 31) with no aids at tt, slow, fast, fast_hot_low, slow_passives_fast and fast_passives_slow models and at −40, 0, 27, 70 and 125 °C, 90 runs for each core. 11 failed with this core and 12 with attempt 4's, against none with the old core or with attempt 3's. With Q1 of twelve devices and Q2 of twelve Nx=8 devices, 18 failed. With Q2 built of Nx=4 devices (ten and twenty, or twelve and twenty-four) none failed.

## Fix

Q1 is ten Nx=1 devices, Q2 twenty Nx=4 devices and Q3 ten Nx=3 devices, so the ratio's error is 3.9%. xr1 is 54.44 µm and xr2a and xr2b 404.1 µm, all 1 µm wide, and xmp6 is 11.78 µm for the 10 µA unit. The pair is 32/8 µm, about 0.35 mV of offset sigma, on a 15.75/8 µm load and a 10 µA tail. With this core and the 4 µA tail, v_amp was still 0.5% high 3 µs after a 0.2 µs supply ramp at slow and 125 °C; with the 10 µA tail it is within 0.1% after 1.5 µs (scratch deck).

In the scratch split, v_amp's sigma is 0.98% over 100 seeds, and the sigma of a single 10 µA PTAT output fell from 17.5% to 5.2%. The 90-run sweep found no failure, and neither did 36 runs of the design deck's first DC point over corners and temperatures, where the old core failed once.

The design deck copies give the flat current and the three voltages within 0.1% of the old core, and the PTAT unit within 0.4%, at tt, slow and fast and at −40, 27 and 125 °C, except at fast and 125 °C. There the PTAT unit is 0.9% lower (14.76 against 14.90 µA) and v_amp 0.2% lower, because the old amplifier had a systematic offset of −0.76 mV at that corner, which had raised both, and the new one has −0.14 mV.

## Figures

From `signoff sim signoff/sspll.toml amp --corner tt --samples 20 --at temp=27` (schematic):

| Core | v_amp sigma | trimmed swing sigma |
|---|---|---|
| single Q1 and Q2, 4/2 µm pair | 16.1 mV (3.6%) | 3.91% |
| ten and twenty HBTs, 32/8 µm pair | 4.28 mV (0.95%) | 2.93% |

Most of what remains of the trimmed swing's spread comes from amp_detect's own devices, which this change does not touch. Over these 20 samples the trimmed swing still runs from −5.9% to +6.0%.
