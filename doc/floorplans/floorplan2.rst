Core floorplan 2
================

R1 was folded into twelve units of 2 x 97.5 um beside the resistor and filter rows, and spines whose heights do not overlap shared lane columns (the lane went from 30.8 to 22.4 um). The core measured 198.3 x 267.7 um, 53,203 um² as ``signoff run signoff/nelda_core.toml`` reported it. The width was still set by the NMOS rows with the CTAT gate block beside them (193.6 um), and the height by nine channels of one met2 track a net, every track running back to the lane.
