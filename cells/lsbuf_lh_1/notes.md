# lsbuf_lh_1

`lsbuf_lh_1` takes A from the low supply VDDL (0.4 V to 0.6 V) to X on VPWR (1.8 V). It is a current-mode stage whose two pull devices on the output node OB are both set by lvt nfets with VDDL on their gates, so that their ratio holds at every corner and temperature however weak VDDL leaves them. A drives the input device, whose current a pfet mirror copies three times onto OB. A reference device, the same lvt nfet held on by VDDL, sets a current that a second pfet mirror and an nfet mirror copy once onto OB as the pull-down. With A high OB is pulled up by three units against one, and with A low by none against one. Two inverters on VPWR buffer OB to X. The stage needs no A_N and no pull-up from VDDL, so it has no VDDL well island, and VDDL drives gates only.

Only the schematic exists so far (`schematic.spice`). The generator can now tie a gate to the met2 VDDL strap (the rows document, "Low-supply strap"), which is how VDDL would reach the reference device, but the cell's own stick description is not written yet.

| device | model | W (um) | L (um) | drain, gate, source |
|---|---|---|---|---|
| `Xinput` | nfet_01v8_lvt | 0.42 | 1 | D1, A, VGND |
| `Xinput_diode` | pfet_01v8 | 0.42 | 0.15 | D1, D1, VPWR |
| `Xinput_mirror` | pfet_01v8 | 3 x 0.42 | 0.15 | OB, D1, VPWR |
| `Xref` | nfet_01v8_lvt | 0.42 | 1 | P6, VDDL, VGND |
| `Xref_diode` | pfet_01v8 | 0.42 | 0.15 | P6, P6, VPWR |
| `Xref_mirror` | pfet_01v8 | 0.42 | 0.15 | N9, P6, VPWR |
| `Xsink_diode` | nfet_01v8 | 0.42 | 0.5 | N9, N9, VGND |
| `Xsink` | nfet_01v8 | 0.42 | 0.5 | OB, N9, VGND |
| `Xbuffer1_n`, `Xbuffer1_p` | nfet_01v8, pfet_01v8 | 0.42, 0.42 | 0.15 | XN, OB |
| `Xbuffer2_n`, `Xbuffer2_p` | nfet_01v8, pfet_01v8 | 0.42, 0.84 | 0.15 | X, XN |

## How the topology was chosen

The candidates ran in plain ngspice decks with the kit's combined models and `gmin` of 1e-15, at ss, ff, sf and fs, -40 C and 125 C, 0.4 V and 0.6 V of VDDL and 1.8 V of VPWR: 16 points, each judged by levels at the ends of 50 us windows as the shifter bench judges them. The cell must also work as a buffer with VPWR and VDDL both at 0.6 V at sf and fs, with 1 us a vector as signoff's logic check gives it. The decks are not kept in the repository.

| candidate | of the 16 points | buffer at 0.6 V, 1 us a vector |
|---|---|---|
| lvt input, lvt load held on by VDDL, pfet_01v8_hvt mirror of 0.42/0.35 um, 2:1 | 16 | fails at sf and fs (with 50 us windows) |
| the same with a 3:1 mirror | 15 (fails fs, -40 C, 0.4 V) | not run |
| the same with pfet_01v8 mirrors, 2:1 | 16 | fails at sf and fs (with 50 us windows) |
| the same with the load 0.5 or 1.0 um long | 12 (fails ss and fs at -40 C) | fails at sf and fs |
| 36 other sizings of the lvt load with pfet_01v8 mirrors (2:1, 4:1 or 8:1, mirror 0.42 or 1.0 um wide, load 0.15 to 0.35 um long, input 1 or 2 um wide) | | none held at more than two of ss and fs at -40 C, 0.4 V and sf and fs in the buffer case |
| the load replaced by a reference branch, hvt mirrors of 0.42/0.35 um, 3:1 | 16 | X does not rise at sf and falls only to 0.10 V at fs |
| the reference branch with pfet_01v8 mirrors of 0.42/0.15 um, 2:1, 3:1 or 4:1 | 16 | holds |

The plain load fails the buffer case because with VPWR at 0.6 V the pfet mirror, not the input nfet, limits the pull-up, while the load nfet keeps its full drive. The reference branch limits the pull-down in the same way, so the ratio holds there too. A single 1.26 um pfet in place of three 0.42 um fingers did not convert at fs and -40 C, where the narrow devices' threshold no longer matches the wider one's, so the mirror is three fingers of the diode's own size.

The input and reference devices were first 1 um wide and 0.15 um long, which drew up to 56 uA from the supplies at ff, 125 C and 0.6 V. At 0.42/1 um the worst static current is 10 uA and the slowest edge is 780 ns.

## Results on the schematic

The shifter bench (`benches/shifter.spice`) on this schematic, run with plain ngspice at each point. Delays run from A at half of VDDL to X at half of VPWR with 5 fF on X. A negative fall delay means that X fell before A reached its midpoint, since the pull-down wins as soon as A drops a little. Static current is the larger of the two input states.

| corner | temperature (C) | VDDL (V) | converts | rise delay (ns) | fall delay (ns) | static current (nA) |
|---|---|---|---|---|---|---|
| ss | -40 | 0.4 | 1 | 637 | 581 | 3.7 |
| ss | -40 | 0.6 | 1 | 10.7 | 3.5 | 1199 |
| ss | 125 | 0.4 | 1 | 20.0 | 20.0 | 373 |
| ss | 125 | 0.6 | 1 | 5.6 | -1.0 | 2945 |
| ff | -40 | 0.4 | 1 | 99.8 | 59.8 | 120 |
| ff | -40 | 0.6 | 1 | 5.6 | -2.9 | 4910 |
| ff | 125 | 0.4 | 1 | 8.2 | 3.5 | 1442 |
| ff | 125 | 0.6 | 1 | 3.5 | -1.0 | 10169 |
| sf | -40 | 0.4 | 1 | 79.8 | 72.5 | 44.7 |
| sf | -40 | 0.6 | 1 | 5.7 | -1.1 | 4507 |
| sf | 125 | 0.4 | 1 | 10.1 | 5.0 | 1249 |
| sf | 125 | 0.6 | 1 | 3.5 | -1.0 | 9169 |
| fs | -40 | 0.4 | 1 | 780 | 546 | 33.0 |
| fs | -40 | 0.6 | 1 | 10.7 | 2.1 | 1114 |
| fs | 125 | 0.4 | 1 | 20.0 | 20.0 | 421 |
| fs | 125 | 0.6 | 1 | 5.3 | -1.0 | 5471 |

## What is still open

- The static current is the price of a stage that tracks its input device. At ff, 125 C and 0.6 V it is 10 uA, against well under 1 nA for a latch.
- The bench's energy figure is not yet a fair one for this stage. Each edge's window is three times the slower delay, at least 1 us, less the standing power at its end. Where a static current of uA settles more slowly than the edge, that subtraction leaves the figure negative at 6 of the 16 points.
- The kit's `sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4` cannot be run from the kit's netlist. Its output pull-downs lead to an internal node (`a_424_82#`) that no device joins to VGND, so X stayed near 0.9 V even with VDDL at 1.8 V. The report beside the kit waits for the drawn cell, and for a way to run the kit's x4 cell.
- The kit's x1 cell, `sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1`, does run from its netlist. On the same bench, wrapped in our ports, it converted at 4 of the 16 points: ff and fs at 125 C, at both swings, with delays of 0.7 us to 18.7 us. This schematic converts at all 16.
- Mismatch (`shifter_mismatch`) has not been run.
