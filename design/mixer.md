# Sizing of the mixer

## 1 Origin

This note records the hand sizing that design/mixer.json held before the sizer was built, with its key origin "hand". The sizer (`alymixsizer size spec/mixer.toml`, note Sizer of the mixer) has replaced it, and design/sizing.md reports the present design. The hand sizing is kept as tests/cases/design_hand.json, because the RF study ran on it and the netlist tests read it. The transconductor cell mixer_gm was sized first (sections 2 to 5). The switch quad, the loads, the coupling, the LO bias and the replica were then sized by hand around it (sections 6 to 8). Every figure of this note belongs to the hand sizing.

## 2 Choice

The transconductor is two self-biased inverters that share a local supply node vloc, fed from VDD through the rppd resistor Rdd and decoupled to ground by a cap_cmim. The plain inverter of the first probe in architecture section 4.1 (Wn = 60 um, Wp = 120 um, no Rdd) spreads its current about four times between ff at 1.2 V and ss at 1.08 V, so it cannot meet both the current budget and the noise row. Rdd makes the local supply fall as the current rises. Wide devices then keep the noise low at ss and 1.08 V while Rdd holds the current at ff and 1.2 V inside the 2.2 mA budget of the transconductor.

The chosen sizes are listed in the following table. The resistances are those of an ngspice operating point of each rppd alone at tt, the one of RF as printed by the hand-estimate test in tests/test_noise_bench.py.

| Element | Instance | Size |
|---|---|---|
| NMOS of each inverter | xmna, xmnb | W = 200 um, L = 0.3 um, 40 fingers of 5 um |
| PMOS of each inverter | xmpa, xmpb | W = 400 um, L = 0.3 um, 80 fingers of 5 um, bulk at vloc |
| Feedback resistor RF | xrfa, xrfb | rppd, w = 1 um, l = 5.565 um, 1.50 kohm at tt, chosen by the RF study |
| Supply resistor Rdd | xrdd | rppd, w = 10 um, l = 8 um, 215 ohm at tt |
| Decoupling of vloc | xcdec | cap_cmim, 30 um by 30 um |

The PMOS bulk is tied to vloc, so the PMOS threshold does not rise with the drop across Rdd. The PMOS current source feed of architecture section 4.1 is not used in this first sizing. RF was first set near the middle of the range of the folded mixer reference, at l = 6 um (1.61 kohm). The RF study (`alymixsizer study`, note RF study and the gain prediction) then chose 1.50 kohm, and the design file took that size. The figures of sections 3 to 8 were taken at l = 6 um, before that change, and section 4 of that note lists those that moved.

## 3 Figures on the schematic

The transconductor current and noise on the schematic are listed below for each corner point. They were printed by `signoff sim signoff/mixer.toml noise --schematic`, at the corner and supply of each line. The noise bench loads the outputs of mixer_gm with the rest of the mixer (section 6) and holds the LO pins at their DC bias through 50 ohm, so the current it prints (idd_ma) is the DC supply current of the whole mixer with the LO off. The transconductor alone draws that current less the switch quad and the replica, whose currents with the LO off are in section 7.

| Corner | VDD (V) | Mixer current, LO off (mA) | Noise (nV/rtHz) |
|---|---|---|---|
| tt | 1.08 | 1.58 | 1.54 |
| tt | 1.2 | 2.02 | 1.42 |
| tt | 1.32 | 2.48 | 1.34 |
| ss | 1.08 | 1.18 | 1.70 |
| ss | 1.2 | 1.57 | 1.54 |
| ss | 1.32 | 1.97 | 1.44 |
| ff | 1.08 | 2.08 | 1.40 |
| ff | 1.2 | 2.57 | 1.32 |
| ff | 1.32 | 3.09 | 1.25 |

The worst noise is 1.70 nV/rtHz at ss and 1.08 V, 15% inside the 2 nV/rtHz row. An earlier bench, which loaded each output with a stand-in of 2 pF, 500 ohm, 100 fF and 100 ohm, gave the same worst figure to three digits. At ff and 1.2 V the transconductor draws 2.07 mA with the LO off (2.57 mA less 0.43 mA of quad and 0.07 mA of replica), inside its 2.2 mA budget. The supply current row is judged with the LO on by the gain bench (section 8).

## 4 Figures after extraction

The layout drawn by layout/build.py passes DRC and LVS in the whole `signoff run signoff/mixer.toml` of the present work. That run gives an area of 1650 um2, and its extraction with wire resistance (parasitics = "rc") adds 372 fF of wiring capacitance and 1168 wire resistors. The noise at each corner point of the extracted cell is listed below beside the schematic figure. The extracted column comes from the whole run of the present work (build/signoff/mixer/spec/values.csv, netlist "layout"), in which the noise bench loads the extracted mixer_gm with the schematic of the rest of the mixer (section 6), and the schematic column from the runs of section 3.

| Corner | VDD (V) | Schematic (nV/rtHz) | Extracted (nV/rtHz) |
|---|---|---|---|
| tt | 1.08 | 1.54 | 1.57 |
| tt | 1.2 | 1.42 | 1.46 |
| tt | 1.32 | 1.34 | 1.38 |
| ss | 1.08 | 1.70 | 1.73 |
| ss | 1.2 | 1.54 | 1.58 |
| ss | 1.32 | 1.44 | 1.47 |
| ff | 1.08 | 1.40 | 1.43 |
| ff | 1.2 | 1.32 | 1.35 |
| ff | 1.32 | 1.25 | 1.29 |

The worst point stays at ss and 1.08 V, where extraction raises the noise by 2%, to 1.73 nV/rtHz, 13% inside the row. An earlier whole run of the same layout with capacitance alone (parasitics = "c") and the stand-in load gave 1.70 nV/rtHz at that point, equal to the schematic, so the rise comes from the wire resistance and not from the wiring capacitance.

## 5 Nets at the rppd bodies

Magic's extraction of mixer_gm writes three nets that connect to no device terminal and carry only capacitance: a_n2384_8534#, a_2184_8534# and a_n1000_8534#. Each is the body of one rppd resistor, and none is a floating conductor, so the layout is left as it is. This section was written from the files of a whole `signoff run signoff/mixer.toml` (by `make signoff`) of the layout of project commit 677b5f6, whose GDS is byte-identical to that of the commit before it: flat.ext and flat.spice (extraction for LVS) and rc/flat.spice (extraction with wire resistance) under build/signoff/mixer/cells/mixer_gm/, and the GDS that `make layout` writes.

The kit's rppd PCell draws the body of the resistor on PolyRes (128/0), under SalBlock, pSD, EXTBlock and the thermal marker HeatRes (52/0). It draws GatPoly (5/0) only at the two heads, under the contacts and Metal1. Magic's input rules for the kit turn PolyRes under EXTBlock, SalBlock and pSD into its layer pres and ignore HeatRes. Its extraction rule `device rsubcircuit rppd pres *poly ...` then makes each pres region a resistor device. As with a transistor's gate, the region under the device layer becomes a node of its own, and Magic names it by the lower-left corner of the region (a_x_y#, in units of 5 nm). The three nets are therefore the three PolyRes bodies, as the following table shows.

| Net | Lower-left corner (um) | Area (um2) | Resistor | Capacitance to vss (fF) |
|---|---|---|---|---|
| a_n2384_8534# | (-11.92, 42.67) | 6 | RF of the rf_p half (xrfa), w = 1 um, l = 6 um | 1.11 |
| a_2184_8534# | (10.92, 42.67) | 6 | RF of the rf_n half (xrfb), the mirror image | 1.11 |
| a_n1000_8534# | (-5.00, 42.67) | 80 | Rdd (xrdd), w = 10 um, l = 8 um | 8.35 |

The corners are those of the PolyRes boxes that layout/build.py places: the RF PCells at x = -11.92 um and, mirrored, at x = 11.92 um, and the Rdd PCell at x = -5.00 um, all at y = 42.67 um. The areas equal w times l of each resistor.

The lines of flat.ext that show it are the node lines, whose layer is pres, and the device lines, in which the body stands in the place of a gate, between the substrate (label5x, vss) and the two terminals:

```
node "a_n2384_8534#" 1560 1108.6 -2384 8534 pres ... 240000 2800 0 0
node "a_n1000_8534#" 325 8348.99 -1000 8534 pres ... 3200000 7200 0 0
device rsubckt rppd 2184 8534 2185 8535 w=200 l=1200 "label5x" "a_2184_8534#" 0 0 "label3x" 200 17200,572 "label2x" 200 17200,572
device rsubckt rppd -1000 8534 -999 8535 w=2000 l=1600 "label5x" "a_n1000_8534#" 0 0 "label4x" 2000 172000,4172 "w_n3218_2942#" 2000 172000,4172
device rsubckt rppd -2384 8534 -2383 8535 w=200 l=1200 "label5x" "a_n2384_8534#" 0 0 "label1x" 200 17200,572 "label0x" 200 17200,572
```

In the extracted netlist the labels stand for the ports: label0x is rf_p, label1x out_n, label2x rf_n, label3x out_p, label4x vdd and label5x vss, and w_n3218_2942# is the well node vloc. ext2spice writes each rppd with its two terminals and the substrate and leaves the body node out, so that the body keeps only its capacitors:

```
X136 label1x label0x label5x rppd l=6u w=1u
X176 label4x w_n3218_2942# label5x rppd l=8u w=10u
X193 label3x label2x label5x rppd l=6u w=1u
C28 a_2184_8534# label5x 1.1086f
C30 a_n1000_8534# label5x 8.34899f
C32 a_n2384_8534# label5x 1.1086f
```

rc/flat.spice holds the same three nodes with the same capacitors to vss (its lines C24 to C26). On the chip each body is the resistor itself and is joined to both of its terminals through its own resistance, so nothing is to be tied. The artefact is in the netlist only: the body capacitance hangs on a node with no path to the terminals, and the extracted netlist leaves it out of the load on them. Half of each body's capacitance would sit at each end. The body of RF adds about 0.55 fF at each end, next to a gate capacitance of about 1.5 pF per inverter input (200 um at 2.44 fF/um and 400 um at 2.62 fF/um, from `alymixsizer gmid` at tt, L = 0.3 um and gm/ID = 12). The body of Rdd adds about 4.2 fF at each end, at vdd and at vloc, which the 30 um by 30 um cap_cmim decouples. Both are well under 1% of the capacitance already at those nodes, so by this estimate the missing load moves the extracted figures of section 4 far less than their 2% rise over the schematic. The estimate uses table values at one bias and was not checked by a simulation with the body capacitance restored.

## 6 Switch quad, loads, coupling and LO bias

The rest of the mixer follows architecture section 1. Each transconductor output drives the common source of one switch pair through a cap_cmim Cc, and each common source returns to vss through an rppd RB. The quad drains meet the rppd loads RL, which go to vdd. The LO reaches the switch gates through a cap_cmim Clo on each side, and the gates are biased through an rppd RG from the node vbias. vbias is the drain and gate of a diode-connected replica NMOS, fed from vdd through an rppd Rrep, so the gate bias follows the NMOS threshold over process and supply. The chosen sizes are listed in the following table. The resistances and capacitances at tt are those of an ngspice operating point or AC run of each element alone with the typical passive models (res_typ, cap_typ).

| Element | Cell and instances | Size | Value at tt |
|---|---|---|---|
| Switch | mixer_switch, xm1a to xm4b | W = 20 um, L = 0.13 um, 4 fingers of 5 um, drawn as two units of 10 um and 2 fingers | |
| Switch dummies | mixer_switch, xdal, xdar, xdbl, xdbr | one finger of 5 um at each end of each row, every terminal on vss | |
| Load segment | mixer_load, xrlpa, xrlpb, xrlna, xrlnb | rppd, w = 1 um, l = 8 um, two in parallel for each RL | 2.13 kohm, so RL = 1.06 kohm |
| Load dummies | mixer_load, xrdl, xrdr | rppd as a segment, both ends on vss | |
| Cc | mixer, xccp, xccn | cap_cmim, 26 um by 26 um | 1.02 pF |
| RB | mixer, xrbp, xrbn | rppd, w = 1 um, l = 5 um | 1.35 kohm |
| Clo | mixer, xclp, xcln | cap_cmim, 18 um by 18 um | 0.49 pF |
| RG | mixer, xrgp, xrgn | rppd, w = 0.5 um, l = 20 um | 10.3 kohm |
| Rrep | mixer, xrrep | rppd, w = 0.5 um, l = 15 um | 7.76 kohm |
| Replica NMOS | mixer, xmrep | W = 1 um, L = 0.13 um, one finger | |

The quad is drawn in two rows of four units, switches 1, 2, 3 and 4 in the first row and 4, 3, 2 and 1 in the second, so every switch has its centroid at the middle of the array. Switches 1 and 2 form the pair on src_p and switches 3 and 4 the pair on src_n. The loads are one row of four segments in the order of if_p, if_n, if_n and if_p between two dummies. The schematic carries the dummies as the layout will draw them.

Cc is 64 ohm at 2.44 GHz, well below the switch-pair input of about 330 ohm (1/gm of a pair at 3.0 mS at tt and 1.2 V with the LO off), and RB of 1.35 kohm takes about a fifth of the arriving current away from the switches. The gates carry 8 fF each at the operating point, so Clo passes more than 90% of the LO to them even when the switches conduct and their capacitance grows several times. RG with Clo sets the gate bias time constant at 10.3 kohm times 0.5 pF, about 5 ns, inside the 10 ns of the risk table of architecture section 10. The replica runs at gm/ID of 6.7 and sets vbias at 0.73 V at tt and 1.2 V, where the switches sit at 20 mV above their threshold of 0.46 V.

## 7 Switch current and P1dB

Architecture section 4.2 holds the DC current of each switch pair at no less than 0.75 times the peak RF current that arrives at the pair at -20 dBm, so the ratio of the arriving peak to the pair current must be 1.333 or less. Both figures were taken at every corner point from the mixer schematic with the bench source of benches/gain.sp at -20 dBm: the pair current as the sum of the drain currents of switches 1 and 2 at the operating point with the LO off, and the arriving current from an AC run at 2.44 GHz as the current through Cc less the current through RB. The runs were one-off decks built from benches/gain.sp by the tool's deck composer (alymixsizer.ngspice.compose) on the committed cells/*.spice, and their script was not kept. The results are listed in the following table, together with the transconductance of one inverter (gmn + gmp), the pin amplitude at -20 dBm and the share of the inverter's RF current that arrives at the pair.

| Corner | VDD (V) | gmn + gmp (mS) | Pin peak (mV) | Arriving peak (uA) | Share | Pair current, LO off (uA) | Ratio | Replica (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | 19.1 | 24.1 | 180 | 0.39 | 170 | 1.06 | 48 |
| tt | 1.2 | 23.1 | 22.9 | 210 | 0.40 | 188 | 1.12 | 60 |
| tt | 1.32 | 26.8 | 21.9 | 238 | 0.41 | 205 | 1.16 | 72 |
| ss | 1.08 | 15.1 | 25.9 | 154 | 0.39 | 146 | 1.06 | 40 |
| ss | 1.2 | 19.0 | 24.4 | 186 | 0.40 | 163 | 1.14 | 51 |
| ss | 1.32 | 22.7 | 23.2 | 215 | 0.41 | 179 | 1.20 | 62 |
| ff | 1.08 | 23.6 | 22.5 | 208 | 0.39 | 196 | 1.06 | 58 |
| ff | 1.2 | 27.7 | 21.4 | 237 | 0.40 | 216 | 1.10 | 71 |
| ff | 1.32 | 31.6 | 20.6 | 264 | 0.41 | 235 | 1.12 | 85 |

The rule holds at every point, worst at ss and 1.32 V with a ratio of 1.20, 10% inside the bound. A first choice of RB with l = 10 um (2.6 kohm) gave ratios of 1.46 to 1.59, and l = 7 um still gave 1.43 at ss and 1.32 V, so RB was shortened to 5 um. A shorter RB raises the pair current and lowers the share that arrives, and both lower the ratio. The end that binds is ss at 1.32 V rather than ff at 1.32 V, because the replica current, and with it the pair current, spreads less over process than gm does.

With the LO on, commutation rectifies part of the LO at the common sources, and the mean pair current rises. The gain bench at tt and 1.2 V (`signoff sim signoff/mixer.toml gain --schematic --corner tt`) gives a mean of 0.353 V at src_p over the last IF period, which is 261 uA through RB, against 188 uA with the LO off. A pair loses 1 dB of fundamental when the arriving peak reaches about 1.5 times its current, so by hand the P1dB at tt and 1.2 V lies at -20 dBm + 20 log10(1.5 x 261 uA / 210 uA) = -14.6 dBm. benches/p1db.sp centres its grid on this prediction, rounded to -14.5 dBm (centre_dbm), and sets its six levels at -3.75 dB, -2.25 dB, -0.75 dB, +0.75 dB, +2.25 dB and +3.75 dB from it. The bench reads -14.5 dBm at that point (section 8), and the prediction with the LO-off current (-17.4 dBm) would have been 3 dB low.

The quad draws 0.59 mA at ff and 1.2 V with the LO on (293 uA in each pair from the gain bench), against the 0.4 mA of the budget of architecture section 4.1. The transconductor (2.07 mA) and the replica (0.07 mA) stay inside their budgets, and the sum with the LO on is 2.73 mA, 9% inside the 3 mA row. The margin line of the budget (0.3 mA) therefore holds the excess of the quad.

## 8 Gain by hand

The square-wave gain of architecture section 4.3 is CG = 20 log10((2/pi)(gmn + gmp) RL). At tt and 1.2 V, gmn + gmp is 23.1 mS and RL is 1.06 kohm, so the bare formula gives 20 log10(0.637 x 23.1 mS x 1.06 kohm) = 23.9 dB. The share in the table of section 7 says that only 0.40 of the inverter's RF current reaches the pair, which takes 8.0 dB off, to 15.9 dB. The gain bench reads 15.35 dB at that point (`signoff sim signoff/mixer.toml gain --schematic --corner tt`). The remaining 0.5 dB is the finite slope of the 0.3 V sine LO, which commutes the pair more slowly than a square wave. The share of 0.40 is lower than the plan expected, because the Miller capacitance of the wide inverters and their drain junctions load each output, by 0.2 pF to 0.3 pF at 2.44 GHz according to architecture section 4.3. The sizer will weigh that against the noise row, which the wide inverters hold.

The lowest gain of the nine corner points is 12.63 dB at ss and 1.08 V, 4.6 dB above the 8 dB row. At 1.0 V and tt the 40 Monte Carlo samples read 12.18 dB to 12.40 dB, well above the 7 dB median of architecture section 4.4.
