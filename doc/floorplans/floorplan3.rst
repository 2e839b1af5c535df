Core floorplan 3
================

The timer's NMOS devices moved to the top NMOS row, so the M1/M2 array starts 9.3 um further left, and VCP and NA took spine columns of their own for the CTAT loop's phase margin. The core measured 188.7 x 267.7 um, 50,636 um² as ``signoff run signoff/nelda_core.toml`` reported it. About 148 channel tracks took about 97 um of the 268 um height, and the n-well band of three sparse PMOS rows (about 62 um) and the tree row spanned the full width.
