# Pulling bench: the lock point fell outside the fine points at tt

In the whole sign-off run after the block repairs were merged, the pulling bench printed no figure at tt. The coarse run placed the lock point at 176.0 deg, and the first fine run read it at 156.2 deg, the second at 199.6 deg. The slope is read from a parabola at the lock point, and the bench refuses a lock point more than 12 deg outside the points, so it stopped.

Two things moved the lock point. First, the fine points landed about 15 deg away from where they were asked. The phases asked for and those measured differ by a fixed shift, which the bench took as the mean over the four coarse reads. The coarse run's reference period follows the band search's frequency, not the tank's, so the phase walks by a few degrees per period and the mean was 9.7 deg where the first edge showed 24.2 deg. Second, the mean vtune current of one run carries an offset that differs from run to run. Read from that run's folder, the fine runs gave -0.42 uA and +0.93 uA at 162 and 166 deg, and a sine fitted to four points within 60 deg turns that offset into a lock point up to 40 deg off. The Gm pair's memory of earlier samples, described in "sspd: the samplers pull the tank with the sampling phase", is the likely source.

The bench now reads the shift at the first edge of the coarse run, where the phase has not walked yet, and after each fine run it reads the shift again at that run's first edge. The lock point is fitted to every read so far, the coarse run's four and those of each fine run together, and the next fine run is moved onto it while it lies more than 12 deg from the middle of the last run's points. There are still at most two fine runs. The reads of the same runs pooled in this way give 165.1 deg after the first fine run and 175.6 deg after the second, both inside their points.

The runs below are `signoff sim signoff/sspll.toml pulling --corner CORNER` on the schematic with the new placement.

| Corner | Band, tail | Fine runs | Lock point | Pulling |
|---|---|---|---|---|
| tt | 12, 18 | 1 | 176.0 deg | 1.158 MHz/rad |
| slow | 4, 23 | 1 | 113.7 deg | 2.501 MHz/rad |
| fast | 21, 14 | 2 | -140.3 deg | 0.413 MHz/rad |

The samplers were not changed. The slow figure moved from 2.76 to 2.50 MHz/rad with the new placement alone, and the row stays unmet at tt and slow.
