# Row templates and placement

A cell is drawn once from its stick description on the source rows and then placed again on the target rows. Both rows are described by a template in `templates/`, and both sites are our own, so no kit cell is ever placed on our rows.

| field | `rows272` (source) | `rows333` (target) |
|---|---|---|
| row height | 2.72 um | 3.33 um |
| site | `birow_r272_site`, 0.46 um | `birow_r333_site`, 0.48 um |
| met1 rail | 0.48 um, centred on the row edge | 0.48 um, centred on the row edge |
| li1 pin tracks | x = 0.23 + 0.46k, y = 0.17 + 0.34j | x = 0.24 + 0.48k, y = 0.185 + 0.37j |
| met1 pitch | 0.34 um | 0.37 um |
| nwell edge | 1.28 um, with 0.19 um of overhang past the cell | 1.665 um, with 0.19 um of overhang |
| implant edge | 1.36 um | 1.665 um |
| device margin | diffusion 0.235 um from the row edge | the same |
| low-supply strap | none | met2 VDDL, centred at 0.925 um, 0.30 um wide |
| taps | tapless, `tap_1` within 15 um | tapless, `tap_1` within 15 um |

Each template gives the reason for its rail width, nwell edge and strap in the file itself, and `rows272` also for its implant edge. The rail matches the 0.48 um met1 followpin that the power grid draws over each row. The target's nwell edge sits at half the row, so the n and p devices each get about 0.3 um of the 0.61 um of extra height. The diffusion margin keeps every poly endcap 0.105 um from the row edge, half the poly spacing, for the row that abuts upside down. The strap has not been drawn into any cell yet, because only the shifter carries it.

## Implants

Magic grows the implants from the diffusion types. Grown on their own they would face the next cell's implants at less than the 0.38 um implant spacing, so the placer adds mask hints (the `MASKHINTS_NSDM` and `MASKHINTS_PSDM` properties) that the GDS writer merges into the implant layers:

- n implant along the VGND edge and p implant along the VPWR edge, reaching 0.19 um past the row edge, in every cell, so that the flipped row always meets the same implant;
- below the implant edge, n implant over the whole width, and above it p implant, in every cell whose diffusion there takes that implant (and in the fill cell);
- in the tap cell, whose diffusion takes the other implant, that implant runs from the 0.19 um stripe to 0.125 um past the tap, and the tap diffusion is kept 0.315 um from the row edge to fit under it.

With this, two cells never meet with like implants touching only at a corner.

On the source rows the implant edge lies at half the row, 0.08 um above the nwell edge. An input's poly contact sits between the n and p diffusion, 0.19 um from n diffusion (licon.14) and 0.11 um from the p implant (licon.9). Neither checker sees the second rule against the hinted implant, because Magic checks it as 0.235 um from p diffusion and the kit's KLayout deck has no licon.9. In `inv_1` the highest place that keeps both rules is 1.08 to 1.25 um, 0.025 um below the 1.19 um track, so the contact's li1 reaches up over the track. With the implant edge at 1.28 um there would be no room for the contact at all.

The tap cell has one contact in each tap, and each tap grows away from its rail to the 0.07011 um2 minimum tap area. With two contacts its implants would reach up to 1.19 um and down to 1.53 um, and no implant edge of a 2.72 um row lies 0.38 um clear of both. The generator refuses a tap whose implant comes closer than 0.38 um to the implant edge, because the neighbouring cell's like implant reaches that edge.

## Checking the source cells

The source cells stand for the platform group's own cells, so `signoff/birow_r272.toml` holds them to signoff's drc, abutment, lvs, lef and pex checks on the source rows, with LEF written by Magic as for the target. Their logic, Liberty and routed checks are not run in this release, because the source library has no Liberty, Verilog or routed block yet. They wait for the next release, when retargeting back onto 2.72 um rows makes `birow_r272` a signed-off library of its own.

## Placement

The placer reads the source `.mag` back into a stick model and places it again. Contacts, vias and gates are rigid, and they group into bands along each axis. Every other edge hangs from the nearest band on its own Magic plane at a fixed offset, so enclosures and device sizes never change.

In y the bands are only ever shifted. Bands below the implant edge keep their distance from VGND, bands above it keep their distance from VPWR, and the nwell edge goes to the target's. Shifts never decrease going up, so no spacing or width can shrink. A band that holds a pin moves up to the next y track if its li1 misses every track.

In x the bands are packed from the left against `rules/sky130.toml`. Each band goes as far left as the width, spacing and cell-edge rules allow against the bands before it, and a band whose pin li1 misses every x track moves right to the next one. The cell width is then rounded up to whole sites. A gap that was already under a rule in the source (a gate's endcap against its own diffusion, say) is never shrunk. The generator uses the same placer, on columns laid out far apart, so the source cells are packed exactly as the target cells are.

Rails, their mcons and the rail and well labels are not placed but drawn again from the target template.

Note that Magic 8.3.629 prints "Mask-hint property number of values is not divisible by four" once for each `MASKHINTS_*` property it loads, the kit's own values included when a cell has no `GDS_FILE`. The implants in the GDS that it then writes are the hinted rectangles (read back with KLayout from `build/gds/` after `make`), so we take the message as spurious.
