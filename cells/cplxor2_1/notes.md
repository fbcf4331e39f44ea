# cplxor2_1

`cplxor2_1` gives X = A ^ B and Y = !(A ^ B) from both polarities of each input, in complementary pass-transistor logic. Four nfet_01v8_lvt pass devices make two pass nodes: N1 = A ^ B (A through B_N, A_N through B) and N2 = !(A ^ B) (A through B, A_N through B_N). One of them is always driven low through an nfet whose gate is high, and that node turns on a pfet that pulls the other one up to VPWR, so the pair of cross-coupled keepers restores the threshold that the nfets lose. A restoring inverter on each node drives the outputs: X from N2 and Y from N1.

| device | model | W on rows272 (um) | W on rows333 (um) | L (um) | drain, gate, source |
|---|---|---|---|---|---|
| `Xpass1` | nfet_01v8_lvt | 0.42 | 0.42 | 0.15 | A, B_N, N1 |
| `Xpass2` | nfet_01v8_lvt | 0.42 | 0.42 | 0.15 | A_N, B, N1 |
| `Xpass3` | nfet_01v8_lvt | 0.42 | 0.42 | 0.15 | A, B, N2 |
| `Xpass4` | nfet_01v8_lvt | 0.42 | 0.42 | 0.15 | A_N, B_N, N2 |
| `Xkeep1` | pfet_01v8 | 0.42 | 0.42 | 0.25 | N1, N2, VPWR |
| `Xkeep2` | pfet_01v8 | 0.42 | 0.42 | 0.25 | N2, N1, VPWR |
| `Xrestore_x_n` | nfet_01v8 | 0.42 | 0.65 | 0.15 | X, N2, VGND |
| `Xrestore_x_p` | pfet_01v8 | 0.5 | 1.2 | 0.15 | X, N2, VPWR |
| `Xrestore_y_n` | nfet_01v8 | 0.42 | 0.65 | 0.15 | Y, N1, VGND |
| `Xrestore_y_p` | pfet_01v8 | 0.5 | 1.2 | 0.15 | Y, N1, VPWR |

The inputs must be complementary pairs. signoff's entry for the cell says so (`legal = "(A ^ A_N) & (B ^ B_N)"`), the characteriser switches each complement against its true pin (`complements` in `logic.toml`), and the Verilog view gives x on both outputs when a pair is not complementary.

## Why the keepers

The plain CPL gate, with four pass devices and two restoring inverters, misses its levels at both 0.6 V corners for the reason that the first mux did. At fs the lvt pass devices leave the high pass node well short of the restoring inverter's switching point within 1 us, and at sf an hvt pull-up is too weak to bring the output up. A keeper gated by the output cannot start the change. A cross-coupled pair gated by the other pass node can, because that node is driven low hard by an nfet with a full gate.

These comparisons come from plain ngspice decks with the kit's combined models. They ran the candidates side by side with 2 fF on each output, ideal complementary inputs with 5 ns edges, and each output read 0.9 us into each 1 us vector, over 11 vectors of A and B that take every single-input change. A level counts as wrong outside 10% of its rail, with 22 levels in all. The decks are not kept in the repository.

| candidate | wrong at sf, 0.6 V | wrong at fs, 0.6 V |
|---|---|---|
| plain CPL: pass devices 0.625 um, restoring nfet 0.65 um (lvt or standard), hvt pull-up 0.75 um | 8 of 22 | 10 of 22 |
| keepers pfet_01v8_hvt 0.42/1.0 um | 8 of 22 | 10 of 22 |
| keepers pfet_01v8 0.42/1.0 um | 8 of 22 | 8 of 22 |
| keepers pfet_01v8_hvt 0.42/0.15 um, hvt pull-up 0.75 um | 8 of 22 | 0 of 22 |
| keepers pfet_01v8_hvt 0.42/0.15 um, hvt pull-up 1.5 um | 0 of 22 (within 0.028 V) | 0 of 22 |
| keepers pfet_01v8 0.42/0.15 um, every other device 0.42 um, pfet_01v8 pull-up | 0 of 22 | 0 of 22 (within 0.002 V) |
| the same with pull-downs 0.75 um and pull-ups 1.2 um | 0 of 22 | 0 of 22 |
| the same with keepers 1.2 um wide | 0 of 22 | 0 of 22 |

The last three also kept every level at 25 C with tt, ff, sf and fs at 1.8 V and ss at 1.6 V. Keepers 1 um long are too weak at fs, and the first layout took them at the least length.

On the extracted layout that was too strong. Signoff's logic check failed 24 of 48 steps at `fs_025C_0v60`. The lvt nfet took longer than the 0.9 us at which the check reads the outputs to pull the low node down against the keeper that was still on: 0.9 us after A rose, N1 stood at 0.22 V and N2 at 0.37 V, and 1.9 us after it they had changed places. The same extracted netlist with only the keepers' length changed ran in copies of signoff's own logic decks at fs and sf, 0.6 V, with X and Y read 0.9 us into each of the deck's 64 us. A reading counts as wrong where either output is outside 10% of its rail.

| keeper length (um) | wrong at fs | wrong at sf |
|---|---|---|
| 0.15 | 32 of 64 readings | 0 |
| 0.2 | 0 | 0 |
| 0.25 | 0 | 0 |
| 0.3 | 0 | 0 |
| 0.35 | 0 | 0 (worst level 0.034 V off its rail) |

The keepers are therefore 0.25 um long, in the middle of that range. Since the keepers bring each pass node to VPWR, the restoring inverters no longer need an hvt pull-up, and a pfet_01v8 is the one that holds at sf. Standard keepers also keep every pfet of the cell out of an hvtp band, which could not sit beside the standard pull-ups (the rows document, "Threshold-adjust implant").

## Sizes

Every device is 0.42 um on the source rows, but the pull-ups are 0.5 um, so that the tuning pass (`tuning.toml`) can widen them without the keepers. On rows333 the pull-ups go to 1.2 um and the pull-downs to 0.65 um, which keeps their diffusion 0.115 um from the poly bar of a gate contact above. At 0.7 um it would come 0.065 um from it, under the 0.075 um of poly.4. The pass devices and the keepers keep their source sizes.

## Layout

The pass devices share one strip on columns 0 to 8 (A, B_N, N1, B, A_N, B_N, N2, B, A), with A at both ends. The keepers sit over the right end of it on columns 8 to 12 (N1, N2, VPWR, N1, N2), and the two restoring inverters share VGND and VPWR on columns 13 to 17, with their gates running through both strips. Between the strips every column holds either a gate pad, all of which sit at one height, or a diffusion wire, so every route is met1: A on track 2, N1 on track 4, B_N and N2 on track 5 (side by side), and B on track 6. The strip orders, their columns and the tracks were found by a search over the candidates that keeps gate columns apart, keeps mcons off contacts and keeps each column's wires in order. The script that ran it is not kept in the repository, since the generator and signoff judge its result.

The cell is 15 sites wide on rows272 (6.9 x 2.72 um) and 14 sites on rows333 (6.72 x 3.33 um, 22.378 um2). That meets the area goal of 23.976 um2, the kit's hs `xor2_1` and `xnor2_1` together.

## Results on the layout

These are the figures of the restore bench and signoff's logic check in `signoff run signoff/birow.toml` on the extracted, tuned layout committed with these notes (the bench's log under `spec/restore/`). The two restoring inverters are alike, so their switching points and margins print the same. Their pass level is VPWR at every corner, because the keepers lift the high node all the way. The keepers are gated by the other pass node, not by an output, so holding the outputs at VPWR, as the bench does for the mux's keeper, would change nothing here. The bench drives every input from an ideal source, so its settle_ns holds for ideal inputs only. It is the slowest of the mux's eight edges and the XOR's eight, and the worst of the two cells stands in the spec rows.

| corner | switching point (V) | margin_frac | settle_ns, both cells, ideal inputs | logic |
|---|---|---|---|---|
| `tt_025C_1v80` | 0.870 | 0.517 | 0.095 | passes |
| `ss_100C_1v60` | 0.821 | 0.487 | 0.168 | passes |
| `ss_1v80` | 0.866 | 0.519 | 0.121 | passes |
| `ff_1v80` | 0.866 | 0.519 | 0.078 | passes |
| `sf_1v80` | 0.783 | 0.565 | 0.083 | passes |
| `fs_1v80` | 0.955 | 0.469 | 0.125 | passes |
| `sf_025C_0v60` | 0.294 | 0.509 | 66.7 | passes |
| `fs_025C_0v60` | 0.472 | 0.213 | 235 | passes |

At `fs_025C_0v60` the XOR's margin of 0.213 is the least of the three restoring inverters, so it is the one that the spec rows print there. With ideal inputs, an XOR edge at fs takes about 235 ns to bring a pass node through its switching point, against 97 ns for the mux, while the lvt nfet pulls the low node down against the keeper that is still on. Driven by `inv_1` cells, as in the slice, its outputs at `fs_025C_0v60` are still wrong 1 us after an input edge: the low pass node is pulled down through the lvt pass device in series with the driver's nfet, weak at fs, against the keeper, strong at fs and still on, which lifts the driver's low. That was found with `inv_1` drivers in a deck that is not in the repository; no bench in the repository drives the cell from other cells.
