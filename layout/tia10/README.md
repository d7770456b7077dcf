# tia10 layout

The layout is generated in Magic by `tia10.tcl` from `build/tia10/params.tcl` and written as one flat cell, tia10. Every transistor, resistor and capacitor comes from the kit's Magic generators (`sg13g2::sg13_lv_nmos_draw`, `sg13_lv_pmos_draw`, `rppd_draw`, `cap_cmim_draw`). Rings, vias and wiring are plain rectangles. `finish_gds.py` then adds the layer that Magic leaves out of its GDS.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tia10/tia10.tcl </dev/null
$PYTHON_EXE layout/tia10/finish_gds.py build/tia10/magic/tia10.gds build/tia10.gds
```

Both run from the project root. Each step exits non-zero with a message and writes nothing when its input is missing or unreadable.

## Floorplan

Two transistor arrays stand side by side between a vss rail and a vdd rail, both 3 um of Metal3. The left array holds stage one and the replica, the right one stages two and three. Cf and C sit left of the first array with their bottom plates just above the in wire. Rf stands upright left of the capacitors, or lies on its side under the vss rail when that gives the smaller block. n2 and out run on Metal4 tracks above the vdd rail, so neither crosses the first array.

Each array has three rows: nmos in a closed p+ ring tied to vss, pmos and the diode loads in a closed n+ ring in NWell tied to vdd. Every row ends in a dummy finger at each side, with gate, source and drain on the row's supply. Fingers are drawn in pairs around a shared drain, so sources abut. A break in the diffusion is left only where two drains would meet or where neighbouring fingers differ in width.

| layer | use |
|---|---|
| Metal1 | contacts to the buses, ring metal, rf joints |
| Metal2 | one bus per net along each row |
| Metal3 | straps joining the buses of a net beside the rings, supply rails |
| Metal4 | in, n2 and out between the blocks |
| Metal5, TopMetal1 | capacitor plates |

## Common-centroid pattern

Stage one (A) and the replica (B) share every row in one pattern, mirrored about the row centre. Replica pairs are spread over each half, and an odd pair or finger is placed in the middle. Magic's log prints the pattern; the sizes of 20 and 4 fingers give

```
d AA AA AA BB AA AA AA AA BB AA AA AA d
```

where `d` is a dummy and `|` marks a diffusion break. When both finger counts are odd, no pattern is exactly symmetric and the two middle fingers differ.

## Ports

| port | layer | place |
|---|---|---|
| in | Metal4 | wire from the first array's left strap to the capacitors |
| out | Metal4 | upper track |
| ref | Metal3 | replica strap left of the first array |
| vdd | Metal3 | top rail |
| vss | Metal3 | bottom rail, which also ties every p+ ring |

## What the GDS step adds

Magic writes rppd without EXTBlock (111/0), and without it neither the DRC deck nor LVS sees a resistor. `finish_gds.py` covers each rppd body and its heads with EXTBlock, enclosing the poly by 0.18 um (Rppd.d) and closing gaps under 0.31 um between neighbours (EXTB.b). Vias are drawn with full metal pads and the generators' gate and resistor contacts are joined to wider metal, so no minimum-area rule (M1.d, M2.d) needs mending.
