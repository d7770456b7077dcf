namespace eval tia10 {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable params build/tia10/params.tcl
    variable folder build/tia10/magic
    variable tree tia10_tree
    variable drawn {}

    # metal widths
    variable strip 0.26
    variable bus 0.4
    variable vdd_bus 1.0
    variable strap 0.4
    variable track 0.5
    variable rail 3.0
    variable pad 0.46

    # pitches and clearances
    variable bus_pitch 1.4
    variable strap_pitch 1.4
    variable clear 0.55
    variable row_gap 0.6
    variable overhang 0.25
    variable break 0.8
    variable ring 0.3
    variable ring_gap 1.0
    variable well_gap 0.8
    variable well_over 0.4
}

proc tia10::fail {message} {
    return -code error -errorcode TIA10 $message
}

proc tia10::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc tia10::rect {layer x1 y1 x2 y2} {
    set left [snap [min $x1 $x2]]
    set right [snap [max $x1 $x2]]
    set bottom [snap [min $y1 $y2]]
    set top [snap [max $y1 $y2]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc tia10::square {layer x y size} {
    set half [/ $size 2.0]
    rect $layer [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc tia10::hwire {layer x1 x2 y width} {
    set half [/ $width 2.0]
    rect $layer $x1 [- $y $half] $x2 [+ $y $half]
}

proc tia10::vwire {layer x y1 y2 width} {
    set half [/ $width 2.0]
    rect $layer [- $x $half] $y1 [+ $x $half] $y2
}

# via1 to via4: magic writes a 0.2 um via area as one 0.19 um cut
proc tia10::cut {level x y} {
    square via$level $x $y 0.2
}

proc tia10::stack {x y low high} {
    variable pad
    for {set level $low} {$level <= $high} {incr level} {
        square m$level $x $y $pad
    }
    for {set level $low} {$level < $high} {incr level} {
        cut $level $x $y
    }
}

# a point label, or one over a rectangle, such as a whole rail
proc tia10::label_port {name layer x y {x2 ""} {y2 ""}} {
    if {$x2 eq ""} {
        set x2 $x
        set y2 $y
    }
    box values [snap $x]um [snap $y]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# parameters

proc tia10::read_params {} {
    variable params
    if {![file readable $params]} {
        fail "$params is missing; make it with tools/tia10_views.py params"
    }
    if {[catch {namespace eval ::tia10::sizes [list source $params]} problem]} {
        fail "$params is not valid Tcl ($problem)"
    }
    foreach group {stage1 replica stage2 stage3} {
        foreach key {l nmos_w pmos_w diode_w fingers} {
            need $group $key
        }
        count $group fingers
    }
    foreach {group key} {rf segments rf w rf l c w c l cf w cf l} {
        need $group $key
    }
    count rf segments
}

proc tia10::need {group key} {
    variable params
    if {![info exists ::tia10::sizes::$group] || ![dict exists [set ::tia10::sizes::$group] $key]} {
        fail "$params lacks $group $key"
    }
    set value [size $group $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$params: $group $key is $value, not a positive number"
    }
}

proc tia10::count {group key} {
    variable params
    if {![string is integer -strict [size $group $key]]} {
        fail "$params: $group $key is [size $group $key], not a whole number"
    }
}

proc tia10::size {group key} {
    return [dict get [set ::tia10::sizes::$group] $key]
}

proc tia10::rule {key} {
    return [dict get $sg13g2::ruleset $key]
}

# finger pitch, contact centre to contact centre
proc tia10::pitch {l} {
    return [+ $l [* 2 [rule gate_to_diffcont]]]
}

# kit cells

proc tia10::mos_cell {kind nf w l side} {
    variable drawn
    set name [string map {. p} "tia10_${kind}${nf}_w${w}_l${l}_$side"]
    if {![dict exists $drawn $name]} {
        dict set drawn $name 1
        cellname create $name
        load $name -silent
        set topc [expr {$side eq "top"}]
        set options [list w $w l $l nf $nf m 1 guard 0 conn_gates 0 gate_ring 0 \
            doports 0 viasrc 0 viadrn 0 viagate 0 topc $topc botc [- 1 $topc]]
        set device sg13_lv_$kind
        sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $options]
    }
    return $name
}

# extent of some layers of a cell, in um about its origin
proc tia10::extent {name types} {
    load $name -silent
    select top cell
    select area $types
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        fail "cell $name has no $types"
    }
    return $found
}

proc tia10::place {name x y {orientation 0}} {
    variable tree
    load $tree -silent
    box values 0 0 0 0
    getcell $name $orientation child 0 0 parent [snap $x]um [snap $y]um
}

# gate contact centre, from the diffusion centre
proc tia10::gate_offset {w} {
    return [+ [/ $w 2.0] [rule gate_to_polycont]]
}

# metal1 half width of a gate contact
proc tia10::gate_pad {l} {
    set contact [max [- $l [* 2 [rule poly_surround]]] [rule contact_size]]
    return [+ [/ $contact 2.0] [rule metal_surround]]
}

# finger patterns

proc tia10::repeat {item count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out $item
    }
    return $out
}

# stage one (A) and the replica (B): pairs of fingers mirrored about the
# centre, replica pairs spread over each half, odd leftovers in the middle
proc tia10::centroid {count_a count_b} {
    set pairs_a [/ $count_a 2]
    set pairs_b [/ $count_b 2]
    set half_b [/ $pairs_b 2]
    set slots [+ [/ $pairs_a 2] $half_b]
    set half [repeat A $slots]
    for {set j 0} {$j < $half_b} {incr j} {
        lset half [expr {int(($j + 0.5) * $slots / $half_b)}] B
    }
    set left {}
    foreach label $half {
        lappend left $label $label
    }

    set middle_a [+ [* 2 [% $pairs_a 2]] [% $count_a 2]]
    set middle_b [+ [* 2 [% $pairs_b 2]] [% $count_b 2]]
    if {$middle_a % 2 == 0} {
        set outer [/ $middle_a 2]
        set middle [concat [repeat A $outer] [repeat B $middle_b] [repeat A $outer]]
    } elseif {$middle_b % 2 == 0} {
        set outer [/ $middle_b 2]
        set middle [concat [repeat B $outer] [repeat A $middle_a] [repeat B $outer]]
    } else {
        set outer [/ $middle_a 2]
        set middle [concat [repeat A $outer] [repeat B $middle_b] [repeat A [- $middle_a $outer]]]
    }
    return [concat $left $middle [lreverse $left]]
}

proc tia10::grouped {count_a count_b} {
    return [concat [repeat A $count_a] [repeat B $count_b]]
}

# runs of fingers become pairs around a shared drain; an odd finger is left
# at the end of its run nearer the row centre, and a dummy ends each row
proc tia10::units {fingers} {
    set total [llength $fingers]
    set units {}
    set start 0
    while {$start < $total} {
        set label [lindex $fingers $start]
        set end $start
        while {$end + 1 < $total && [lindex $fingers [+ $end 1]] eq $label} {
            incr end
        }
        set run [+ [- $end $start] 1]
        set pairs [repeat [list $label 2 {S D S}] [/ $run 2]]
        if {$run % 2 == 0} {
            set units [concat $units $pairs]
        } elseif {[+ $start $end] < [- $total 1]} {
            set units [concat $units $pairs [list [list $label 1 {S D}]]]
        } else {
            set units [concat $units [list [list $label 1 {D S}]] $pairs]
        }
        set start [+ $end 1]
    }
    set first [lindex $units 0 0]
    set last [lindex $units end 0]
    return [concat [list [list dummy$first 1 {S S}]] $units [list [list dummy$last 1 {S S}]]]
}

proc tia10::pattern {array} {
    set words {}
    set previous ""
    foreach unit [dict get $array placed] {
        lassign $unit label nf roles l contacts
        if {$previous ne "" && [lindex $contacts 0] != [lindex $previous end]} {
            lappend words |
        }
        if {[string match dummy* $label]} {
            lappend words d
        } else {
            lappend words [string repeat $label $nf]
        }
        set previous $contacts
    }
    return [join $words]
}

# array geometry

proc tia10::stage_of {array label} {
    return [dict get $array stages [string map {dummy ""} $label]]
}

proc tia10::unit_width {array label row} {
    return [size [stage_of $array $label] [dict get {nmos nmos_w pmos pmos_w diode diode_w} $row]]
}

# contact positions, the same in every row of an array; a break is left where
# two drains would meet or where two neighbours differ in width in any row
proc tia10::lay_out {array} {
    variable break
    set x 0.0
    set placed {}
    set previous {}
    foreach unit [dict get $array units] {
        lassign $unit label nf roles
        set l [size [stage_of $array $label] l]
        if {$previous ne ""} {
            lassign $previous last_label last_roles
            set abut [expr {[lindex $last_roles end] eq "S" && [lindex $roles 0] eq "S"}]
            foreach row {nmos pmos diode} {
                if {[unit_width $array $label $row] != [unit_width $array $last_label $row]} {
                    set abut 0
                }
            }
            if {!$abut} {
                set x [+ $x $break]
            }
        }
        set contacts {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend contacts [+ $x [* $i [pitch $l]]]
        }
        lappend placed [list $label $nf $roles $l $contacts]
        set x [lindex $contacts end]
        set previous [list $label $roles]
    }
    set shift [/ $x 2.0]
    set centred {}
    foreach unit $placed {
        set contacts {}
        foreach c [lindex $unit 4] {
            lappend contacts [- $c $shift]
        }
        lappend centred [lreplace $unit 4 4 $contacts]
    }
    dict set array placed $centred
    dict set array half_length $shift
    return $array
}

# the widest finger of each row over every stage, so that arrays side by side
# have their rings at the same height
proc tia10::row_widths {} {
    set widths {}
    foreach row {nmos pmos diode} key {nmos_w pmos_w diode_w} {
        set widest 0
        foreach stage {stage1 replica stage2 stage3} {
            set widest [max $widest [size $stage $key]]
        }
        dict set widths $row $widest
    }
    return $widths
}

# height of every row and bus above the outer edge of the p+ ring
proc tia10::levels {} {
    variable ring
    variable bus
    variable bus_pitch
    variable vdd_bus
    variable clear
    variable row_gap
    variable well_gap
    variable well_over
    set widths [row_widths]
    set head [+ [rule gate_to_polycont] [/ [rule contact_size] 2.0] [rule poly_surround]]
    set half_bus [/ $bus 2.0]
    set y [dict create]

    # nmos: drains down, gates up
    dict set y pring_bottom 0.0
    dict set y nmos_dB [+ $ring $clear $half_bus]
    dict set y nmos_dA [+ [dict get $y nmos_dB] $bus_pitch]
    set bottom [+ [dict get $y nmos_dA] $half_bus $row_gap]
    dict set y nmos [+ $bottom [/ [dict get $widths nmos] 2.0]]
    set top [+ $bottom [dict get $widths nmos] $head]
    dict set y nmos_gB [+ $top $clear $half_bus]
    dict set y nmos_gA [+ [dict get $y nmos_gB] $bus_pitch]
    dict set y pring_top [+ [dict get $y nmos_gA] $half_bus $clear]

    # pmos: gates down, drains and sources up
    dict set y well [+ [dict get $y pring_top] $ring $well_gap]
    dict set y nring_bottom [+ [dict get $y well] $well_over]
    dict set y pmos_gA [+ [dict get $y nring_bottom] $ring $clear $half_bus]
    dict set y pmos_gB [+ [dict get $y pmos_gA] $bus_pitch]
    set bottom [+ [dict get $y pmos_gB] $half_bus $clear $head]
    dict set y pmos [+ $bottom [/ [dict get $widths pmos] 2.0]]
    set top [+ $bottom [dict get $widths pmos]]
    dict set y pmos_dA [+ $top $row_gap $half_bus]
    dict set y pmos_dB [+ [dict get $y pmos_dA] $bus_pitch]
    dict set y vdd [+ [dict get $y pmos_dB] $half_bus $clear [/ $vdd_bus 2.0]]

    # diode loads: sources down, gates and drains up
    set bottom [+ [dict get $y vdd] [/ $vdd_bus 2.0] $row_gap]
    dict set y diode [+ $bottom [/ [dict get $widths diode] 2.0]]
    set top [+ $bottom [dict get $widths diode] $head]
    dict set y diode_dA [+ $top $clear $half_bus]
    dict set y diode_dB [+ [dict get $y diode_dA] $bus_pitch]
    dict set y nring_top [+ [dict get $y diode_dB] $half_bus $clear]
    dict set y height [+ [dict get $y nring_top] $ring $well_over]
    return $y
}

# a closed tap ring given by its outer edges; contacts stop short of the
# corners, where the cuts of two sides would crowd
proc tia10::ring {kind x1 y1 x2 y2} {
    variable ring
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set inset [/ [- $ring [rule contact_size]] 2.0]
    set corner 0.5
    foreach {a b c d} [list $x1 $y1 $x2 [+ $y1 $ring] $x1 [- $y2 $ring] $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect m1 $a $b $c $d
        rect $contact [+ $a $corner] [+ $b $inset] [- $c $corner] [- $d $inset]
    }
    foreach {a b c d} [list $x1 $y1 [+ $x1 $ring] $y2 [- $x2 $ring] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect m1 $a $b $c $d
        rect $contact [+ $a $inset] [+ $b $corner] [- $c $inset] [- $d $corner]
    }
}

# a ring side up to the metal3 rail over it
proc tia10::ring_to_rail {x1 x2 y} {
    variable ring
    set half [/ $ring 2.0]
    rect m2 $x1 [- $y $half] $x2 [+ $y $half]
    rect via1 [+ $x1 $ring] [- $y 0.1] [- $x2 $ring] [+ $y 0.1]
    rect via2 [+ $x1 $ring] [- $y 0.1] [- $x2 $ring] [+ $y 0.1]
}

# one row: transistors, and metal1 from every contact to its bus
proc tia10::row {array row x0 y} {
    variable strip
    variable ring
    set kind [expr {$row eq "nmos" ? "nmos" : "pmos"}]
    set side [dict get {nmos top pmos bottom diode top} $row]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set levels [dict get $array levels]
    set yc [+ $y [dict get $levels $row]]
    set half [/ $strip 2.0]
    set pad_half [/ [rule contact_size] 2.0]
    set beyond 0.15

    # sources: nmos into the p+ ring below, pmos and diodes onto the vdd bus
    if {$row eq "nmos"} {
        set supply_y [+ $y [dict get $levels pring_bottom] [/ $ring 2.0]]
    } else {
        set supply_y [+ $y [dict get $levels vdd]]
    }

    set units [dict get $array placed]
    for {set index 0} {$index < [llength $units]} {incr index} {
        lassign [lindex $units $index] label nf roles l contacts
        set w [unit_width $array $label $row]
        set cell [mos_cell $kind $nf $w $l $side]
        set centre [/ [+ [lindex $contacts 0] [lindex $contacts end]] 2.0]
        # the generator centres a cell on all it draws, nwell and poly heads
        # included, so the diffusion centre is taken from the contacts
        set found [extent $cell [expr {$kind eq "nmos" ? "ndc" : "pdc"}]]
        set offset [/ [+ [lindex $found 1] [lindex $found 3]] 2.0]
        place $cell [+ $x0 $centre] [- $yc $offset]

        # gate contacts of the unit joined in metal1
        set pad_y [+ $yc [* $sign [gate_offset $w]]]
        set p [pitch $l]
        set left [+ $x0 [lindex $contacts 0] [/ $p 2.0] [- [gate_pad $l]]]
        set right [+ $x0 [lindex $contacts end] [/ $p -2.0] [gate_pad $l]]
        if {$row eq "diode"} {
            foreach c $contacts role $roles {
                if {$role eq "D"} {
                    set left [min $left [+ $x0 $c [- $half]]]
                    set right [max $right [+ $x0 $c $half]]
                }
            }
        }

        if {[string match dummy* $label]} {
            # gate to the supply through the outer contact
            set outer [+ $x0 [lindex $contacts [expr {$index == 0 ? 0 : "end"}]]]
            vwire m1 $outer $yc [+ $pad_y [* $sign $pad_half]] $strip
            set left [min $left [- $outer $half]]
            set right [max $right [+ $outer $half]]
        } else {
            set bus_y [+ $y [dict get $levels [dict get $array gate_bus $row $label]]]
            set x [+ $x0 $centre]
            vwire m1 $x $pad_y [+ $bus_y [* $sign $beyond]] $strip
            cut 1 $x $bus_y
        }
        rect m1 $left [- $pad_y $pad_half] $right [+ $pad_y $pad_half]

        foreach c $contacts role $roles {
            set x [+ $x0 $c]
            if {$role eq "S" && $row eq "nmos"} {
                vwire m1 $x $yc $supply_y $strip
            } elseif {$role eq "S"} {
                vwire m1 $x $yc [+ $supply_y [expr {$supply_y > $yc ? $beyond : -$beyond}]] $strip
                cut 1 $x $supply_y
            } elseif {$row eq "diode"} {
                vwire m1 $x $yc $pad_y $strip
            } else {
                set bus_y [+ $y [dict get $levels ${row}_d$label]]
                vwire m1 $x $yc [- $bus_y [* $sign $beyond]] $strip
                cut 1 $x $bus_y
            }
        }
    }
}

# centre to the outer edge of the rings
proc tia10::ring_reach {array} {
    variable ring_gap
    variable ring
    return [+ [dict get $array half_length] [rule diff_surround] [/ [rule contact_size] 2.0] $ring_gap $ring]
}

# nmos row in a p+ ring, pmos and diode rows in an n+ ring in nwell; buses on
# metal2 across the rows, straps on metal3 beside the rings
proc tia10::draw_array {array x0 y} {
    variable ring
    variable well_over
    variable bus
    variable vdd_bus
    variable strap
    variable strap_pitch
    variable overhang
    variable row_gap

    set array [lay_out $array]
    set levels [levels]
    dict set array levels $levels
    dict set array gate_bus {nmos {A nmos_gA B nmos_gB} pmos {A pmos_gA B pmos_gB} diode {A diode_dA B diode_dB}}
    foreach row {nmos pmos diode} {
        row $array $row $x0 $y
    }

    # rings and well
    set reach [ring_reach $array]
    set left [- $x0 $reach]
    set right [+ $x0 $reach]
    set pbottom [+ $y [dict get $levels pring_bottom]]
    ring p $left $pbottom $right [+ $y [dict get $levels pring_top] $ring]
    set ntop [+ $y [dict get $levels nring_top] $ring]
    ring n $left [+ $y [dict get $levels nring_bottom]] $right $ntop
    rect nwell [- $left $well_over] [+ $y [dict get $levels well]] [+ $right $well_over] [+ $y [dict get $levels height]]

    # straps join the buses of a net
    set buses [dict get $array nets]
    set straps {}
    foreach side {left right} sign {-1 1} edge [list $left $right] {
        set k 1
        foreach net [dict get $array straps $side] {
            set x [+ $edge [* $sign $k $strap_pitch]]
            set heights {}
            dict for {name bus_net} $buses {
                if {$bus_net eq $net} {
                    lappend heights [+ $y [dict get $levels $name]]
                    cut 2 $x [lindex $heights end]
                }
            }
            if {$heights eq ""} {
                fail "no bus of net $net in [dict get $array name]"
            }
            set low [- [min {*}$heights] $overhang]
            set high [+ [max {*}$heights] $overhang]
            vwire m3 $x $low $high $strap
            dict set straps $side $net [list $x $low $high]
            incr k
        }
    }
    dict for {name net} $buses {
        set from [- $x0 [dict get $array half_length] $row_gap]
        set to [+ $x0 [dict get $array half_length] $row_gap]
        if {[dict exists $straps left $net]} {
            set from [- [lindex [dict get $straps left $net] 0] $overhang]
        }
        if {[dict exists $straps right $net]} {
            set to [+ [lindex [dict get $straps right $net] 0] $overhang]
        }
        hwire m2 $from $to [+ $y [dict get $levels $name]] $bus
    }

    # vdd bus into the n+ ring sides, and on straps over them up to the rail
    set vdd_y [+ $y [dict get $levels vdd]]
    hwire m2 $left $right $vdd_y $vdd_bus
    foreach x [list [+ $left [/ $ring 2.0]] [- $right [/ $ring 2.0]]] {
        rect via1 [- $x 0.1] [- $vdd_y 0.3] [+ $x 0.1] [+ $vdd_y 0.3]
        rect via2 [- $x 0.1] [- $vdd_y 0.3] [+ $x 0.1] [+ $vdd_y 0.3]
        vwire m3 $x [- $vdd_y [/ $vdd_bus 2.0]] $ntop [* 2 $strap]
    }

    dict set array left $left
    dict set array right $right
    dict set array straps $straps
    dict set array ring_top $ntop
    return $array
}

# an array drawn into a flat cell of its own at the origin, which the
# layout check finds by name
proc tia10::array_cell {name array} {
    variable tree
    set top $tree
    set tree ${name}_tree
    cellname create $tree
    set array [draw_array $array 0.0 0.0]
    load $tree -silent
    flatten $name
    set tree $top
    load $tree -silent
    return $array
}

# rf: the segments side by side in one rppd cell; the ring and the ends
# are read back from its contacts
proc tia10::rf_cell {} {
    set name tia10_rf
    set segments [size rf segments]
    set w [size rf w]
    cellname create $name
    load $name -silent
    set options [list w $w l [size rf l] m 1 nx $segments bar 0 guard 1 vias 0 doports 0]
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] $options]

    set half [/ [rule contact_size] 2.0]
    set ends [extent $name pc]
    set taps [extent $name psc]
    set first [+ [lindex $ends 0] [/ [- $w [* 2 [rule poly_surround]]] 2.0]]
    set last [- [lindex $ends 2] [/ [- $w [* 2 [rule poly_surround]]] 2.0]]
    set xs {}
    for {set i 0} {$i < $segments} {incr i} {
        lappend xs [expr {$segments == 1 ? $first : $first + $i * ($last - $first) / ($segments - 1)}]
    }
    return [dict create name $name segments $segments w $w xs $xs end [- [lindex $ends 3] $half] \
        ring_x [- [lindex $taps 2] $half] ring_y [- [lindex $taps 3] $half]]
}

# upright, ring bottom at y and centred on x; out is the upper end of the
# leftmost segment, in the end of the rightmost one that the joints leave free
proc tia10::resistor {rf x y} {
    variable ring
    set segments [dict get $rf segments]
    set half_x [+ [dict get $rf ring_x] [/ $ring 2.0]]
    set half_y [+ [dict get $rf ring_y] [/ $ring 2.0]]
    set cy [+ $y $half_y]
    place [dict get $rf name] $x $cy

    # segment ends in place, upper end first
    set ends {}
    foreach sx [dict get $rf xs] {
        lappend ends [list [list [+ $x $sx] [+ $cy [dict get $rf end]]] [list [+ $x $sx] [- $cy [dict get $rf end]]]]
    }
    set hx [+ [/ [dict get $rf w] 2.0] [- [rule poly_surround]] [rule metal_surround]]
    set hy 0.1

    # series joints alternate between the lower and the upper ends
    set free 1
    for {set i 0} {$i + 1 < $segments} {incr i} {
        set joint [expr {$free == 1 ? 1 : 0}]
        lassign [lindex $ends $i $joint] x1 y1
        lassign [lindex $ends [+ $i 1] $joint] x2 y2
        rect m1 [- [min $x1 $x2] $hx] [- [min $y1 $y2] $hy] [+ [max $x1 $x2] $hx] [+ [max $y1 $y2] $hy]
        set free [- $free]
    }
    set out [lindex $ends 0 0]
    set in [lindex $ends end [expr {$free == 1 ? 1 : 0}]]

    # the ring side under the vss rail, widened to take the vias
    set left [- $x $half_x]
    set right [+ $x $half_x]
    set side_y [+ $y [/ $ring 2.0]]
    hwire m1 $left $right $side_y $ring
    ring_to_rail $left $right $side_y

    set well [rule sub_surround]
    return [dict create out $out in $in left [- $left $well] right [+ $right $well] \
        top [+ $cy $half_y $well]]
}

# a cap_cmim cell; its plates are read back about the origin
proc tia10::cap_cell {name w l} {
    cellname create $name
    load $name -silent
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l nx 1 ny 1 doports 0]]
    lassign [extent $name m5] left bottom right top
    set plate [extent $name mimcc]
    return [dict create name $name left $left right $right bottom $bottom top $top plate_top [lindex $plate 3]]
}

proc tia10::capacitor {cell x y} {
    place [dict get $cell name] $x $y
    return [dict create x $x left [+ $x [dict get $cell left]] right [+ $x [dict get $cell right]] \
        bottom [+ $y [dict get $cell bottom]] top [+ $y [dict get $cell top]] \
        plate_top [+ $y [dict get $cell plate_top]]]
}

# metal4 up to a top plate: via4 and TopVia1 (0.62 um with its Metal5
# margin) under a TopMetal1 tab of the minimum 1.64 um width
proc tia10::plate_tab {cap x y} {
    variable pad
    square via5 $x $y 0.62
    cut 4 $x $y
    square m4 $x $y $pad
    rect m6 [- $x 0.82] [- [dict get $cap plate_top] 0.6] [+ $x 0.82] [+ $y 0.82]
}

proc tia10::build {} {
    variable folder
    variable tree
    variable track
    variable rail
    variable strap
    variable strap_pitch
    variable overhang
    variable ring
    file delete -force $folder/tia10.gds
    read_params
    file mkdir $folder
    cellname create $tree

    # left to right: stage one with the replica, stage two, C, stage three,
    # Cf, rf. Each stage has an array of its own, so that no bus of a stage's
    # output runs beside a bus of its input, and n2 and out stay short.
    set first [dict create name "stage one and replica" \
        stages {A stage1 B replica} \
        units [units [centroid [size stage1 fingers] [size replica fingers]]] \
        nets {nmos_gA in nmos_gB ref pmos_gA in pmos_gB ref nmos_dA n1 nmos_dB ref \
              pmos_dA n1 pmos_dB ref diode_dA n1 diode_dB ref} \
        straps {left {ref in} right {n1}}]
    set second [dict create name "stage two" stages {A stage2} \
        units [units [grouped [size stage2 fingers] 0]] \
        nets {nmos_gA n1 pmos_gA n1 nmos_dA n2 pmos_dA n2 diode_dA n2} \
        straps {left {n1} right {n2}}]
    set third [dict create name "stage three" stages {A stage3} \
        units [units [grouped [size stage3 fingers] 0]] \
        nets {nmos_gA n2 pmos_gA n2 nmos_dA out pmos_dA out diode_dA out} \
        straps {left {n2} right {out}}]

    set c_cell [cap_cell tia10_c [size c w] [size c l]]
    set cf_cell [cap_cell tia10_cf [size cf w] [size cf l]]
    set rf [rf_cell]
    set clear_cap 1.2

    set first [array_cell tia10_centroid $first]
    set n1_first [dict get $first straps right n1]
    set second_x [+ [lindex $n1_first 0] 1.5 $strap_pitch [ring_reach [lay_out $second]]]
    set second [draw_array $second $second_x 0.0]
    set n2_second [dict get $second straps right n2]
    set c_x [+ [lindex $n2_second 0] [/ $strap 2.0] $clear_cap [- [dict get $c_cell left]]]
    set third_left_strap [+ $c_x [dict get $c_cell right] $clear_cap [/ $strap 2.0]]
    set third_x [+ $third_left_strap $strap_pitch [ring_reach [lay_out $third]]]
    set third [draw_array $third $third_x 0.0]
    foreach array [list $first $second $third] {
        puts "tia10: [dict get $array name]: [pattern $array]"
    }

    # supply rails over the outer ring sides
    set ring_top [dict get $first ring_top]
    set in_strap [dict get $first straps left in]
    set array_left [- [lindex $in_strap 0] 0.5]
    set array_right [+ [dict get $third right] 0.5]
    foreach array [list $first $second $third] {
        ring_to_rail [dict get $array left] [dict get $array right] [/ $ring 2.0]
        ring_to_rail [dict get $array left] [dict get $array right] [- $ring_top [/ $ring 2.0]]
    }
    set vdd_y [+ $ring_top [/ $rail 2.0] [- $ring]]
    set vss_y [- $ring [/ $rail 2.0]]
    hwire m3 $array_left $array_right $vdd_y $rail

    # n1 between the first two arrays, at the height of stage two's strap
    set n1_second [dict get $second straps left n1]
    set n1_y [/ [+ [lindex $n1_second 1] [lindex $n1_second 2]] 2.0]
    hwire m3 [lindex $n1_first 0] [lindex $n1_second 0] $n1_y $strap

    # in on metal4 over the vss rail, where it couples to vss alone
    set in_y $vss_y
    set in_x [lindex $in_strap 0]
    set in_mid [/ [+ [lindex $in_strap 1] [lindex $in_strap 2]] 2.0]
    stack $in_x $in_mid 3 4
    vwire m4 $in_x $in_y $in_mid $track

    # C between stages two and three, bottom plate on in just above the rail
    # and top plate straight up to the n2 straps
    set low [+ $in_y 1.6]
    set c [capacitor $c_cell $c_x [- $low [dict get $c_cell bottom]]]
    set n2_third [dict get $third straps left n2]
    set n2_y [max [/ [+ [lindex $n2_third 1] [lindex $n2_third 2]] 2.0] [+ [dict get $c top] 1.5]]
    if {$n2_y + $overhang > [lindex $n2_third 2]} {
        vwire m3 [lindex $n2_third 0] [lindex $n2_third 1] [+ $n2_y $overhang] $strap
    }
    if {$n2_y + $overhang > [lindex $n2_second 2]} {
        fail "C of [size c w] x [size c l] um reaches above stage two's n2 strap"
    }
    hwire m3 [lindex $n2_second 0] [lindex $n2_third 0] $n2_y $strap
    plate_tab $c $c_x $n2_y
    stack $c_x $n2_y 3 4

    # rf upright right of Cf; out is its upper left end
    set out_strap [dict get $third straps right out]
    set cf_x [+ [lindex $out_strap 0] [/ $strap 2.0] $clear_cap [- [dict get $cf_cell left]]]
    set rf_across [+ [dict get $rf ring_x] [/ $ring 2.0]]
    set rf_x [+ $cf_x [dict get $cf_cell right] $clear_cap $rf_across [rule sub_surround]]
    set rf [resistor $rf $rf_x 0.0]
    lassign [dict get $rf out] out_x out_end
    lassign [dict get $rf in] end_x end_y

    # out: from the top of stage three's strap to rf, with Cf hung below
    set out_y [max $out_end [+ [lindex $out_strap 2] 1.0]]
    set strap_top [- [lindex $out_strap 2] $overhang]
    stack [lindex $out_strap 0] $strap_top 3 4
    vwire m4 [lindex $out_strap 0] $strap_top [+ $out_y [/ $track 2.0]] $track
    hwire m4 [lindex $out_strap 0] $out_x $out_y $track
    vwire m4 $out_x [- $out_end [/ $track 2.0]] [+ $out_y [/ $track 2.0]] $track
    stack $out_x $out_end 1 4
    set cf_top [- $out_y 1.2 0.82]
    set cf [capacitor $cf_cell $cf_x [- $cf_top [dict get $cf_cell top]]]
    plate_tab $cf $cf_x $out_y

    # in along the rail to both bottom plates and round rf's right side to its end
    set in_right [+ [dict get $rf right] 1.0]
    hwire m4 $in_x $in_right $in_y $track
    foreach cap [list $c $cf] {
        set x [dict get $cap x]
        rect m5 [- $x 0.5] [- $in_y 0.4] [+ $x 0.5] [+ [dict get $cap bottom] 0.5]
        cut 4 $x $in_y
    }
    vwire m4 $in_right $in_y [+ $end_y [/ $track 2.0]] $track
    hwire m4 $end_x $in_right $end_y $track
    stack $end_x $end_y 1 4
    hwire m3 [- $array_left 0.5] [+ $in_right 0.5] $vss_y $rail

    # one flat cell but for the array, ports labelled on metal
    load $tree -silent
    flatten tia10
    load tia10 -silent
    box values 0 0 0 0
    getcell tia10_centroid child 0 0 parent 0um 0um
    set half_rail [/ $rail 2.0]
    label_port vdd m3 $array_left [- $vdd_y $half_rail] $array_right [+ $vdd_y $half_rail]
    label_port vss m3 [- $array_left 0.5] [- $vss_y $half_rail] [+ $in_right 0.5] [+ $vss_y $half_rail]
    # ref's strap is in the array cell, and a port label needs metal of the top cell under it
    set ref [dict get $first straps left ref]
    set ref_y [/ [+ [lindex $ref 1] [lindex $ref 2]] 2.0]
    vwire m3 [lindex $ref 0] [- $ref_y 0.5] [+ $ref_y 0.5] $strap
    label_port ref m3 [lindex $ref 0] $ref_y
    label_port in m4 [+ $in_x 0.5] $in_y
    label_port out m4 [+ [lindex $out_strap 0] 1.0] $out_y

    set part $folder/tia10_part.gds
    gds write $part
    file rename -force $part $folder/tia10.gds
    select top cell
    puts "tia10: [join [box size] { x }] um"
}

if {[catch {tia10::build} message options]} {
    puts stderr "tia10.tcl: $message"
    if {[dict get $options -errorcode] ne "TIA10"} {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
quit -noprompt
