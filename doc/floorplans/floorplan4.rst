Core floorplan 4
================

Tracks of different nets share a height wherever their spans do not meet, the spine columns are fixed first, the mirror's sources rise to a met4 strap, and BD and BDB are kept apart. The core measured 186.0 x 257.8 um, 48,064 um² as ``signoff run signoff/nelda_core.toml`` reported it, and 48,206 um² once the tree's switches were widened to 1.68 um. Each band is as tall as its largest block (the CTAT gate block sets 67.4 um and R1 103.3 um), so the tracks saved beside them only became padding, and the width is set twice, by the M1/M2 rows with the CTAT block and by the filter row with R1. The outlines of the blocks alone add up to 31,610 um², which leaves 4,400 um² under the limit for every channel, lane and ring, where this floorplan uses about 16,400 um². A floorplan that meets the row must replan the CTAT and filter capacitors and the full-width n-well band rather than the wiring.
