# tia10 layout

The layout is generated in Magic by `tia10.tcl` from `build/tia10/params.tcl` and written as the cell tia10, flat but for one child, tia10_centroid, which holds the array of stage one and the replica so that the layout check can find it. Every transistor, resistor and capacitor comes from the kit's Magic generators (`sg13g2::sg13_lv_nmos_draw`, `sg13_lv_pmos_draw`, `rppd_draw`, `cap_cmim_draw`). Rings, vias and wiring are plain rectangles. `finish_gds.py` then adds the layer that Magic leaves out of its GDS.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tia10/tia10.tcl </dev/null
$PYTHON_EXE layout/tia10/finish_gds.py build/tia10/magic/tia10.gds build/tia10.gds
```

`write_lef.tcl` reads build/tia10.gds back into Magic and writes the abstract build/lef/tia10.lef, with the labels of the top cell as pins and every other shape under OBS (`make lef`). lef/tia10.lef is its committed copy, which signoff holds equal to the one just written.

Both run from the project root. Each step exits non-zero with a message and writes nothing when its input is missing or unreadable.

## Floorplan

From left to right the block holds the array of stage one and the replica, the array of stage two, C, the array of stage three, Cf and Rf. Every array stands between a vss rail and a vdd rail of 3 um Metal3, and Rf stands upright on the vss rail.

Each array has three rows: nmos in a closed p+ ring tied to vss, pmos and the diode loads in a closed n+ ring in NWell tied to vdd. Every row ends in a dummy finger at each side, with gate, source and drain on the row's supply. tools/check_layout.py reads both rings and the dummies of tia10_centroid back from the GDS (`make layout-check`). Fingers are drawn in pairs around a shared drain, so sources abut. A break in the diffusion is left only where two drains would meet or where neighbouring fingers differ in width.

Stages two and three have arrays of their own, so that no bus of a stage's output runs beside a bus of its input. Within a row the gate bus and the drain bus lie on opposite sides of the fingers, and each array has its input strap on its left side and its output strap on its right. The nets between the stages are therefore short and run between neighbours only: n1 crosses the gap from the first array to the second, n2 from the second to the third with C in that gap, and out from the third array to Cf and Rf.

in is the photodiode's node, which 50 pF hold still, so it takes the long route. It leaves the first array's left strap on Metal4, runs along the vss rail to the bottom plates of C and Cf, and rises along the right side of Rf to its end. Over the rail it couples to vss alone.

| layer | use |
|---|---|
| Metal1 | contacts to the buses, ring metal, rf joints |
| Metal2 | one bus per net along each row |
| Metal3 | straps joining the buses of a net beside the rings, n1 and n2 between the arrays, supply rails |
| Metal4 | in along the vss rail, out from stage three to Rf |
| Metal5, TopMetal1 | capacitor plates |

## Common-centroid pattern

Stage one (A) and the replica (B) share every row in one pattern, mirrored about the row centre. Replica pairs are spread over each half, and an odd pair or finger is placed in the middle. Magic's log prints the pattern. The sizes of 20 and 2 fingers give

```
d AA AA AA AA AA BB AA AA AA AA AA d
```

where `d` is a dummy and `|` marks a diffusion break. When both finger counts are odd, no pattern is exactly symmetric and the two middle fingers differ.

## Ports

| port | layer | place |
|---|---|---|
| in | Metal4 | left end of the wire along the vss rail |
| out | Metal4 | wire from stage three's strap to Rf |
| ref | Metal3 | replica strap left of the first array, with a short piece of the top cell's Metal3 under the label |
| vdd | Metal3 | top rail, labelled over its whole length |
| vss | Metal3 | bottom rail, labelled over its whole length, which also ties every p+ ring |

## What the GDS step adds

Magic writes rppd without EXTBlock (111/0), and without it neither the DRC deck nor LVS sees a resistor. `finish_gds.py` covers each rppd body and its heads with EXTBlock, enclosing the poly by 0.18 um (Rppd.d) and closing gaps under 0.31 um between neighbours (EXTB.b). Vias are drawn with full metal pads and the generators' gate and resistor contacts are joined to wider metal, so no minimum-area rule (M1.d, M2.d) needs mending.
