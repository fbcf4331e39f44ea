# The select-and-parity slice

The first block is the 4-bit select-and-parity slice: `y = sel ? b : a` and `parity`, the XOR of the four bits of `y`. Its logic runs on `VDDL_SW`, and each of its five outputs leaves through a `clamp0_1` on `VDDL_AON` and an `lsbuf_lh_1` to VPWR, which the top module instantiates as an inserted isolation and level-shifting stage would be. Both low supplies, `VDDL_SW` and `VDDL_AON`, are 0.6 V, the `vddl` of signoff's corners. The slice is not claimed at 0.4 V, where `clamp0_1` cannot hold X (`release1:clamp_aon_0v4`).

| port | direction | supply |
|---|---|---|
| `a[3:0]`, `b[3:0]`, `sel` | in | `VDDL_SW` |
| `iso` | in | `VDDL_AON` |
| `y[3:0]`, `parity` | out | `VPWR` |

## Mapping

`block/synth.ys` reads the RTL (`block/rtl/slice.v`) and the typical Liberty and synthesises without abc. `block/techmap.v` then puts each mux on a `pmux2i_1` followed by an inversion (the cell inverts), and each XOR on a `cplxor2_1` whose complement inputs are inversions of its inputs. The inversions are left as logic, and `abc -liberty` maps them onto `inv_1`; where an XOR's complement input is the inversion of a restored mux output, the two cancel and the XOR takes the mux cell's own output. `make` writes `build/block/slice.v`.

| cell | count | area (um2) |
|---|---|---|
| `pmux2i_1` | 4 | 63.9 |
| `cplxor2_1` | 3 | 67.1 |
| `inv_1` | 6 | 28.8 |
| `clamp0_1` | 5 | 55.9 |
| `lsbuf_lh_1` | 5 | 167.8 |
| all | 23 | 383.6 |

The counts and areas are Yosys's `stat -liberty` in `build/block/synth.log` of `make` on this commit. With an `inv_1` instance for each inversion in the techmap, the slice took 10 inverters and 402.8 um2. The last XOR still takes its complements from two inverters, although the `cplxor2_1` cells before it give them on their Y outputs; abc cannot see through the cells to use them.

## Equivalence

`birow equiv` proves the mapped netlist equal to the RTL with Yosys: both read after the library's Verilog views, flattened, joined in a miter on their outputs, and proven with `sat` with x modelled, so that the x that a dual-rail view gives on a pair that is not complementary counts as a mismatch. No internal net is constrained, and anything short of a finished proof fails. `make` runs it on `build/block/slice.v`. Its tests plant two faults in a copy of the techmap: the mux's A joined to A1 and B to A0, and each XOR's A_N joined to its A. Both fail the proof.

## Floorplan

The slice is placed and routed by our own OpenROAD scripts in `block/`, on the kit's sky130hs technology LEF with our site and cell LEF, in six rows of 120 `birow_r333_site` sites (57.6 um by 19.98 um of core in a 63.36 um by 29.97 um die). Rows pair up on a shared supply rail, so each supply region is one row pair, and two regions meet on a VGND rail. The nwells of neighbouring pairs are more than a row apart, far beyond nwell.2a.

| rows | region | rail supply | holds |
|---|---|---|---|
| 0, 1 | slice | `VDDL_SW` | the mux, XOR and inverter cells, placed by `global_placement` |
| 2, 3 | isolation | `VDDL_AON` | the clamps, fixed in row 3 under their shifters' inputs |
| 4, 5 | output | `VPWR` | the shifters, fixed in one abutted run on row 4 |

`block/floorplan.tcl` connects each instance's VPWR and VPB to its region's supply, VGND and VNB to VGND and the shifters' VDDL to `VDDL_AON`, and marks every net into or out of the clamps and shifters dont_touch. No step of the flow buffers a port or repairs a net, so no cell is inserted at all.

The supply grid is drawn by the floorplan script, since pdngen, given a voltage domain for each region, stopped on met1 channels of VGND that it could not repair (PDN-0179). Every row boundary gets a 0.48 um met1 followpin of its own net, and five 1.6 um met4 stripes (VGND twice, `VDDL_SW`, `VDDL_AON` and VPWR) run over the die's height, joined to their own rails by via stacks. Each stripe is its net's port. The shifters' VDDL pins abut into one met2 line, and the floorplan carries that line over the run's left tap and down through row 3 onto the `VDDL_AON` rail, because the technology makes met2 vertical and no grid tool draws a horizontal met2 stripe. `block/route.tcl` runs `check_power_grid` on each of the four supply nets before it routes on met1 to met3.

Taps sit in columns every 14 to 22 sites in every row but row 4, kept clear of the clamps. Row 4 holds only the run of shifters, with a tap at each end, and the taps of row 5 above reach its cells across the shared nwell. `block/gds.py` reads the routed DEF with the kit's LEF/DEF layer map and takes each cell from the GDS that `birow abstract` wrote for it, never from its LEF. `make block-picture` draws `doc/block.png` from that GDS.

![The routed slice](block.png)

## Checks

signoff's routed check judges `build/block/6_final.odb` and `build/block/6_final.gds`: every row cell used as now drawn, DRC in Magic and KLayout, and LVS of the GDS against the database. Because LVS compares against a database that may hold the same error as the layout, two checks of our own stand beside it.

- `birow equiv` proves the routed netlist (`build/block/6_final.v`, read with the library's Verilog views) equal to the RTL, as it does the mapped one. Its tests carry both techmap faults through placement and routing, and the routed netlist fails the proof.
- `birow regions` reads the routed DEF with the cells' LEF and `block/regions.toml`. Every instance must lie on a row of a region, and each supply pin must be on its region's net (VPWR and VPB on the region's supply, VGND and VNB on VGND, VDDL on `VDDL_AON` only). Only three kinds of signal net may cross a region boundary: a slice output to clamps' A, a clamp's X to shifters' A, and the `iso` port to clamps' ISO, and the `iso` net may hold nothing else wherever it lies. Every cell's centre must lie within 15 um of a tap's centre in its own region. Its tests fail a buffer on `iso` in the slice rows or in the isolation rows, a buffer between a clamp and a shifter in the output rows, a slice net that reaches a shifter directly, a clamp's VPWR on `VDDL_SW`, a shifter strap joined to `VDDL_SW`, a supply pin on no net and a cell just out of a tap's reach.

## Results

| figure | value |
|---|---|
| instances | 503: 23 logic cells, 37 taps, 443 fill |
| cell area, logic and taps | 443 um2 of 1150.85 um2 of core, 38% |
| wire length | 371 um (met1 172, met2 186, met3 12), 124 vias |
| routing violations | 0 after detailed routing |
| farthest cell from a tap | 5.28 um, centre to centre |
| floorplan, place, route, GDS | 0.2 s, 0.2 s, 3.1 s, 0.3 s on 2 cores (`taskset -c 0,1`) |

The figures are from `make` on 2a57f5c: the route log (`build/block/5_route.log`), the region report (`build/block/regions.txt`) and `/usr/bin/time` on each step. signoff's routed check passed on that build (`signoff run signoff/birow.toml --only routed`: 189 devices matched in LVS, no DRC violation in Magic or KLayout).

The slice has no characterised vector time at 0.6 V. Driven from `inv_1` cells on its own supplies with 1 us a vector, its outputs are wrong at tt, sf and fs (25 C); the slowest path is parity's, through the two levels of `cplxor2_1` ("cplxor2_1", "Results on the layout"). That was found in a deck that is not in the repository.

## Not built yet

The enable, the gated parity and the constant outputs, with `inv_2`, `buf_2`, `conb_1` and `cpland2_1`, which the next issue adds to the block.
