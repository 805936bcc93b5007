# Fujev core layout

set cells [file join [file dirname [file normalize [info script]]] .. cells]
set top fujev_core

# transistor rows, left to right; "flip" swaps the drain and source sides
# Sizes and nets are read from the cells, so a resized transistor needs no
# change here and a new one needs only its place in a row.
set nmos_row {
    XSUB/XMINN XSUB/XPHN XSUB/XSWN XSUB/XM2 XSUB/XM1 XSUB/XMD XSUB/XAENN
    XCMP/XSAN XCMP/XSON XCMP/XSBN XCMP/XENN XCMP/XTEN XCMP/XTAIL
    XCMP/XINP {XCMP/XINR flip} XCMP/XANN XCMP/XADN XCMP/XAZN XCMP/XDMN XCMP/XAIN XCMP/XIVN XCMP/XLSN
    XSUB/XMFOOT XCMP/XTSW
}
set pmos_row {
    XSUB/XMINP XSUB/XPHP XSUB/XSWP XSUB/XMCLAMP XSUB/XM3 XSUB/XMEN
    XCMP/XSAP XCMP/XSOP XCMP/XSBP XCMP/XENP XCMP/XLD XCMP/XLDM XCMP/XLDO
    XCMP/XANP XCMP/XADP XCMP/XAZP XCMP/XDMP XCMP/XHEAD XCMP/XIVP XCMP/XAZI XCMP/XDMI
    XSUB/XAENP XCMP/XTEP XCMP/XAIP XCMP/XLSP
}

# C1 and C2 as units A and B, top row first; D is a dummy, "." an empty place
# Each unit is its capacitor's area over array_units.
set array_caps {XSUB/XC1 XSUB/XC2}
set array_units 4
set array_pattern {
    DDDDDD
    DBAABD
    DABBAD
    DDDDDD
}
set single_caps {XCMP/XCREF XCMP/XCC XCMP/XCK XSUB/XCL}

# lanes of the capacitor nets, bottom up, also the order of their channel tracks
# The top plate net lies between C1 and C2, so that its wiring adds equally
# to both. REF comes last, under a free track, away from the OTA output. The
# VSS lane joins the dummies' tie.
set lane_order {VSS xcmp_oota xcmp_invin BUF xsub_x OUT VTH xcmp_ref}

# inner nets that benches probe
set probed {xsub_x xsub_cas xcmp_ref xcmp_inp xcmp_invin}

# wiring sizes in um
# The lower row reaches the channel on metal2 and the upper row on metal4, so
# their wires never cross. Each capacitor net joins its plates on a metal3
# lane above the capacitors and rises to the channel on metal4.
set stub 0.2
set track_width 0.34
set track_pitch 0.7
set riser_width 0.4
set upper_stub 0.34
set upper_pitch 0.7
set plate_gap 1.2
set ring_gap 0.6
set well_gap 3.0
set row_start 1.0

# Read the schematic
proc read_subckts {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set name [lindex $words 1]
                dict set found $name ports [lrange $words 2 end]
                dict set found $name devices {}
            }
            x* {
                set nodes {}
                set params {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        dict set params [string tolower $key] $value
                    } else {
                        lappend nodes $word
                    }
                }
                set element [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
                dict set found $name devices [linsert [dict get $found $name devices] end $element]
            }
        }
    }
    return $found
}

set subckts {}
foreach file {fujev_core fujev_subtractor fujev_comparator} {
    set subckts [dict merge $subckts [read_subckts [file join $cells $file.spice]]]
}

# Flatten the core one level
set devices {}
foreach element [dict get $subckts $top devices] {
    lassign $element instance nodes model
    set map {}
    foreach port [dict get $subckts $model ports] node $nodes {
        dict set map $port $node
    }
    foreach element [dict get $subckts $model devices] {
        lassign $element name pins kind params
        set nets {}
        foreach pin $pins {
            lappend nets [expr {[dict exists $map $pin] ? [dict get $map $pin] : "[string tolower $instance]_$pin"}]
        }
        dict set devices $instance/$name [list $nets $kind $params]
    }
}
puts "fujev_core: [dict size $devices] devices read from the cells"

# Check that every device has exactly one place
set placed [concat [lmap entry [concat $nmos_row $pmos_row] {lindex $entry 0}] $array_caps $single_caps]
foreach name [dict keys $devices] {
    if {$name ni $placed} { error "$name has no place in the layout" }
}
foreach name $placed {
    if {![dict exists $devices $name]} { error "$name is placed but not in the schematic" }
}
if {[llength [lsort -unique $placed]] != [llength $placed]} { error "a device is placed twice" }

# Set up units and drawing
snap internal
set unit [cif scale out]
proc u {um} { return [expr {round($um / $::unit)}] }
proc um {internal} { return [expr {$internal * $::unit}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc vertical {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }
proc horizontal {layer y x1 x2 width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc via1 {x y {along y}} {
    if {$along eq "y"} { centred metal1 $x $y 0.26 0.32 } else { centred metal1 $x $y 0.32 0.26 }
    centred metal2 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}
proc via2 {x y} { centred metal2 $x $y 0.28 0.38; centred via2 $x $y 0.28 0.28 }
proc via3 {x y} { centred metal4 $x $y 0.4 0.4; centred via3 $x $y 0.32 0.32 }
proc place {cell x y {orientation 0}} {
    load $::top
    getcell $cell $orientation child 0 0 parent [u $x] [u $y]
}
proc label_net {net layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
}

# bounding box of one layer inside a window of a cell, in um
proc extent {cell layer window} {
    load $cell
    box values {*}[lmap value $window {u $value}]
    select clear
    select area $layer
    set found [lmap value [select bbox] {um $value}]
    select clear
    return $found
}
proc size {params key} { return [string trimright [dict get $params $key] u] }

# Generate each transistor with a guard ring that ties its body
# Returns the cell, its ring centre line, the drain/source contact offset and
# the gate contact offset.
set made {}
proc transistor {name row} {
    lassign [dict get $::devices $name] nets kind params
    if {![regexp {([np]fet_(01v8|g5v0d10v5))$} $kind -> type]} { error "$name: no layout for $kind" }
    set tie [expr {$row eq "n" ? "viagb" : "viagt"}]
    set key [list $type [size $params w] [size $params l] $tie]
    if {![dict exists $::made $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w [size $params w] l [size $params l] guard 1 $tie 100]
        load $cell
        set ring [lmap value [property FIXED_BBOX] {um $value}]
        lassign [extent $cell viali [list 0.01 -0.01 [expr {[lindex $ring 2] - 0.3}] 0.01]] x1 - x2
        lassign [extent $cell viali [list -0.01 0.01 0.01 [expr {[lindex $ring 3] - 0.3}]]] - y1 - y2
        dict set ::made $key [list $cell $ring [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return [dict get $::made $key]
}

# Plan a row of guard rings
# Rings stand apart, because the HVNTM implant of two NMOS on one shared tap
# would come closer than its rule, and a change of body net or of oxide leaves
# a wider gap. Each entry holds the device, its cell, its centre, its ring,
# its body and its pins as {net dx dy wire}, where wire is the offset of the
# pin's wire to the channel. The upper row spreads its wires to the metal4 pitch.
proc plan_row {row list} {
    set cursor $::row_start
    set group ""
    set plan {}
    foreach entry $list {
        set name [lindex $entry 0]
        lassign [dict get $::devices $name] nets kind
        lassign $nets drain gate source bulk
        if {"flip" in $entry} { lassign [list $source $drain] drain source }
        lassign [transistor $name $row] cell ring offset gate_y
        if {$group ne ""} { set cursor [expr {$cursor + ("$bulk $kind" eq $group ? $::ring_gap : $::well_gap)}] }
        set group "$bulk $kind"
        set x [expr {$cursor - [lindex $ring 0]}]
        set cursor [expr {$x + [lindex $ring 2]}]
        set gate_y [expr {$row eq "n" ? $gate_y : -$gate_y}]
        set reach [expr {$row eq "n" ? $offset : max($offset, $::upper_pitch)}]
        set pins [list [list $drain [expr {-$offset}] 0 [expr {-$reach}]] [list $source $offset 0 $reach] [list $gate 0 $gate_y 0]]
        lappend plan [list $name $cell $x $ring $bulk $pins]
    }
    return $plan
}

set nmos_plan [plan_row n $nmos_row]
set pmos_plan [plan_row p $pmos_row]
set rails [lsort -unique [lmap device [concat $nmos_plan $pmos_plan] {lindex $device 4}]]

# Plan the capacitor array
# Units are turned so that the bottom plate contact runs along their top edge.
lassign [dict get $devices [lindex $array_caps 0]] nets_a
lassign [dict get $devices [lindex $array_caps 1]] nets_b
set top_net [lindex $nets_a 0]
if {[lindex $nets_b 0] ne $top_net} { error "the array's capacitors share no top plate" }
set rows [llength $array_pattern]
set columns [string length [lindex $array_pattern 0]]
if {$columns % 2} { error "the top plate leaves through a centre gap, so the array needs an even number of columns" }

# unit geometry in um, turned by 270 degrees: (x, y) becomes (-y, x)
# Dummies take the units of C1.
proc turned {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]
}
set window {-30 -30 30 30}
set units {}
foreach letter {A B} name $array_caps {
    lassign [dict get $devices $name] - - params
    set side [expr {round(sqrt([size $params w] * [size $params l] / $array_units) * 100) / 100.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    dict set units $letter [dict create cell $cell side $side \
        plate [turned [extent $cell metal3 $window]] capm [turned [extent $cell mimcap $window]] \
        pad [turned [extent $cell mimcc $window]] strip [turned [extent $cell via3 $window]]]
    puts "fujev_core: $name as units of $side um, [regexp -all $letter [join $array_pattern ""]] in the array"
}
dict set units D [dict get $units A]
proc unit {letter key} { return [dict get $::units $letter $key] }
set plate [list {*}[lmap index {0 1} { tcl::mathfunc::min [lindex [unit A plate] $index] [lindex [unit B plate] $index] }] \
    {*}[lmap index {2 3} { tcl::mathfunc::max [lindex [unit A plate] $index] [lindex [unit B plate] $index] }]]
set pitch_x [expr {[lindex $plate 2] - [lindex $plate 0] + $plate_gap}]
set pitch_y [expr {[lindex $plate 3] - [lindex $plate 1] + $plate_gap}]
proc column_x {column} { return [expr {$::row_start - [lindex $::plate 0] + $column * $::pitch_x}] }
proc row_y {row} { return [expr {-[lindex $::plate 1] + ($::rows - 1 - $row) * $::pitch_y}] }
set array_right [expr {[column_x [expr {$columns - 1}]] + [lindex $plate 2]}]
set array_top [expr {[row_y 0] + [lindex $plate 3]}]
set centre [expr {([column_x 0] + [column_x [expr {$columns - 1}]]) / 2.0}]
set pad_y [expr {([lindex [unit A pad] 1] + [lindex [unit A pad] 3]) / 2.0}]
if {[lindex [unit B pad] 1] > $pad_y - 0.4 || [lindex [unit B pad] 3] < $pad_y + 0.4} { error "the top plate line misses the pads of C2" }
set strip [unit D strip]
set strip_y [expr {([lindex $strip 1] + [lindex $strip 3]) / 2.0}]
set strip_half [expr {([lindex $strip 2] - [lindex $strip 0]) / 2.0 + 0.08}]

# bottom plate taps, A to the left of the unit centre and B to the right
set tap_offset {A -1.0 B 1.0}
proc tap_y {letter} { return [expr {[lindex [unit $letter capm] 3] + 0.4}] }

# Plan the single capacitors beside the array, unturned
set singles {}
set cursor [expr {$array_right + $plate_gap}]
foreach name $single_caps {
    lassign [dict get $devices $name] nets - params
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [size $params w] l [size $params l]]
    set box [extent $cell metal3 $window]
    set x [expr {$cursor - [lindex $box 0]}]
    set y [expr {$array_top - [lindex $box 3]}]
    lappend singles [list $name $cell $x $y $nets [extent $cell mimcc $window] [extent $cell via3 $window]]
    set cursor [expr {$x + [lindex $box 2] + $plate_gap}]
}

# Collect the capacitor terminals
# A terminal is {x y kind}: a metal4 rise from y, or a metal2 tap line from y.
set active_rows [lsearch -all -regexp $array_pattern {[AB]}]
set terminals [dict create $top_net [list [list $centre [expr {[row_y [lindex $active_rows end]] + $pad_y}] metal4]]]
foreach letter {A B} nets [list $nets_a $nets_b] {
    foreach row $active_rows {
        set line [lindex $array_pattern $row]
        for {set column 0} {$column < $columns} {incr column} {
            if {[string index $line $column] eq $letter} {
                dict lappend terminals [lindex $nets 1] [list [expr {[column_x $column] + [dict get $tap_offset $letter]}] [expr {[row_y $row] + [tap_y $letter]}] metal2]
            }
        }
    }
}
foreach single $singles {
    lassign $single name cell x y nets contact bottom
    dict lappend terminals [lindex $nets 0] [list [expr {$x + ([lindex $contact 0] + [lindex $contact 2]) / 2.0}] [expr {$y + [lindex $contact 3] - 0.2}] metal4]
    dict lappend terminals [lindex $nets 1] [list [expr {$x + ([lindex $bottom 0] + [lindex $bottom 2]) / 2.0}] [expr {$y + [lindex $bottom 3]}] metal4]
}
foreach net [dict keys $terminals] {
    if {$net ni $lane_order} { error "the capacitor net $net has no lane" }
}

# Collect the transistor pins that the channel serves
set spans {}
foreach plan [list $nmos_plan $pmos_plan] {
    foreach device $plan {
        lassign $device name cell x ring bulk pins
        foreach pin $pins {
            lassign $pin net dx dy wire
            if {$net ne $bulk} { dict lappend spans $net [expr {$x + $wire}] }
        }
    }
}
dict for {net places} $spans {
    if {$net in $rails} { error "$net is a body net and needs a channel track" }
}

# Assign channel tracks
# The capacitor nets take the first tracks, one each in lane order, so that
# their risers meet only the upper-row wires of other capacitor nets. The
# other nets are packed in order of their left end; a net keeps to one track.
set ends {}
set tracks {}
foreach net $lane_order {
    if {[dict exists $spans $net]} {
        dict set tracks $net [list [llength $ends]]
        lappend ends 0
    }
}
set spacer [llength $ends]
lappend ends 0

# Choose each riser near the net's own terminals, nearest its pins first
# A riser must keep clear of other risers, of metal4 rising to a higher lane,
# and of upper-row wires that come down as far as its track. The top plate
# net's riser goes first and keeps the others 3 um away.
set lane_y {}
foreach net $lane_order {
    dict set lane_y $net [expr {$array_top + 1.6 + [dict size $lane_y] * $track_pitch}]
}
set lanes_top [tcl::mathfunc::max {*}[dict values $lane_y]]
set risers {}
foreach net [concat $top_net [lsearch -all -inline -not -exact [dict keys $tracks] $top_net]] {
    set track [lindex [dict get $tracks $net] 0]
    set pins [dict get $spans $net]
    set middle [expr {([tcl::mathfunc::min {*}$pins] + [tcl::mathfunc::max {*}$pins]) / 2.0}]
    set candidates {}
    foreach terminal [dict get $terminals $net] {
        foreach shift {0 -0.8 0.8 -1.6 1.6 -2.4 2.4 -3.2 3.2} {
            set x [expr {[lindex $terminal 0] + $shift}]
            lappend candidates [list $x [expr {abs($x - $middle) + 10 * abs($shift)}]]
        }
    }
    set blocked {}
    dict for {other x} $risers {
        set clearance [expr {$other eq $top_net ? 3.0 : 0.75}]
        lappend blocked [list [expr {$x - $clearance}] [expr {$x + $clearance}]]
    }
    dict for {other list} $terminals {
        if {$other ne $net && [dict get $lane_y $other] > [dict get $lane_y $net]} {
            foreach terminal $list {
                if {[lindex $terminal 2] eq "metal4"} { lappend blocked [list [expr {[lindex $terminal 0] - 0.75}] [expr {[lindex $terminal 0] + 0.75}]] }
            }
        }
    }
    foreach device $pmos_plan {
        lassign $device name cell dx ring bulk list
        foreach pin $list {
            set other [lindex $pin 0]
            if {[dict exists $tracks $other] && [lindex [dict get $tracks $other] 0] <= $track} {
                set place [expr {$dx + [lindex $pin 3]}]
                lappend blocked [list [expr {$place - 0.75}] [expr {$place + 0.75}]]
            }
        }
    }
    set found ""
    foreach candidate [lsort -real -index 1 $candidates] {
        set x [lindex $candidate 0]
        if {[llength [lmap range $blocked { if {$x > [lindex $range 0] && $x < [lindex $range 1]} { set range } else continue }]] == 0} {
            set found $x
            break
        }
    }
    if {$found eq ""} { error "no free place for the riser of $net" }
    dict set risers $net $found
    dict lappend spans $net $found
}

# Stretch the tracks beside the top plate net over its whole span, so that
# the channel couples it equally to C1 and C2
set index [lsearch $lane_order $top_net]
set reach [list [tcl::mathfunc::min {*}[dict get $spans $top_net]] [tcl::mathfunc::max {*}[dict get $spans $top_net]]]
foreach side {-1 1} {
    set net [lindex $lane_order [expr {$index + $side}]]
    if {[dict exists $spans $net]} { dict lappend spans $net {*}$reach }
}
puts "fujev_core: risers at [join [lmap {net x} $risers {format "%s %.2f" $net $x}] {, }]"

# Close the capacitor tracks and the free track above them
set order {}
dict for {net places} $spans {
    set left [expr {[tcl::mathfunc::min {*}$places] - 0.4}]
    set right [expr {[tcl::mathfunc::max {*}$places] + 0.4}]
    if {[dict exists $tracks $net]} {
        set track [lindex [dict get $tracks $net] 0]
        dict set tracks $net [list $track $left $right]
        lset ends $track $right
        lset ends $spacer [expr {max([lindex $ends $spacer], $right)}]
    } else {
        lappend order [list $net $left $right]
    }
}

# Keep each upper-row wire above the track of any riser that it would meet
set floor {}
foreach device $pmos_plan {
    lassign $device name cell x ring bulk pins
    foreach pin $pins {
        set net [lindex $pin 0]
        dict for {other place} $risers {
            if {$other ne $net && abs($x + [lindex $pin 3] - $place) < 0.75} {
                set lowest [expr {[lindex [dict get $tracks $other] 0] + 1}]
                if {![dict exists $floor $net] || [dict get $floor $net] < $lowest} { dict set floor $net $lowest }
            }
        }
    }
}

# Pack the other nets
foreach item [lsort -real -index 1 $order] {
    lassign $item net left right
    set track [expr {[dict exists $floor $net] ? [dict get $floor $net] : 0}]
    while {$track < [llength $ends] && [lindex $ends $track] + 0.4 > $left} { incr track }
    if {$track == [llength $ends]} { lappend ends $right } else { lset ends $track $right }
    dict set tracks $net [list $track $left $right]
}
puts "fujev_core: [dict size $tracks] channel nets on [llength $ends] tracks"

# Set the heights
set n_line [expr {$lanes_top + 2.0}]
set n_top [tcl::mathfunc::max {*}[lmap device $nmos_plan {
    lassign $device name cell x ring
    expr {$n_line - [lindex $ring 1] + [lindex $ring 3] + 0.145}
}]]
set track_base [expr {$n_top + 0.8}]
proc track_y {net} { return [expr {$::track_base + [lindex [dict get $::tracks $net] 0] * $::track_pitch}] }
set channel_top [expr {$track_base + ([llength $ends] - 1) * $track_pitch + 0.8}]
set p_line [expr {$channel_top + 0.145 + [tcl::mathfunc::max {*}[lmap device $pmos_plan {
    lassign $device name cell x ring
    expr {[lindex $ring 3] - [lindex $ring 1]}
}]]}]

# Draw a row and its rails
proc draw_row {row plan line} {
    set body ""
    foreach device $plan {
        lassign $device name cell x ring bulk pins
        set y [expr {$row eq "n" ? $line - [lindex $ring 1] : $line - [lindex $ring 3]}]
        place $cell $x $y
        identify [string map {/ _} $name]
        if {$bulk ne $body} {
            if {$body ne ""} { draw_rail $row $body $rail_left $rail_right $line }
            set body $bulk
            set rail_left [expr {$x + [lindex $ring 0] - 0.145}]
        }
        set rail_right [expr {$x + [lindex $ring 2] + 0.145}]
        foreach pin $pins {
            lassign $pin net dx dy wire
            set px [expr {$x + $dx}]
            set py [expr {$y + $dy}]
            set wx [expr {$x + $wire}]
            via1 $px $py [expr {$dx == 0 ? "x" : "y"}]
            if {$net eq $bulk} {
                vertical metal2 $px $line $py $::stub
                via1 $px $line x
            } elseif {$row eq "n"} {
                vertical metal2 $px [track_y $net] $py $::stub
                via2 $px [track_y $net]
            } else {
                horizontal metal2 $py $px $wx 0.38
                via2 $wx $py
                centred metal3 $wx $py 0.38 0.64
                centred via3 $wx $py 0.32 0.32
                vertical metal4 $wx [expr {[track_y $net] - 0.2}] [expr {$py + 0.2}] $::upper_stub
                centred via3 $wx [track_y $net] 0.32 0.32
            }
        }
    }
    draw_rail $row $body $rail_left $rail_right $line
}
proc draw_rail {row net left right line} {
    if {$row eq "n"} {
        set left [expr {min($left, [column_x 0] - 1.0)}]
        rect metal1 $left [expr {$line - 0.5}] $right [expr {$line + 0.145}]
        label_net $net metal1 [expr {$left + 0.3}] [expr {$line - 0.2}]
    } else {
        rect metal1 $left [expr {$line - 0.145}] $right [expr {$line + 0.5}]
        label_net $net metal1 [expr {$left + 0.3}] [expr {$line + 0.2}]
    }
}

load $top
draw_row n $nmos_plan $n_line
draw_row p $pmos_plan $p_line

# Draw the array
# The top plates join on metal4 along each active row and up the centre gap,
# the bottom plates on metal2 under the units, and the dummies on metal4.
for {set row 0} {$row < $rows} {incr row} {
    set line [lindex $array_pattern $row]
    set y [row_y $row]
    set first ""
    for {set column 0} {$column < $columns} {incr column} {
        set letter [string index $line $column]
        if {$letter eq "."} continue
        set x [column_x $column]
        place [unit $letter cell] $x $y 270
        identify C[expr {$rows - 1 - $row}]_$column
        if {$letter eq "D"} {
            vertical metal4 $x [expr {$y + [lindex [unit D pad] 3] - 0.2}] [expr {$y + $strip_y}] 0.6
            continue
        }
        if {$first eq ""} { set first $x }
        set last $x
        centred via2 [expr {$x + [dict get $tap_offset $letter]}] [expr {$y + [tap_y $letter]}] 0.28 0.28
    }
    if {$first ne ""} {
        horizontal metal4 [expr {$y + $pad_y}] [expr {$first - 1.0}] [expr {$last + 1.0}] 0.8
    }
}

# dummy ring on metal4, open where the top plate net leaves the array
set top_strip [expr {[row_y 0] + $strip_y}]
set bottom_strip [expr {[row_y [expr {$rows - 1}]] + $strip_y}]
set first_strip [expr {[column_x 0] - $strip_half}]
set last_strip [expr {[column_x [expr {$columns - 1}]] + $strip_half}]
horizontal metal4 $top_strip $first_strip [expr {$centre - 0.9}] 0.48
horizontal metal4 $top_strip [expr {$centre + 0.9}] $last_strip 0.48
horizontal metal4 $bottom_strip $first_strip $last_strip 0.48
foreach bar_x [list [expr {$first_strip + 0.24}] [expr {$last_strip - 0.24}]] {
    vertical metal4 $bar_x [expr {$bottom_strip - 0.24}] [expr {$top_strip + 0.24}] 0.48
}

# Tie the dummies to the VSS rail, stacking the vias where the bar meets it
set tie_net [lindex $nmos_plan 0 4]
set tie_x [expr {$first_strip + 0.24}]
vertical metal4 $tie_x $top_strip $n_line 0.48
via3 $tie_x $n_line
centred metal3 $tie_x $n_line 0.4 0.64
via2 $tie_x $n_line
via1 $tie_x $n_line x

# Draw the single capacitors
foreach single $singles {
    lassign $single name cell x y
    place $cell $x $y
    identify [string map {/ _} $name]
}

# Draw the lanes and their risers to the channel
dict for {net y} $lane_y {
    set places {}
    foreach terminal [dict get $terminals $net] {
        lassign $terminal tx ty kind
        if {$kind eq "metal2"} {
            vertical metal2 $tx [expr {$ty - 0.2}] [expr {$y + 0.19}] 0.28
            via2 $tx $y
        } else {
            vertical metal4 $tx $ty [expr {$y + 0.2}] $riser_width
            centred via3 $tx $y 0.32 0.32
        }
        lappend places $tx
    }
    if {$net eq $tie_net} {
        via3 $tie_x $y
        lappend places $tie_x
    }
    if {[dict exists $risers $net]} {
        set x [dict get $risers $net]
        lappend places $x
        via3 $x $y
        vertical metal4 $x $y [expr {[track_y $net] + 0.2}] $riser_width
        via3 $x [track_y $net]
    }
    horizontal metal3 $y [expr {[tcl::mathfunc::min {*}$places] - 0.5}] [expr {[tcl::mathfunc::max {*}$places] + 0.5}] $track_width
}

# Draw the channel tracks
dict for {net track} $tracks {
    lassign $track index left right
    horizontal metal3 [track_y $net] $left $right $track_width
}

# Label the ports and probed nets on their tracks
foreach net [concat [dict get $subckts $top ports] $probed] {
    if {[dict exists $tracks $net]} {
        label_net $net metal3 [expr {[lindex [dict get $tracks $net] 1] + 0.2}] [track_y $net]
    } elseif {[dict exists $lane_y $net]} {
        label_net $net metal3 [expr {[tcl::mathfunc::min {*}[lmap terminal [dict get $terminals $net] {lindex $terminal 0}]] - 0.3}] [dict get $lane_y $net]
    } elseif {$net ni $rails} {
        error "$net has no track and no rail"
    }
}

# Check and write
select top cell
lassign [lmap value [box values] {um $value}] x1 y1 x2 y2
puts [format "fujev_core: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {rule boxes} [drc listall why] {
    lassign [lmap value [lindex $boxes 0] {um $value}] bx by
    puts [format "fujev_core: %d x %s, first at %.2f %.2f" [llength $boxes] $rule $bx $by]
    incr errors [llength $boxes]
}
puts "fujev_core: $errors Magic DRC errors"
gds write $top
puts "fujev_core: wrote [file normalize $top.gds]"
quit -noprompt
