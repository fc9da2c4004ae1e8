# Sizing of the transconductor

## 1 Origin

The sizing in design/mixer.json was set without the sizer, which is not built yet. Its key origin is "hand". It sizes only the transconductor cell mixer_gm, and the sizer will replace it.

## 2 Choice

The transconductor is two self-biased inverters that share a local supply node vloc, fed from VDD through the rppd resistor Rdd and decoupled to ground by a cap_cmim. The plain inverter of the first probe in architecture section 4.1 (Wn = 60 um, Wp = 120 um, no Rdd) spreads its current about four times between ff at 1.2 V and ss at 1.08 V, so it cannot meet both the current budget and the noise row. Rdd makes the local supply fall as the current rises. Wide devices then keep the noise low at ss and 1.08 V while Rdd holds the current at ff and 1.2 V inside the 2.2 mA budget of the transconductor.

The chosen sizes are listed in the following table. The resistances are those of an ngspice operating point of each rppd alone at tt, the one of RF as printed by the hand-estimate test in tests/test_noise_bench.py.

| Element | Instance | Size |
|---|---|---|
| NMOS of each inverter | xmna, xmnb | W = 200 um, L = 0.3 um, 40 fingers of 5 um |
| PMOS of each inverter | xmpa, xmpb | W = 400 um, L = 0.3 um, 80 fingers of 5 um, bulk at vloc |
| Feedback resistor RF | xrfa, xrfb | rppd, w = 1 um, l = 6 um, 1.61 kohm at tt |
| Supply resistor Rdd | xrdd | rppd, w = 10 um, l = 8 um, 215 ohm at tt |
| Decoupling of vloc | xcdec | cap_cmim, 30 um by 30 um |

The PMOS bulk is tied to vloc, so the PMOS threshold does not rise with the drop across Rdd. The PMOS current source feed of architecture section 4.1 is not used in this first sizing. RF was set near the middle of the range of the folded mixer reference, and the RF study of the sizer will choose it.

## 3 Figures on the schematic

The transconductor current and noise on the schematic are listed below for each corner point. They were printed by `signoff sim signoff/mixer.toml noise --schematic`, whose noise bench also prints the DC supply current of mixer_gm (idd_ma). The current is the transconductor alone, without the switch quad and the bias.

| Corner | VDD (V) | Current (mA) | Noise (nV/rtHz) |
|---|---|---|---|
| tt | 1.08 | 1.20 | 1.54 |
| tt | 1.2 | 1.59 | 1.42 |
| tt | 1.32 | 2.00 | 1.34 |
| ss | 1.08 | 0.85 | 1.70 |
| ss | 1.2 | 1.19 | 1.54 |
| ss | 1.32 | 1.55 | 1.44 |
| ff | 1.08 | 1.62 | 1.40 |
| ff | 1.2 | 2.07 | 1.32 |
| ff | 1.32 | 2.53 | 1.25 |

The worst noise is 1.70 nV/rtHz at ss and 1.08 V, 15% inside the 2 nV/rtHz row. The current at ff and 1.2 V is 2.07 mA, inside the 2.2 mA budget. The supply current row itself is judged on the whole mixer by the gain bench, which is not built yet. The gate capacitance of these wide devices loads the RF pins and the Miller capacitance loads the outputs at 2.44 GHz, which lowers the share of RF current that reaches the switches (architecture section 4.3). The gain of this sizing is therefore open until the full mixer is simulated.

## 4 Figures after extraction

The layout drawn by layout/build.py passes DRC and LVS in the whole `signoff run signoff/mixer.toml` of the present work. That run gives an area of 1650 um2, and its extraction with wire resistance (parasitics = "rc") adds 372 fF of wiring capacitance and 1168 wire resistors. The noise at each corner point of the extracted cell is listed below beside the schematic figure. The extracted column comes from the same run (build/signoff/mixer/spec/values.csv, netlist "layout"), and the schematic column from the run of section 3.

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

The worst point stays at ss and 1.08 V, where extraction raises the noise by 2%, to 1.73 nV/rtHz, 13% inside the row. An earlier whole run of the same layout with capacitance alone (parasitics = "c") gave 1.70 nV/rtHz at that point, equal to the schematic, so the rise comes from the wire resistance and not from the wiring capacitance.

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
