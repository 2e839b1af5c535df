Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that is now in the netlists. The figures come from scratch runs of the schematic at the corner named.

CTAT loop oscillation
---------------------

The first core ran into a relaxation oscillation of VX and NA after start-up at tt. The CTAT loop had 64 dB of gain and crossed over near 15 MHz, above the poles at VX and VCP, with 0.8 pF at NA. M7 was given a source resistor R7 of 100 kohm, which lowers the loop gain to 45 dB, and the capacitor at NA was raised to 5 pF (70 degrees at tt). When the mirror units were later enlarged for matching, the pole at VCP fell below 1 MHz and the margin dropped to 39 degrees, so the capacitor at NA is now 25 pF (5 pF of MIM over 20 pF of nfet gate), for 72 to 77 degrees at the three corners.

Core supply rejection
---------------------

The first core gave only 36 dB of DC supply rejection at VCORE (29 dB at VREF). Two causes were found in AC runs of the core alone. The drain of M2 sat on VBP, which follows VDD, and its drain-induced barrier lowering moved IPTAT by 9 %/V. The cascode bias of the CTAT mirror came from an nfet sharing the gate of M7 but not its source resistor, so it pulled the bias node to the floor and the CTAT mirror lost its cascodes. M2 now has its own cascode (M2CAS, gate VNC), and the CTAT mirror shares the PTAT mirror's cascode bias. The core then gives 60 dB at tt and 56 dB at ss_cold.

M2 out of saturation
--------------------

With the first VNC bias, M2 kept only 76 mV of VDS at tt, about three thermal voltages, so IPTAT still moved by 1.6 %/V through M2's drain. The VNC diode was made narrower and longer (W = 1 um, L = 8 um), which raises VNC by about 170 mV and gives M2 210 mV of VDS at tt.

CTAT loop saturated at ss_cold
------------------------------

At ss_cold the CTAT loop settled with NA near 1.57 V and VX 30 mV low. The cascode bias of the CTAT mirror was sunk by a device sharing R7 with M7, so it could never fall below the voltage across R7, and the CTAT mirror ran out of headroom. Sharing the PTAT mirror's cascode bias VBPC removed this, because the two mirrors run at the same current density.

False operating point at ff_hot
-------------------------------

With fixed node sets the operating point at ff_hot converged to a state with VBP at 14 mV and the NMOS side of the core off, which the start-up cannot see because its PMOS copies are on. The benches that start from an operating point now set VBP and VCP to vdd - 1.15 V and VBPC to vdd - 1.3 V, and check the voltage across R1 before any figure is taken.

Output mismatch
---------------

The first 30-sample mismatch run gave a sigma of 12.7 mV at VREF, with 5.4 mV at VCORE. The PMOS mirror units (40 um2 each) and R3 (19 um2 of 0.35 um poly, 0.47 % sigma) dominated, the CTAT copy into R3 most of all because the CTAT term is 69 % of VCORE. The PMOS unit is now 20/8 um (160 um2), R2 and R3 are 1.41 um poly and R1 is 2 um generic poly, which gives 2.7 mV at VCORE and 7.5 mV at VREF with the first-cut buffer.

Buffer loop gain with the planned divider
-----------------------------------------

With four 45 kohm divider units the divider is the only load of the output stage, and the loop gain stays near 33 dB whatever the transistors do. The divider units were raised to 1 Mohm each, with a 0.8 pF MIM across the top unit to cancel the pole of the tap resistance into the input pair.

Buffer output resistance under the DAC load
-------------------------------------------

The first-cut buffer had a closed-loop output resistance of about 4.4 kohm, so the 1.4 uA that the SAR DAC draws on average sagged VREF by 6.1 mV at tt, and the dac bench read 4.9 to 10.7 mV against the 2 mV limit. The per-step droop on the decoupling capacitor is only about 0.45 mV, and the plan had counted only that.
