# Model bench measurements
# Procedures only; scripts/model.tcl and tests/model.test source this file.
# Every procedure raises an error on input that it cannot read.

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read the lines "model_read KIND INDEX name value ..." of one kind
proc model_records {text kind} {
    set records {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "model_read" || [lindex $words 1] ne $kind} { continue }
        set pairs [lrange $words 3 end]
        set index [lindex $words 2]
        if {![string is integer -strict $index] || [llength $pairs] == 0 || [llength $pairs] % 2} {
            error "garbled $kind line: $line"
        }
        set record [dict create index $index]
        foreach {name value} $pairs {
            if {![is_number $value]} { error "not a number in $kind line: $line" }
            dict set record $name $value
        }
        lappend records $record
    }
    if {[llength $records] == 0} { error "no $kind lines" }
    return $records
}

# Return one field of a record, which must be there
proc model_field {record name} {
    if {![dict exists $record $name]} { error "no $name in record [dict get $record index]" }
    return [dict get $record $name]
}

# Reject a voltage that a failed measure left at its -1 marker
proc model_volts {record args} {
    set values {}
    foreach name $args {
        set value [model_field $record $name]
        if {$value <= 0} { error "$name of record [dict get $record index] was not measured" }
        lappend values $value
    }
    return $values
}

# Least-squares straight line, returns slope and intercept
proc model_line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} { error "a line needs two or more points" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$count * $sxx - $sx * $sx}]
    if {$det == 0} { error "a line needs two distinct points" }
    set slope [expr {($count * $sxy - $sx * $sy) / $det}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# Least-squares parabola y = a + b x + c x^2, returns a b c
proc model_parabola {xs ys} {
    if {[llength $xs] < 3 || [llength $xs] != [llength $ys]} { error "a parabola needs three or more points" }
    set m [lrepeat 3 [lrepeat 4 0.0]]
    foreach x $xs y $ys {
        set row [list 1.0 $x [expr {$x * $x}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset m $i 3 [expr {[lindex $m $i 3] + [lindex $row $i] * $y}]
        }
    }
    # solve by elimination with partial pivoting
    for {set i 0} {$i < 3} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $m $r $i]) > abs([lindex $m $pivot $i])} { set pivot $r }
        }
        if {[lindex $m $pivot $i] == 0} { error "a parabola needs three distinct points" }
        set saved [lindex $m $i]
        lset m $i [lindex $m $pivot]
        lset m $pivot $saved
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $i} { continue }
            set factor [expr {[lindex $m $r $i] / [lindex $m $i $i]}]
            for {set j $i} {$j < 4} {incr j} {
                lset m $r $j [expr {[lindex $m $r $j] - $factor * [lindex $m $i $j]}]
            }
        }
    }
    return [list [expr {[lindex $m 0 3] / [lindex $m 0 0]}] \
                [expr {[lindex $m 1 3] / [lindex $m 1 1]}] \
                [expr {[lindex $m 2 3] / [lindex $m 2 2]}]]
}

# Charge that takes S1 down by drop, on zero - gain q - bend q^2
proc model_s1_charge {drop gain bend} {
    if {abs($bend) * abs($drop) < 1e-6 * $gain * $gain} { return [expr {$drop / $gain}] }
    set root [expr {$gain * $gain + 4.0 * $bend * $drop}]
    if {$root < 0} { error "S1 never drops by $drop" }
    return [expr {(sqrt($root) - $gain) / (2.0 * $bend)}]
}

# S1 against total charge from the short frames, with the dark current that
# makes the real dark frame fit too; returns zero gain bend dark_current
proc model_s1_fit {frames s1_dark_long t_long} {
    set points {}
    set t_short ""
    foreach frame $frames {
        set charge [model_field $frame charge]
        if {[model_field $frame tp] || $charge >= 6.5e-15} { continue }
        lappend points $charge [lindex [model_volts $frame s1] 0]
        set t_short [model_field $frame integration]
    }
    if {[llength $points] < 6} { error "the short run lacks its S1 frames" }
    set dark_current 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set xs {}; set ys {}
        foreach {charge s1} $points {
            lappend xs [expr {$charge + $dark_current * $t_short}]
            lappend ys $s1
        }
        lassign [model_parabola $xs $ys] zero slope bend
        set gain [expr {-$slope}]
        if {$gain <= 0} { error "S1 does not fall with light" }
        set dark_current [expr {[model_s1_charge [expr {$zero - $s1_dark_long}] $gain [expr {-$bend}]] / $t_long}]
    }
    return [list $zero $gain [expr {-$bend}] $dark_current]
}

# S1's window of light to the gain switch (VSAT plus the flip of strobe A)
# in a real frame, from the short frames and the real dark frame
proc model_window {short_text dark_text switch} {
    set dark [lindex [model_records $dark_text long] 0]
    lassign [model_volts $dark s1 integration] s1_dark t_long
    lassign [model_s1_fit [model_records $short_text frame] $s1_dark $t_long] zero g1 h1 dark_current
    set window [expr {[model_s1_charge [expr {$zero - $switch}] $g1 $h1] - $dark_current * $t_long}]
    if {$window <= 0} { error "S1 is below the gain switch in darkness" }
    return $window
}

# VSAT as the pixels load REF, from the dark reference's run; it must sit
# inside the supply
proc model_vsat {text vddh} {
    set records [model_records $text vsat]
    if {[llength $records] != 1} { error "the reference run needs one VSAT line" }
    set level [lindex [model_volts [lindex $records 0] level] 0]
    if {$level >= $vddh} { error "VSAT at $level V is not below VDDH" }
    return $level
}

# The gain decision's flips, BUF - VSAT in V at strobes A and B, from the
# core's search; both ends of its bracket must have decided as expected
proc model_gain {text} {
    set records [model_records $text gain]
    if {[llength $records] != 1} { error "the gain decision run needs one line" }
    set record [lindex $records 0]
    foreach name {sata satb runs bad} { set $name [model_field $record $name] }
    if {$bad != 0} { error "the gain decision's bracket did not hold at its ends" }
    if {$runs < 4} { error "the gain decision's search made $runs runs" }
    return [list $sata $satb]
}

# Front end, memory and dark current from the short and real frames
proc model_frontend {short_text long_text vsat tp_step} {
    set frames [model_records $short_text frame]
    set long [model_records $long_text long]
    if {[llength $long] != 2} { error "the real frames need a dark and a bright read" }
    set dark_long [lindex $long 0]
    set full_long [lindex $long 1]
    lassign [model_volts $dark_long s1 s2] s1_dark_long s2_dark_long
    lassign [model_volts $full_long s1 s2] s1_full s2_full
    set t_long [model_field $dark_long integration]
    set q_full [model_field $full_long charge]
    if {[model_field $dark_long charge] != 0 || $q_full <= 0} { error "the real frames' light is wrong" }

    # pick the dark frame, the pulse frame and the S2 points
    set dark ""; set pulse ""
    set s2_points {}
    foreach frame $frames {
        lassign [model_volts $frame s1 s2 fd mem1] s1 s2 fd mem1
        set charge [model_field $frame charge]
        if {[model_field $frame tp]} {
            set pulse $frame
            continue
        }
        if {$charge == 0 && $dark eq ""} { set dark $frame }
        lappend s2_points $charge $s2
    }
    if {$dark eq "" || $pulse eq ""} { error "the short run lacks its dark or pulse frame" }
    lassign [model_s1_fit $frames $s1_dark_long $t_long] zero1 g1 h1 dark_current

    # FD capacitance, follower gains and the test capacitor
    lassign [model_volts $dark fd mem1 s1] fd0 mem0 s10
    set second ""
    foreach frame $frames {
        set charge [model_field $frame charge]
        if {$charge > 1e-15 && $charge < 3e-15 && ![model_field $frame tp]} { set second $frame }
    }
    if {$second eq ""} { error "the short run lacks its 2 fC frame" }
    lassign [model_volts $second fd mem1 s1 charge] fd2 mem2 s12 q2
    set c_fd [expr {$q2 / ($fd0 - $fd2)}]
    set sf2 [expr {($s10 - $s12) / ($mem0 - $mem2)}]
    set chain [expr {$g1 * $c_fd}]
    set sf1 [expr {$chain / $sf2}]
    set curvature [expr {$h1 * $c_fd * $c_fd / $chain}]
    set c_t [expr {([lindex [model_volts $pulse s1] 0] - $s10) / ($g1 * $tp_step)}]

    # S2 gain over the real frames, and the overflow capacitor
    set q_dark [expr {$dark_current * $t_long}]
    set g2 [expr {($s2_dark_long - $s2_full) / $q_full}]
    set zero2 [expr {$s2_dark_long + $g2 * $q_dark}]
    set c_s [expr {$chain / $g2 - $c_fd}]
    if {$c_s <= 0} { error "S2's gain is above S1's" }

    # full well from S1 with the spilled charge shared, which puts the
    # model's S1 through the bright point
    set q_fd [model_s1_charge [expr {$zero1 - $s1_full}] $g1 $h1]
    set share [expr {$c_fd / ($c_fd + $c_s)}]
    set full_well [expr {($q_fd - $share * ($q_full + $q_dark)) / (1.0 - $share)}]

    # S2 full scale where it leaves its line through 40 fC by 2% of its swing
    set xs {}; set ys {}
    foreach {charge s2} $s2_points {
        if {$charge < 40.5e-15} { lappend xs $charge; lappend ys $s2 }
    }
    lassign [model_line $xs $ys] slope2 offset2
    set s2_fullscale -1
    set last_charge 0.0; set last_deviation 0.0
    foreach {charge s2} $s2_points {
        set deviation [expr {abs(($s2 - $offset2 - $slope2 * $charge) / ($slope2 * $charge + 1e-30))}]
        if {$charge > 40.5e-15 && $deviation > 0.02} {
            set s2_fullscale [expr {$last_charge + ($charge - $last_charge) * (0.02 - $last_deviation) / ($deviation - $last_deviation)}]
            break
        }
        set last_charge $charge
        set last_deviation $deviation
    }
    if {$s2_fullscale < 0} { error "S2 stayed on its line over the whole sweep" }

    # memory droop between the decision and the late S1 read
    set rates {}
    foreach frame $frames {
        set charge [model_field $frame charge]
        if {[dict get $frame index] >= 2 && $charge < 6.5e-15 && ![model_field $frame tp]} {
            lassign [model_volts $frame s1 s1decide] s1 s1decide
            lappend rates [expr {($s1 - $s1decide) / 8.45e-6}]
        }
    }
    set droop [expr {[tcl::mathop::+ {*}$rates] / [llength $rates]}]

    return [dict create c_fd $c_fd c_s $c_s c_t $c_t tp_step $tp_step \
        dark_current $dark_current full_well $full_well \
        fd_swing [expr {$s2_fullscale / ($c_fd + $c_s)}] fd_curvature $curvature \
        sf1_gain $sf1 sf2_gain $sf2 buf_zero_s1 $zero1 buf_zero_s2 $zero2 \
        memory_droop $droop \
        s1_gain $g1 s2_gain $g2 s2_fullscale $s2_fullscale]
}

# Photodiode capacitance from its slope under a known current
proc model_photodiode {short_text} {
    set record [lindex [model_records $short_text photodiode] 0]
    lassign [model_volts $record current early late span] current early late span
    if {$early <= $late} { error "the photodiode did not discharge" }
    return [expr {$current * $span / ($early - $late)}]
}

# Piecewise-linear look-up, straight beyond the ends
proc model_interpolate {points x} {
    set count [expr {[llength $points] / 2}]
    if {$count < 2} { error "a look-up needs two points" }
    for {set i 1} {$i < $count - 1} {incr i} {
        if {$x < [lindex $points [expr {2 * $i}]]} { break }
    }
    lassign [lrange $points [expr {2 * $i - 2}] [expr {2 * $i + 1}]] x0 y0 x1 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Amplifier and comparator from the short frames, drift from the real one
proc model_core {core_text drift_text} {
    set frames [model_records $core_text core]
    set vth_step [model_field [lindex [model_records $core_text vth] 0] step]
    set xs {}; set us {}; set kicks {}; set offsets {}; set couplings {}; set levels {}
    foreach frame [lrange $frames 1 end] {
        lassign [model_volts $frame bufx outaz refaz bufd outd refd refup outreset] \
            bufx outaz refaz bufd outd refd refup outreset
        set x [expr {$bufd - $bufx}]
        set u [expr {$outd - $outaz}]
        lappend xs $x
        lappend us $u
        lappend kicks [list $u [expr {$refd - $refaz}]]
        lappend offsets [expr {$refaz - $outaz}]
        lappend levels $outaz
        if {abs($u) > 0.2} { lappend couplings [expr {($refup - $refd) / $vth_step}] }
    }
    if {[llength $couplings] == 0} { error "no frame far enough from REF to read VTH's coupling" }
    set elapsed [model_field [lindex $frames 0] elapsed]

    # gain of OUT against BUF, and OUT's shift at the decision
    lassign [model_line $xs $us] slope out_settle
    set gain [expr {-$slope}]

    # REF's kick against OUT's move from its level at the auto-zero
    set table {}
    foreach pair [lsort -real -index 0 $kicks] { lappend table {*}$pair }
    set merged {}
    foreach {u kick} $table {
        if {[llength $merged] && abs($u - [lindex $merged end-1]) < 1e-3} {
            lset merged end [expr {([lindex $merged end] + $kick) / 2.0}]
        } else {
            lappend merged $u $kick
        }
    }

    # drift over a real frame, beyond what the short frames show
    set long [lindex [model_records $drift_text drift] 0]
    lassign [model_volts $long bufx outaz refaz bufd outd refd] bufx outaz refaz bufd outd refd
    set span [expr {[model_field $long elapsed] - $elapsed}]
    if {$span <= 0} { error "the drift run is no longer than the short frames" }
    set u [expr {$outd - $outaz}]
    set x_drift [expr {($u + $gain * ($bufd - $bufx) - $out_settle) / $span}]
    set ref_drift [expr {($refd - $refaz - [model_interpolate $merged $u]) / $span}]

    set mean {{values} {expr {[tcl::mathop::+ {*}$values] / [llength $values]}}}
    return [dict create fd_gain $gain v_star [apply $mean $levels] \
        offset [apply $mean $offsets] out_settle $out_settle \
        vth_coupling [apply $mean $couplings] kick $merged \
        x_drift $x_drift ref_drift $ref_drift \
        out_swing [tcl::mathfunc::max {*}[lmap u $us {expr {abs($u)}}]]]
}

# Follower and amplifier noise from the .noise run
proc model_noise {noise_text} {
    set records [model_records $noise_text noise]
    if {[llength $records] != 2} { error "the noise run needs its two lines" }
    lassign [model_volts [lindex $records 1] sf1 chain amp] sf1 chain amp
    if {[model_field [lindex $records 0] offset] > 0.01} { error "the amplifier copy is off its operating point" }
    if {$chain <= $amp} { error "the chain's noise is not above the amplifier's" }
    return [dict create sf1_noise $sf1 sf2_noise [expr {sqrt($chain * $chain - $amp * $amp)}] amp_noise $amp]
}

# Capacitance of the MIM devices and wires between two nets of one subcircuit
proc model_capacitance {netlist cell node others} {
    set inside 0
    set total 0.0
    foreach line [split $netlist "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} { set inside [expr {[lindex $words 1] eq $cell}] }
        if {[lindex $words 0] eq ".ends"} { set inside 0 }
        if {!$inside || [llength $words] < 4} { continue }
        lassign $words name a b
        if {!(($a eq $node && ([lsearch $others $b] >= 0 || $others eq "*")) ||
              ($b eq $node && ([lsearch $others $a] >= 0 || $others eq "*")))} { continue }
        if {[string match c* $name] && [is_number [lindex $words 3]]} {
            set total [expr {$total + [lindex $words 3]}]
        } elseif {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            if {![regexp {w=([0-9.]+)} $line -> w] || ![regexp {l=([0-9.]+)} $line -> l]} {
                error "MIM without its size: $line"
            }
            set total [expr {$total + 2e-15 * ($w + 0.15) * ($l + 0.15)}]
        }
    }
    if {$total <= 0} { error "no capacitance on $node in $cell" }
    return $total
}

# Light that each frame of the reference reads, in fC: ON, OFF and ON in S1,
# a change to S2 just past S1's window, ON and OFF in S2, and a change back.
# The S2 steps span several windows, because S2's gain is a ninth of S1's
# and a step of one window there is lost in REF's kick at ff_hot.
proc model_sequence {window} {
    if {$window <= 0} { error "S1 has no window of light" }
    set sequence [list 0 0 [expr {0.45 * $window}] [expr {0.25 * $window}] [expr {0.7 * $window}] \
        [model_bright $window] [expr {5.0 * $window}] [expr {3.0 * $window}] [expr {0.5 * $window}]]
    return [lmap q $sequence {expr {$q * 1e15}}]
}

# Light at which the sequence changes to S2, which the bright block run reads
proc model_bright {window} {
    return [expr {1.1 * $window}]
}

# Frame differences, in mV, from the reference's lines or the model's
proc model_reference_differences {text} {
    set values {}
    foreach record [model_records $text seq] {
        lassign [model_volts $record out ref] out ref
        lappend values [expr {($out - $ref) * 1e3}]
    }
    return $values
}

proc model_bench_differences {text} {
    set values {}
    foreach line [split $text "\n"] {
        if {![string match "frame *" $line]} { continue }
        if {![regexp {^frame (\d+) fd_out_mv (\S+) } $line -> index value] || ![is_number $value]} {
            error "garbled model line: $line"
        }
        if {$index != [llength $values]} { error "model frame $index out of order" }
        lappend values $value
    }
    if {[llength $values] == 0} { error "no model frames" }
    return $values
}

# Worst absolute difference of two sequences after the discarded frames
proc model_worst_difference {reference model discard} {
    if {[llength $reference] != [llength $model]} {
        error "[llength $reference] reference frames against [llength $model] model frames"
    }
    if {[llength $reference] <= $discard} { error "no frame is left after the discarded ones" }
    set worst -1
    foreach a [lrange $reference $discard end] b [lrange $model $discard end] {
        if {![is_number $a] || ![is_number $b]} { error "not a number: $a, $b" }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Read the decision offset of one mismatch sample from the offset bench's log, in mV
proc model_offset_sample {text} {
    if {![regexp -line {^vos_mv\s*=\s*(\S+)\s*$} $text -> value] || ![is_number $value]} {
        error "no vos_mv line in an offset sample"
    }
    return $value
}

# Static light levels for the threshold margin, in C: darkness, the middle
# and top of S1's window, the change to S2 and the middle of S2
proc model_static_levels {window s2_fullscale} {
    if {$window <= 0 || $s2_fullscale <= [model_bright $window]} { error "S1's window or S2's full scale is out of order" }
    return [list dark 0.0 s1_middle [expr {0.5 * $window}] s1_top [expr {0.9 * $window}] \
        s2_bottom [model_bright $window] s2_middle [expr {0.5 * $s2_fullscale}]]
}

# Decision values (mV) of a static run, one a frame in order
proc model_decisions {text} {
    set values {}
    foreach line [split $text "\n"] {
        if {![string match "frame *" $line]} { continue }
        if {![regexp {^frame (\d+) .* decision_mv (\S+)$} $line -> index value] || ![is_number $value]} {
            error "garbled static line: $line"
        }
        if {$index != [llength $values]} { error "static frame $index out of order" }
        lappend values $value
    }
    if {[llength $values] < 2} { error "a static run needs two or more frames" }
    return $values
}

# False events a frame for a Gaussian decision with these margins (sigma)
proc model_false_rate {up down} {
    package require math::special
    set rate 0.0
    foreach margin [list $up $down] {
        set rate [expr {$rate + 0.5 * [math::special::erfc [expr {$margin / sqrt(2.0)}]]}]
    }
    return $rate
}

# Margin of the event threshold (mV at REF) over a static run's decisions:
# mean, sigma, the UP and DN margins in sigma, the smaller, and the rate
proc model_margin {values threshold} {
    if {$threshold <= 0} { error "the threshold must be positive" }
    foreach value $values { if {![is_number $value]} { error "not a number: $value" } }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sigma [sample_sigma $values]
    if {$sigma <= 0} { error "the decisions do not vary" }
    set up [expr {($threshold - $mean) / $sigma}]
    set down [expr {($threshold + $mean) / $sigma}]
    return [dict create mean $mean sigma $sigma up $up down $down \
        margin [expr {min($up, $down)}] rate [model_false_rate $up $down]]
}

# Name of the level with the smallest margin, from name margin-dict pairs
proc model_worst_level {margins} {
    if {[llength $margins] == 0 || [llength $margins] % 2} { error "no margins to compare" }
    set worst ""
    foreach {name margin} $margins {
        if {$worst eq "" || [dict get $margin margin] < [dict get $margins $worst margin]} { set worst $name }
    }
    return $worst
}
