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
