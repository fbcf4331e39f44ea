# pmux2i_1

`pmux2i_1` gives Y = !(S ? A1 : A0). Each data input reaches the pass node P through a transmission gate, an nfet_01v8_lvt and a pfet_01v8 side by side: A0's nfet is gated by S_N and its pfet by S, and A1's the other way round. A select inverter makes S_N, and a restoring inverter drives Y from P. The nfet passes a full low and the pfet a full high, so P swings rail to rail and the restoring inverter is a plain one. The cell has no keeper.

| device | model | W on rows272 (um) | W on rows333 (um) | L (um) | drain, gate, source |
|---|---|---|---|---|---|
| `Xselect_n` | nfet_01v8 | 0.42 | 0.75 | 0.15 | S_N, S, VGND |
| `Xselect_p` | pfet_01v8 | 0.42 | 1.2 | 0.15 | S_N, S, VPWR |
| `Xpass0_n` | nfet_01v8_lvt | 0.42 | 0.42 | 0.15 | A0, S_N, P |
| `Xpass0_p` | pfet_01v8 | 0.42 | 1.2 | 0.15 | A0, S, P |
| `Xpass1_n` | nfet_01v8_lvt | 0.42 | 0.42 | 0.15 | A1, S, P |
| `Xpass1_p` | pfet_01v8 | 0.42 | 1.2 | 0.15 | A1, S_N, P |
| `Xrestore_n` | nfet_01v8 | 0.42 | 0.75 | 0.15 | Y, P, VGND |
| `Xrestore_p` | pfet_01v8 | 0.42 | 1.2 | 0.15 | Y, P, VPWR |

## Why transmission gates

The cell was first drawn as the plan gave it: two nfet_01v8_lvt pass devices and a restoring inverter with a pfet_01v8_hvt pull-up, skewed low. That circuit is kept as `tests/cases/nmos_mux/sticks.toml` for the tuning tests. It missed its levels at both 0.6 V corners with 1 us a vector, and no size fixed it.

At `fs_025C_0v60` an nfet is slow enough that an lvt pass device at 0.65 um carries 0.33 nA once P is at 0.2 V and 14 pA at 0.3 V, so P creeps to 0.25 V to 0.29 V in 0.9 us (0.473 V in DC). A restoring nfet_01v8 at fs carries 6 pA with 0.3 V on its gate, so Y never falls. We tried wider and longer pass devices, a 0.5 um restoring nfet, an hvt pull-up of 0.42/0.5 um (switching point 0.204 V), an nfet_01v8_lvt in place of the restoring nfet, and a pfet keeper of 0.42/1.0 um (pfet_01v8 and pfet_01v8_hvt). In every variant Y stayed at 0.600 V on the 12 vectors of 25 that should bring it low. A keeper cannot start the change, because it turns on only after Y has fallen. At `sf_025C_0v60` the hvt pull-up carries about 1 nA at 0.75 um, so Y rose only to 0.44 V to 0.47 V against the 0.54 V needed.

The topology itself is the limit, so we added a pfet_01v8 beside each pass device, as in the study's dual pass-transistor logic (section 2.3.3), which passes the high without a threshold drop. P then reaches VPWR at every corner, and the hvt pull-up has no leakage left to stop: with a full high on its gate a pfet_01v8 is off, and it is the stronger pull-up at sf.

These comparisons come from plain ngspice decks with the kit's combined models. They ran the candidates side by side with 2 fF on Y, 5 ns edges and Y read 0.9 us into each 1 us vector, over 25 vectors from S A1 A0 = 000 that take every single-input change from every state. A level counts as wrong outside 10% of its rail. The decks are not kept in the repository.

| candidate | wrong at sf, 0.6 V | wrong at fs, 0.6 V |
|---|---|---|
| two lvt nfets 0.625 um, restoring nfet_01v8 0.65 um, hvt pull-up 0.75 um | 6 of 25 (lowest high 0.447 V) | 12 of 25 (Y held at 0.600 V) |
| the same with an nfet_01v8_lvt restoring nfet | 6 of 25 (0.450 V) | 12 of 25 |
| the same with an lvt restoring nfet and two 0.75 um hvt pull-ups in parallel | 0 of 25 | 12 of 25 |
| the same with an lvt restoring nfet and a 0.42/1.0 um pfet_01v8 keeper | 6 of 25 (0.355 V) | 12 of 25 |
| transmission gates, every device 0.42 um, pfet_01v8 pull-up | 0 of 25 | 0 of 25 |
| transmission gates at the rows333 sizes above | 0 of 25 | 0 of 25 |
| transmission gates with an hvt pull-up of 0.75 um | 6 of 25 (0.438 V) | 0 of 25 |

## Sizes

Every device is 0.42 um on the source rows, and the transmission-gate mux keeps every vector within 0.002 V of its rail at both 0.6 V corners at that size. The tuning pass (`tuning.toml`) spends the target rows' extra height on drive. The nfet_01v8 devices stop at 0.75 um, where their diffusion comes 0.19 um from the poly contacts above (licon.14), and the pfet_01v8 devices at 1.2 um, the most that keeps 0.18 um of nwell around them (difftap.8). The lvt pass devices cannot grow at all, because at 0.5 um they come 0.03 um from the poly bars of the pass gates' contacts (poly.4). They pass only lows now, which they do at 0.42 um.

## Layout

The n pass devices sit on columns 0 to 4 (A0, S_N, P, S, A1) and the p pass devices on columns 2 to 6 (A0, S, P, S_N, A1), so both gates on column 3 are S. The p strip steps two columns to the right because a column holds one gate net, and a gate column next to another gate column leaves no room for the poly contacts, which all sit at one height on rows272. A0, P and A1 therefore each cross the gap between the strips from an n column to the p column two to the right. They use three tracks in that order, from bottom to top: A1 on li1 at track 1, P on met1 at track 4, and A0 on li1 at track 5. S_N (track 2) and S (track 6) run on met1. The select and restoring inverters share VGND and VPWR on columns 7 to 11, with Y on the right edge.

That makes 12 columns against the 11 of the two-nMOS mux. The cell is 11 sites wide on rows272 (5.06 x 2.72 um) and 10 sites on rows333 (4.8 x 3.33 um, 15.984 um2). The area goal is 12.7872 um2, the kit's hs `mux2i_1`, so the cell is 25% over it. This stands on the pending list.

Note that A1's li1 route on track 1 lies in the band that VGND holds, which the placer never moves. On rows333 it crosses the 0.555 um track 0.04 um off its centre (`tests/test_routes.py` holds this as a strict xfail).

## Results on the layout

These are the restore figures that `signoff run signoff/birow.toml` printed for the extracted, tuned layout committed with these notes (its `spec/values.csv`), from the run before `cplxor2_1` joined the bench. The bench now prints the worst of the pass cells, and the mux's own margin is its `margin_mux` line, which the later runs left unchanged. The logic column is signoff's logic check on the same netlist.

| corner | vm_v (V) | pass_high_v (V) | margin_frac | settle_ns | logic |
|---|---|---|---|---|---|
| `tt_025C_1v80` | 0.859 | 1.800 | 0.523 | 0.076 | passes |
| `ss_100C_1v60` | 0.811 | 1.600 | 0.493 | 0.097 | passes |
| `ss_1v80` | 0.856 | 1.800 | 0.525 | 0.089 | passes |
| `ff_1v80` | 0.857 | 1.800 | 0.524 | 0.065 | passes |
| `sf_1v80` | 0.777 | 1.800 | 0.568 | 0.083 | passes |
| `fs_1v80` | 0.940 | 1.800 | 0.478 | 0.069 | passes |
| `sf_025C_0v60` | 0.294 | 0.600 | 0.510 | 54.8 | passes |
| `fs_025C_0v60` | 0.463 | 0.600 | 0.228 | 96.7 | passes |

The switching point sits above half the supply at fs, where the pfets are the fast devices, and below it at sf. The pass node reaches the supply at every corner, so the margin is set by the switching point alone.
