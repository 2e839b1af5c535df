Core floorplan 1
================

The first drawing of the core with the trim string and tree, the interdigitated mirror and the unit devices of layout/kit.py measured 218.1 x 267.2 um, 58,405 um² as ``signoff run signoff/nelda_core.toml`` reported it, against the 36,000 um² of row core_area. R1 stood in a column of its own over the whole height, the tree took a full-width row below the filter, the CTAT gate block (102 um wide) stood beside a thin M1/M2 band, and the resistor and filter rows left 60 to 75 um empty at their right. LVS, Magic and KLayout DRC and the antenna check were clean.
