Resistors
=========

The core voltage is set in nelda_sum as VCORE = R3 (a IPTAT + b ICTAT), where IPTAT = VT ln(N) / R1 with N = 8 and ICTAT = VGS6 / R2. R3 is of the same type as R2, so the CTAT term carries no resistor coefficient. The PTAT term keeps the coefficient of R3/R1, and M6 is biased by a copy of IPTAT, so VGS6 also sees R1. The resistor type of R1 and of R2 and R3 is chosen from the kit's polysilicon resistors by their coefficients in the ngspice models.

Every figure below is printed by ``build/venv/bin/python -m nelda.resistors``, which runs the tt, ss_cold and ff_hot model corners and takes about 3 s.

Measurement
-----------

Each resistor is simulated at two drawn lengths (L = 20 um and 40 um) with 0.1 V across it, in a ``.dc temp`` sweep from -40 to 85 C in 5 C steps. R(T) of the 20 um device is fitted as R(27) (1 + tc1 dT + tc2 dT²) with dT = T - 27 C. The sheet resistance is the slope of R against drawn squares (L/W) at 27 C, and the end resistance is the intercept, summed over both ends. The corner spread is R(27) at each corner against tt.

The FET corner also moves the poly width (``sw_polycd``), so the ss_cold and ff_hot figures combine the res high or res low parameters with the FET corner's width shift.

.. list-table:: Resistors at L = 20 um, fitted about 27 C
   :header-rows: 1

   * - device
     - corner
     - R(27) (ohm)
     - tc1 (1/K)
     - tc2 (1/K²)
     - sheet (ohm/sq)
     - ends (ohm)
     - spread
   * - res_high_po_0p35
     - tt
     - 20862
     - 4.900e-4
     - 1.180e-6
     - 348.2
     - 963
     - 0
   * - res_high_po_0p35
     - ss_cold
     - 22975
     - 4.900e-4
     - 1.180e-6
     - 383.5
     - 1060
     - +10.1 %
   * - res_high_po_0p35
     - ff_hot
     - 18411
     - 4.897e-4
     - 1.179e-6
     - 307.2
     - 859
     - -11.7 %
   * - res_generic_po (W = 1 um)
     - tt
     - 1021.2
     - 8.916e-4
     - 8.443e-7
     - 51.1
     - 0
     - 0
   * - res_generic_po (W = 1 um)
     - ss_cold
     - 1206.1
     - 8.916e-4
     - 8.443e-7
     - 60.3
     - 0
     - +18.1 %
   * - res_generic_po (W = 1 um)
     - ff_hot
     - 871.6
     - 8.916e-4
     - 8.443e-7
     - 43.6
     - 0
     - -14.6 %
   * - res_xhigh_po_0p35
     - tt
     - 147306
     - -7.3e-7
     - -2.0e-8
     - 2582
     - -213
     - 0
   * - res_xhigh_po_0p35
     - ss_cold
     - 169396
     - -7.2e-7
     - -1.9e-8
     - 2969
     - -251
     - +15.0 %
   * - res_xhigh_po_0p35
     - ff_hot
     - 125215
     - -7.5e-7
     - -2.0e-8
     - 2194
     - -176
     - -15.0 %

res_high_po has one head resistor of about 720 ohm at the r0 end with no temperature coefficient, plus 0.247 um of extra body length. Its measured tc1 (4.90e-4) is therefore below the body's 5.14e-4, and it falls further for short devices. The body model also uses tnom = 30 C. res_generic_po has no end resistance, but its width is reduced by 0.056 um, so a drawn square of W = 1 um is 51.1 ohm rather than the kit's 48.2 ohm.

res_xhigh_po in ngspice
-----------------------

The body of res_xhigh_po is a behavioural resistor whose value depends on the voltage across it, and ngspice drops the tc1 and tc2 of its ``resbody`` model. Only the head resistors keep a coefficient, so the measured tc1 is about -7e-7/K at every corner instead of the -2.47e-3/K given in the model. A design that relied on this resistor's coefficient could not be verified in simulation, so it is not used in the core.

In these short runs the resistor did not misbehave otherwise. Each sweep was limited by iteration count (``itl1 = 100``, ``itl2 = 50``), and every resistor type took 53 iterations for the operating point and 26 sweep points. A copy forced with 10 uA settled at 1.47 V at tt (147275 ohm, within 0.03 % of the value at 0.1 V), so no false operating point was found. The slow solves and the false operating points of hundreds of volts were not reproduced by a lone resistor and must still be watched for in a circuit that contains one.

Gate-source voltage of M6
-------------------------

M6 is an nfet_01v8 with W = 10 um and L = 1 um, diode-connected with its body on the source. It is swept from -40 to 85 C in 1 C steps at a fixed 0.75 uA and at 0.75 uA scaled as T/R1(T), which is the IPTAT it receives in nelda_ctat.

.. list-table:: VGS6 of nfet_01v8, W = 10 um, L = 1 um
   :header-rows: 1

   * - corner
     - VGS(27) at 0.75 uA (mV)
     - slope at 0.75 uA (mV/K)
     - dT² term (uV/K²)
     - slope at IPTAT, R1 res_high_po (mV/K)
     - slope at IPTAT, R1 res_generic_po (mV/K)
   * - tt
     - 528.2
     - -0.812
     - 0.201
     - -0.687
     - -0.704
   * - ss_cold
     - 544.1
     - -0.810
     - 0.202
     - -0.684
     - -0.701
   * - ff_hot
     - 512.4
     - -0.815
     - 0.200
     - -0.689
     - -0.707

Note that the slope is smaller than the 1 to 2 mV/K often assumed for a subthreshold gate-source voltage. The PTAT term must then supply only about 0.69 mV/K, so it is close to 30 % of VCORE.

Choice of resistor pair
-----------------------

For each pair, the PTAT and CTAT weights are set so that dVCORE/dT = 0 at 27 C at tt, using VT ln(N) for V(R1), the fitted R(T) of each type and VGS6 at IPTAT through R1. The box spread of VCORE over -40 to 85 C is then given in ppm/C. The ss_cold and ff_hot columns keep the tt weights and use that corner's resistor fits and VGS6. These figures are a first-order estimate with ideal mirrors and no buffer.

.. list-table:: Box spread of VCORE (ppm/C)
   :header-rows: 1

   * - R1
     - R2 and R3
     - PTAT share at 27 C
     - tt
     - ss_cold
     - ff_hot
   * - res_high_po
     - res_high_po
     - 0.281
     - 15.6
     - 13.5
     - 18.0
   * - res_high_po
     - res_generic_po
     - 0.258
     - 24.8
     - 22.4
     - 27.4
   * - res_generic_po
     - res_high_po
     - 0.313
     - 5.0
     - 3.4
     - 8.5
   * - res_generic_po
     - res_generic_po
     - 0.286
     - 14.3
     - 12.3
     - 16.7

R1 is made of res_generic_po, and R2 and R3 of res_high_po. The larger coefficient of R1 bends the PTAT term against the upward curvature of VGS6 and leaves about 5 ppm/C at tt, against 14 to 16 ppm/C when both are of one type. The cost is area and corner tracking. At 51 ohm/sq, an R1 of about 29 kohm (V(R1) near 58 mV at 2 uA) needs about 570 squares. R3/R1 becomes a ratio of two types, so the PTAT term moves by -6.8 % at ss_cold and +3.4 % at ff_hot, which is about -2.1 % and +1.1 % of VCORE. The divider in nelda_fbdiv is res_high_po in every case.

R2 and R3 are drawn in the 1.41 um width of res_high_po (res_high_po_1p41), which the same run measures at 324.7 ohm/sq with 277.9 ohm for the two contact heads at tt, tc1 4.85e-4/K and tc2 1.17e-6/K², and a spread of +12.9 % at ss_cold and -14.0 % at ff_hot. Its coefficients are those of the 0.35 um width within 1 %, so the choice above holds. With the heads counted, one unit of 30 um (7.19 kohm at tt) serves both resistors: R2 is 31 units and R3 nine, which keeps R3/R2 at 0.2903 and lets the two be interdigitated in one array.
