# Model bench: amp_detect's threshold search stopped on the amp bench's new points

In the .ci/run of commit 945abbf the model bench stopped at tt, slow and fast after about four CPU minutes with "ValueError: too many values to unpack (expected 4)" in amp_threshold. The amp bench's `simulate` had gained a fifth field in each point, the preamplifier's margin, which its guided search uses to place the next probe. The model bench unpacked every point into four names, and its test stub still returned four fields, so the suite passed while the bench could not run. No model row had a figure in that run, and the filter-swap fault, which reruns the model bench, caught nothing.

The model bench now reads a point's source, measured swing and decision by position (commit 291caba), and the test stub returns the amp bench's own five fields. `signoff sim signoff/sspll.toml model --corner CORNER` on 291caba then ran at tt, slow and fast and printed the figures of the run of bef9899 to every digit (bandwidth 5.90523, 4.11192 and 6.94121 MHz, schematic blocks in the model).
