# pmux2i_1

`pmux2i_1` gives Y = !(S ? A1 : A0). Two nfet_01v8_lvt pass devices put A0 or A1 onto the pass node P, A0's gated by S_N from a select inverter and A1's gated by S. An nfet cannot pass a full high (at fs and 0.6 V, P stops at 0.473 V in DC), so P drives a restoring inverter whose pull-up is a pfet_01v8_hvt and whose switching point is skewed low. The cell has no keeper.

| device | model | W on rows272 (um) | W on rows333 (um) | L (um) | drain, gate, source |
|---|---|---|---|---|---|
| `Xselect_n` | nfet_01v8 | 0.42 | 0.42 | 0.15 | S_N, S, VGND |
| `Xselect_p` | pfet_01v8 | 0.42 | 0.42 | 0.15 | S_N, S, VPWR |
| `Xpass0` | nfet_01v8_lvt | 0.42 | 0.625 | 0.15 | A0, S_N, P |
| `Xpass1` | nfet_01v8_lvt | 0.42 | 0.625 | 0.15 | A1, S, P |
| `Xrestore_n` | nfet_01v8 | 0.65 | 0.65 | 0.15 | Y, P, VGND |
| `Xrestore_p` | pfet_01v8_hvt | 0.42 | 0.75 | 0.15 | Y, P, VPWR |

The source rows hold the pass devices and the hvt pfet at 0.42 um, because an lvt gate must keep 0.37 um from VGND and an hvt gate 0.37 um from VPWR for their threshold bands (see the rows document), and the poly contacts between the strips need what is left. The tuning pass (`tuning.toml`) widens them on the 3.33 um rows. The pass devices stop at 0.625 um, where their diffusion comes within 0.19 um of the gate contacts above them (licon.14). The hvt pfet could reach 0.85 um, and 0.75 um is the width that the sizing below settled on.

The cell is 8 sites wide on rows333 (3.84 x 3.33 um, 12.7872 um2, the area goal) and 9 sites on rows272.

## How the sizes were chosen

We sized at `fs_025C_0v60` and `sf_025C_0v60` first. At fs the nfets are slow and the pfets fast, which pushes the switching point up towards P's high level, and at sf the hvt pull-up is what has to bring Y back up within the 1 us step.

The pass devices were tried at 0.65 um. At fs they leave P at 0.473 V in DC (0.457 V at 0.42 um), and after 0.9 us of a rising edge P has reached only 0.25 V to 0.29 V. The restoring nfet is also at 0.65 um, because with 0.42 um and a 0.42 um hvt pfet the fs switching point rose to 0.419 V against a 0.457 V pass level, a margin of 0.063. The hvt pfet was taken to 0.75 um because at sf it is the only pull-up of Y. Its current grows faster than W up to about 0.6 um and slower beyond (at sf, with 0.6 V on the gate and 0.3 V across it, 0.33 nA at 0.42 um, 1.08 nA at 0.6 um and 1.30 nA at 0.75 um), and even 0.75 um brings Y only to about 0.47 V in 0.9 us. The select inverter is at the minimum size, and its slowest case (S falling, at sf) still settles in 60 ns.

Longer channels were tried and dropped, because none of them made the 0.6 V corners work. A 0.5 um pass L raises P at 0.9 us to 0.30 V at fs, and a 0.5 um restoring nfet lowers the fs switching point to 0.338 V, yet Y still does not move at fs. With those two at 0.5 um and the hvt pfet at 0.42/0.5 um, the fs switching point drops to 0.204 V and P reaches it in 175 ns, but Y still does not fall at fs and now never comes back up at sf. A pfet_01v8 keeper of 0.42/1.0 um changed nothing at fs, because it turns on only after Y has fallen. These figures come from plain ngspice decks with the kit's combined models that ran the candidates side by side (2 fF on Y, 1 us a vector), which are not kept in the repository.

## Results on the layout

The restore figures are those that `signoff run signoff/birow.toml` printed for the extracted, tuned layout (its `spec/values.csv`). The logic rows are signoff's logic check on the same netlist.

| corner | vm_v (V) | pass_high_v (V) | margin_frac | settle_ns | logic |
|---|---|---|---|---|---|
| `tt_025C_1v80` | 0.783 | 1.592 | 0.450 | 0.091 | passes |
| `ss_100C_1v60` | 0.721 | 1.383 | 0.413 | 0.149 | passes |
| `ss_1v80` | 0.772 | 1.577 | 0.447 | 0.120 | passes |
| `ff_1v80` | 0.786 | 1.613 | 0.459 | 0.077 | passes |
| `sf_1v80` | 0.693 | 1.596 | 0.502 | 0.096 | passes |
| `fs_1v80` | 0.877 | 1.588 | 0.395 | 0.104 | passes |
| `sf_025C_0v60` | 0.170 | 0.496 | 0.543 | 128 | 42 of 96 steps differ: highs reach 0.406 V against 0.54 V |
| `fs_025C_0v60` | 0.371 | 0.485 | 0.190 | 2000 | 45 of 96 steps differ: Y stays at 0.600 V where it should fall |

The 2000 ns at fs means that the pass node never reached the switching point in the bench's 2 us window.

## Results on the schematic

Before the layout existed, the sizes were chosen on the schematic with the pass devices at 0.65 um and the hvt pfet at 0.75 um. The restore figures then came from `signoff sim signoff/probe.toml restore --schematic --corner NAME`, run in a copy of the repository that held the cell and the bench, and the output levels from a probe deck run the same way (`signoff sim ... logic_probe --schematic`). That deck copies the logic check's conditions (2 fF on Y, 5 ns input edges, Y read 0.9 us into each 1 us vector) and walks 25 vectors from S A1 A0 = 000 that take every single-input change from every state. A level counts as wrong outside 10% of its rail.

| corner | vm_v (V) | pass_high_v (V) | margin_frac | settle_ns | highest Y for a 0 (V) | lowest Y for a 1 (V) | vectors wrong |
|---|---|---|---|---|---|---|---|
| `tt_025C_1v80` | 0.7826 | 1.5916 | 0.4494 | 0.0635 | 0.000 | 1.800 | 0 of 25 |
| `ss_100C_1v60` | 0.7215 | 1.3869 | 0.4159 | 0.0901 | 0.000 | 1.600 | 0 of 25 |
| `ss_1v80` | 0.7719 | 1.5739 | 0.4456 | 0.0752 | 0.000 | 1.800 | 0 of 25 |
| `ff_1v80` | 0.7859 | 1.6120 | 0.4589 | 0.0556 | 0.000 | 1.800 | 0 of 25 |
| `sf_1v80` | 0.6927 | 1.5957 | 0.5017 | 0.0631 | 0.000 | 1.800 | 0 of 25 |
| `fs_1v80` | 0.8771 | 1.5832 | 0.3923 | 0.0729 | 0.000 | 1.800 | 0 of 25 |
| `sf_025C_0v60` | 0.1698 | 0.4954 | 0.5427 | 60.56 | 0.006 | 0.448 | 6 of 25 |
| `fs_025C_0v60` | 0.3712 | 0.4732 | 0.1699 | 2000 | 0.601 | 0.600 | 12 of 25 |

At the six corners of 1.6 V and 1.8 V every vector is within 0.05 mV of its rail. The 2000 ns at fs means that P never reached the switching point in the bench's 2 us window.

At the two 0.6 V corners the vectors read as follows, with P alongside.

| step | S A1 A0 | Y should be | Y at sf (V) | P at sf (V) | Y at fs (V) | P at fs (V) |
|---|---|---|---|---|---|---|
| 0 | 0 0 0 | 1 | 0.600 | 0.000 | 0.600 | 0.000 |
| 1 | 1 0 0 | 1 | 0.600 | 0.000 | 0.600 | 0.000 |
| 2 | 0 0 0 | 1 | 0.600 | 0.000 | 0.600 | 0.000 |
| 3 | 0 1 0 | 1 | 0.600 | 0.000 | 0.600 | 0.000 |
| 4 | 1 1 0 | 0 | 0.005 | 0.375 | 0.600, wrong | 0.252 |
| 5 | 0 1 0 | 1 | 0.448, wrong | 0.000 | 0.600 | 0.000 |
| 6 | 0 0 0 | 1 | 0.600 | 0.000 | 0.600 | 0.000 |
| 7 | 0 0 1 | 0 | 0.003 | 0.377 | 0.600, wrong | 0.256 |
| 8 | 1 0 1 | 1 | 0.469, wrong | 0.000 | 0.600 | 0.000 |
| 9 | 0 0 1 | 0 | 0.006 | 0.374 | 0.600, wrong | 0.256 |
| 10 | 0 1 1 | 0 | 0.000 | 0.418 | 0.600, wrong | 0.280 |
| 11 | 1 1 1 | 0 | 0.000 | 0.436 | 0.599, wrong | 0.293 |
| 12 | 1 0 1 | 1 | 0.467, wrong | 0.000 | 0.600 | 0.000 |
| 13 | 1 1 1 | 0 | 0.001 | 0.381 | 0.600, wrong | 0.256 |
| 14 | 1 1 0 | 0 | 0.000 | 0.420 | 0.600, wrong | 0.280 |
| 15 | 1 0 0 | 1 | 0.467, wrong | 0.000 | 0.600 | 0.000 |
| 16 | 1 0 1 | 1 | 0.600 | 0.000 | 0.600 | 0.000 |
| 17 | 1 0 0 | 1 | 0.600 | 0.000 | 0.600 | 0.000 |
| 18 | 1 1 0 | 0 | 0.004 | 0.375 | 0.600, wrong | 0.256 |
| 19 | 1 1 1 | 0 | 0.000 | 0.418 | 0.600, wrong | 0.280 |
| 20 | 0 1 1 | 0 | 0.000 | 0.435 | 0.600, wrong | 0.293 |
| 21 | 0 1 0 | 1 | 0.465, wrong | 0.000 | 0.600 | 0.000 |
| 22 | 0 1 1 | 0 | 0.001 | 0.383 | 0.600, wrong | 0.256 |
| 23 | 0 0 1 | 0 | 0.000 | 0.420 | 0.600, wrong | 0.280 |
| 24 | 0 0 0 | 1 | 0.466, wrong | 0.000 | 0.600 | 0.000 |

## What does not meet the specification

The restore margin holds at every corner, and the restore settle time and the logic hold at every corner but the two 0.6 V ones.

At `fs_025C_0v60` the cell does not work at all within 1 us. An lvt pass device at fs carries 0.33 nA at 0.65 um once P is at 0.2 V and 14 pA at 0.3 V, so P creeps to 0.25 V to 0.29 V in 0.9 us. The restoring nfet at fs carries 1.3 nA with 0.5 V on its gate and 6 pA with 0.3 V (0.3 V across it in both), so it needs about 0.5 V to pull Y down in that time, more than P reaches even in DC (0.473 V). A keeper cannot start this, since it waits for Y to fall, and no W or L within the limits closed the gap. We take this to be a limit of the topology at this corner rather than of the sizes.

At `sf_025C_0v60` every low is good and every high is short, at 0.45 V to 0.47 V against the 0.54 V needed. A wider hvt pfet would help, but the hvtp band allows at most 0.85 um on rows333. In the side-by-side decks, 1.0, 1.2 and 1.36 um brought the lowest high to 0.466, 0.512 and 0.541 V, and at 1.36 um the highest low rose to 0.065 V, just past its 0.06 V bound.

In the same side-by-side decks a transmission-gate version (a 0.42 um pfet_01v8 beside each pass device, and a 0.42 um pfet_01v8 pull-up in place of the hvt one, since P then reaches VPWR) kept every vector within 0.1% of its rail at both 0.6 V corners. That would change the cell's devices as the architecture lists them, so it is a decision for the design, not a size.

Note that P rises above VPWR at some 1.8 V corners. When S falls onto a high A0, S_N rises while P is already charging, and the pass device's channel lifts P to 2.04 V at `sf_1v80` and 1.85 V at `fs_1v80`, where it stays until leakage brings it down. The restoring inverter's gates see that voltage.
