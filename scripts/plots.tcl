#!/usr/bin/env tclsh
# Datasheet plots

# The PNGs in doc/plots are made here from tt run logs (make plots); data
# files and the gnuplot script go to build/plots.

# Load the shared procedures
set ::program plots
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Set the default paths
set root [file dirname [file dirname [file normalize [info script]]]]
set fullscaleLog build/signoff/fujev.sim.fullscale/spec/fullscale/tt/run.log
set sceneLog build/signoff/fujev.sim.scene/spec/scene/tt/run.log
set noiseLog build/signoff/fujev.sim.noise/spec/noise/tt/run.log
set modelLog build/signoff/fujev.sim.model/spec/model/tt/command.log
set buildFolder build/plots
set plotFolder doc/plots

# Print progress
proc report {message} {
    puts "plots: $message"
    flush stdout
}

# Write a whole file
proc write_text {path text} {
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

# Read the full-scale points and figures
proc read_fullscale {path} {
    set text [read_text $path]
    set points {}
    set figures {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^(s1_fc|s2_fc|s1_dark_v|s2_dark_v|vsat_dark_v)\s*=\s*(\S+)$} $line -> name value]} {
            if {![is_number $value]} { fail "not a number in: $line" }
            dict set figures $name $value
            continue
        }
        if {![string match "point *" $line]} { continue }

        # Points below the gain's switch read S1 alone, and so does the dark
        # point after the brightest; S2 is then left undefined for gnuplot.
        set pattern {^point\s+(\d+):\s+(\S+)\s+fC,\s+S1\s+(\S+)\s+V,\s+S2\s+(\S+)\s+V$}
        set alone {^point\s+(\d+):\s+(\S+)\s+fC,\s+S1\s+(\S+)\s+V,\s+S2 not read$}
        if {[regexp $alone $line -> index charge s1]} {
            set s2 NaN
        } elseif {![regexp $pattern $line -> index charge s1 s2]} {
            fail "unreadable point line in $path: $line"
        }
        foreach value [list $charge $s1 $s2] {
            if {$value ne "NaN" && ![is_number $value]} { fail "not a number in: $line" }
        }
        if {$index != [llength $points]} { fail "point [llength $points] missing or out of order in $path" }
        lappend points [list $charge $s1 $s2]
    }
    if {[llength $points] == 0} { fail "no point lines in $path" }
    foreach name {s1_fc s2_fc s1_dark_v s2_dark_v vsat_dark_v} {
        if {![dict exists $figures $name]} { fail "no $name line in $path, so the run did not finish" }
    }
    return [list $points $figures]
}

# Decode the scene frames with the project's decoder
proc decode_scene {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    if {[catch {exec [info nameofexecutable] scripts/decode.tcl $path} output]} {
        fail "scripts/decode.tcl failed on $path: $output"
    }
    set frames {}
    set errors ""
    foreach line [split $output "\n"] {
        set line [string trim $line]
        if {[regexp {^errors = (\d+)$} $line -> errors]} { continue }
        if {[regexp {^frame\s+(\d+)\s+discarded\s+decoded\s+(\S+)} $line -> index decoded]} {
            set entry [list discarded "" $decoded ""]
        } elseif {[regexp {^frame\s+(\d+)\s+expected\s+(\S+)\s+decoded\s+(\S+)\s+gain\s+\S+\s+(ok|wrong)$} $line -> index expected decoded verdict]} {
            set entry [list judged $expected $decoded $verdict]
        } else {
            fail "unreadable decode line: $line"
        }
        if {$index != [llength $frames]} { fail "decode skipped frame [llength $frames]" }
        lappend frames $entry
    }
    if {$errors eq ""} { fail "no error count from scripts/decode.tcl" }
    if {[llength $frames] == 0} { fail "no frames decoded from $path" }
    return [list $frames $errors]
}

# Read OUT minus REF at the decision, in mV
proc read_analog {path count} {
    set text [read_text $path]
    set differences {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {![string match "analog frame *" $line]} { continue }
        set pattern {^analog frame\s+(\d+)\s+buf\s+(\S+)\s+stored\s+(\S+)\s+out\s+(\S+)\s+ref\s+(\S+)\s+s1\s+(\S+)\s+vsat\s+(\S+)$}
        if {![regexp $pattern $line -> index buf stored out ref s1 vsat]} {
            fail "unreadable analog line in $path: $line"
        }
        foreach value [list $out $ref] {
            if {![is_number $value]} { fail "not a number in: $line" }
        }
        if {$index != [llength $differences]} { fail "analog frame [llength $differences] missing or out of order in $path" }
        lappend differences [expr {1000.0 * ($out - $ref)}]
    }
    if {[llength $differences] != $count} {
        fail "$count frames decoded but [llength $differences] analog lines in $path"
    }
    return $differences
}

# Write the full-scale data and plot
proc fullscale_plot {points figures vsat dataPath imagePath} {
    set rows "# charge_fc s1_v s2_v\n"
    set kept 0
    foreach point $points {
        lassign $point charge s1 s2
        # Leave out the dark points, which a log axis cannot show
        if {$charge <= 0} { continue }
        append rows "$charge $s1 $s2\n"
        incr kept
    }
    if {$kept < 2} { fail "fewer than two lit points in the full-scale log" }
    write_text $dataPath $rows
    set dark [format "dark (0 fC): S1 %.3f V, S2 %.3f V" \
        [dict get $figures s1_dark_v] [dict get $figures s2_dark_v]]
    return [string map [list @DATA@ $dataPath @IMAGE@ $imagePath @VSAT@ $vsat @DARK@ $dark] {
reset
set terminal pngcairo size 640,400 font "sans,10"
set output "@IMAGE@"
set logscale x
set xrange [1:300]
set yrange [0.9:2.7]
set xlabel "photocharge (fC)"
set ylabel "BUF (V)"
set grid xtics ytics mxtics linecolor rgb "#dddddd"
set key top right
set label 1 "@DARK@" at graph 0.02, graph 0.06 font "sans,9" textcolor rgb "#555555"
plot "@DATA@" using 1:2 with linespoints linewidth 2 pointtype 7 pointsize 0.7 linecolor rgb "#1f77b4" title "S1 (FD)", \
     "@DATA@" using 1:3 with linespoints linewidth 2 pointtype 5 pointsize 0.7 linecolor rgb "#d62728" title "S2 (FD+CS)", \
     @VSAT@ with lines dashtype 2 linewidth 1.5 linecolor rgb "#444444" title "VSAT"
}]
}

# Write the scene data and plot
proc scene_plot {frames differences errors dataPath imagePath} {
    set colors {on "#1f77b4" off "#e6550d" none "#31a354" discarded "#bbbbbb"}
    set names [list on ON off OFF none \u2013 x ?]
    set rows "# frame out_minus_ref_mv class\n"
    set labels ""
    set low 0.0
    set high 0.0
    set count [llength $frames]
    set judged 0
    set discarded {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $frames $index] kind expected decoded verdict
        set difference [lindex $differences $index]
        set decodedName [dict get $names $decoded]
        # Class the frame: 0 discarded, 1 ON, 2 OFF, 3 none, 4 undecided
        if {$kind eq "discarded"} {
            append rows [format "%d %.3f 0\n" $index $difference]
            append labels "set label \"$decodedName\" at first $index, graph 1.04 center font \"sans,9\" textcolor rgb \"#999999\"\n"
            lappend discarded $index
            continue
        }
        set class [dict get {on 1 off 2 none 3 x 4} $decoded]
        append rows [format "%d %.3f %d\n" $index $difference $class]
        set low [expr {min($low, $difference)}]
        set high [expr {max($high, $difference)}]
        incr judged
        set decodedColor "#000000"
        if {$verdict eq "wrong"} { set decodedColor "#cc0000" }
        append labels "set label \"[dict get $names $expected]\" at first $index, graph 1.11 center font \"sans,9\"\n"
        append labels "set label \"$decodedName\" at first $index, graph 1.04 center font \"sans,9\" textcolor rgb \"$decodedColor\"\n"
    }
    write_text $dataPath $rows
    # Round the judged range out to 100 mV
    set bottom [expr {100 * floor(($low - 40) / 100.0)}]
    set top [expr {100 * ceil(($high + 40) / 100.0)}]
    # Mark the discarded frames, whose bars may run off the scale
    foreach index $discarded {
        set difference [lindex $differences $index]
        if {$difference < $bottom || $difference > $top} {
            set middle [expr {max($bottom, min($top, $difference)) / 2.0}]
            append labels [format "set label \"%.0f mV\" at first %d, first %g center rotate by 90 front font \"sans,8\" textcolor rgb \"#333333\"\n" \
                $difference $index $middle]
        }
    }
    if {[llength $discarded] > 0} {
        append labels [format "set label \"discarded\" at first %g, graph 1.11 center font \"sans,8\" textcolor rgb \"#777777\"\n" \
            [expr {([lindex $discarded 0] + [lindex $discarded end]) / 2.0}]]
    }
    set summary "[expr {$judged - $errors}] of $judged judged frames as expected"
    set script [string map [list @DATA@ $dataPath @IMAGE@ $imagePath @BOTTOM@ $bottom @TOP@ $top \
        @LAST@ [expr {$count - 0.5}] @LABELS@ $labels @SUMMARY@ $summary @MINUS@ \u2212] {
reset
set terminal pngcairo size 640,400 font "sans,10"
set output "@IMAGE@"
set encoding utf8
set tmargin 4.5
set lmargin 10
set xrange [-0.5:@LAST@]
set yrange [@BOTTOM@:@TOP@]
set xtics 1 scale 0
set xlabel "frame"
set ylabel "OUT @MINUS@ REF at decision (mV)"
set grid ytics linecolor rgb "#dddddd"
set style fill solid 0.85 border -1
set boxwidth 0.7
set key top right vertical font "sans,9" samplen 1.5 opaque
set label "expected" at graph 0, graph 1.11 right offset -1,0 font "sans,9"
set label "decoded" at graph 0, graph 1.04 right offset -1,0 font "sans,9"
set label "@SUMMARY@" at graph 0.98, graph 0.62 right font "sans,9"
@LABELS@
set xzeroaxis linetype -1
plot "@DATA@" using 1:($3 == 1 ? $2 : NaN) with boxes linecolor rgb "@ON@" title "ON", \
     "@DATA@" using 1:($3 == 2 ? $2 : NaN) with boxes linecolor rgb "@OFF@" title "OFF", \
     "@DATA@" using 1:($3 == 3 ? $2 : NaN) with boxes linecolor rgb "@NONE@" title "none", \
     "@DATA@" using 1:($3 == 0 ? $2 : NaN) with boxes linecolor rgb "@DISCARDED@" title "discarded", \
     "@DATA@" using 1:($3 == 4 ? $2 : NaN) with boxes linecolor rgb "#cc0000" notitle
}]
    return [string map [list @ON@ [dict get $colors on] @OFF@ [dict get $colors off] \
        @NONE@ [dict get $colors none] @DISCARDED@ [dict get $colors discarded]] $script]
}

# Read the noise terms at OUT, in mV rms
proc read_noise {path} {
    set text [read_text $path]
    set terms {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(fd_mv|pd_mv|memory_mv|sf1_mv|sf2_mv|amp_reset_mv|amp_mv|vn_mv)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![is_number $value] || $value < 0} { fail "not a noise figure in: $line" }
            dict set terms $name $value
        }
    }
    foreach name {fd_mv pd_mv memory_mv sf1_mv sf2_mv amp_reset_mv amp_mv vn_mv} {
        if {![dict exists $terms $name]} { fail "no $name line in $path, so the run did not finish" }
    }

    # Check that the terms add up to the total as a root sum of squares
    set sum 0.0
    foreach name {fd_mv pd_mv memory_mv sf1_mv sf2_mv amp_reset_mv amp_mv} {
        set sum [expr {$sum + [dict get $terms $name] ** 2}]
    }
    set total [dict get $terms vn_mv]
    if {abs(sqrt($sum) - $total) > 0.01 * $total} {
        fail [format "noise terms sum to %.3f mV but the total is %.3f mV in %s" [expr {sqrt($sum)}] $total $path]
    }
    return $terms
}

# Write the noise-term data and plot
proc noise_plot {terms dataPath imagePath} {
    set labels {fd_mv "FD reset" pd_mv "PD transfer" memory_mv "memory sampling"
        sf1_mv "SF1" sf2_mv "SF2" amp_reset_mv "amplifier reset" amp_mv "amplifier at decision"
        vn_mv "total (rss)"}
    set rows "# index value_mv label\n"
    set index 0
    foreach {name label} $labels {
        append rows [format "%d %.4f \"%s\"\n" $index [dict get $terms $name] $label]
        incr index
    }
    write_text $dataPath $rows
    return [string map [list @DATA@ $dataPath @IMAGE@ $imagePath @TOP@ [expr {$index - 0.5}]] {
reset
set terminal pngcairo size 640,360 font "sans,10"
set output "@IMAGE@"
set style fill solid 0.85 border -1
set yrange [@TOP@:-0.5]
set xrange [0:*]
set xlabel "noise at OUT for a difference of two frames (mV rms)"
set grid xtics linecolor rgb "#dddddd"
set lmargin 22
unset key
plot "@DATA@" using ($2 / 2):1:($2 / 2):(0.35):yticlabels(3) with boxxyerror linecolor rgb "#1f77b4", \
     "@DATA@" using ($2 + 0.02):1:(sprintf("%.2f", $2)) with labels left font "sans,9"
}]
}

# Read the model bench's frames: light, transistors' and model's OUT - REF
proc read_model {path} {
    set text [read_text $path]
    set frames {}
    set light {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^model:\s+(\d+)\s+(\S+)\s+(\S+)$} $line -> index transistors model]} {
            if {![is_number $transistors] || ![is_number $model]} { fail "not a number in: $line" }
            if {$index != [llength $frames]} { fail "model frame [llength $frames] missing or out of order in $path" }
            lappend frames [list $transistors $model]
        } elseif {[regexp {^model: light (.*) fC$} $line -> list]} {
            set light [lmap value [split $list ","] { string trim $value }]
        }
    }
    if {[llength $frames] < 3} { fail "fewer than three model frames in $path" }
    if {[llength $light] != [llength $frames]} { fail "no light level for every model frame in $path" }
    foreach value $light { if {![is_number $value]} { fail "not a light level: $value" } }
    if {![regexp -line {^error_mv = (\S+)$} $text -> error] || ![is_number $error]} {
        fail "no error_mv line in $path, so the run did not finish"
    }
    return [list $frames $light $error]
}

# Write the model-against-transistors data and plot, judged frames only
proc model_plot {frames light error discard dataPath imagePath} {
    set rows "# frame light_fc transistors_mv model_mv difference_uv\n"
    set low 0.0
    set high 0.0
    for {set index $discard} {$index < [llength $frames]} {incr index} {
        lassign [lindex $frames $index] transistors model
        append rows [format "%d %.2f %.3f %.3f %.1f\n" $index [lindex $light $index] $transistors $model \
            [expr {1000.0 * ($model - $transistors)}]]
        set low [expr {min($low, $transistors, $model)}]
        set high [expr {max($high, $transistors, $model)}]
    }
    write_text $dataPath $rows
    set bottom [expr {50 * floor(($low - 20) / 50.0)}]
    set top [expr {50 * ceil(($high + 20) / 50.0)}]
    return [string map [list @DATA@ $dataPath @IMAGE@ $imagePath @BOTTOM@ $bottom @TOP@ $top \
        @FIRST@ [expr {$discard - 0.6}] @LAST@ [expr {[llength $frames] - 0.4}] \
        @ERROR@ [format "worst difference %.2f mV" $error] @MINUS@ \u2212] {
reset
set terminal pngcairo size 640,400 font "sans,10"
set output "@IMAGE@"
set encoding utf8
set xrange [@FIRST@:@LAST@]
set yrange [@BOTTOM@:@TOP@]
set y2range [-3000:3000]
set xtics 1 scale 0
set ytics nomirror
set y2tics 1000
set xlabel "frame (light in fC above each bar)"
set ylabel "OUT @MINUS@ REF before the threshold step (mV)"
set y2label "model @MINUS@ transistors (uV)"
set grid ytics linecolor rgb "#dddddd"
set style fill solid 0.85 border -1
set boxwidth 0.35
set xzeroaxis linetype -1
set key below horizontal font "sans,9"
set label "@ERROR@" at graph 0.02, graph 0.06 font "sans,9" front
plot "@DATA@" using ($1 - 0.18):3 with boxes linecolor rgb "#1f77b4" title "transistors", \
     "@DATA@" using ($1 + 0.18):4 with boxes linecolor rgb "#ff7f0e" title "model", \
     "@DATA@" using 1:5 axes x1y2 with linespoints pointtype 7 linecolor rgb "#333333" title "difference", \
     "@DATA@" using 1:(@TOP@):(sprintf("%.1f", $2)) with labels offset 0,-1 font "sans,8" notitle
}]
}

# Read the logs, write the data, run gnuplot and copy the PNGs
proc main {argv} {
    global root fullscaleLog sceneLog noiseLog modelLog buildFolder plotFolder
    cd $root
    foreach {option value} $argv {
        switch -- $option {
            -fullscale { set fullscaleLog $value }
            -scene { set sceneLog $value }
            -noise { set noiseLog $value }
            -model { set modelLog $value }
            default { fail "usage: plots.tcl ?-fullscale LOG? ?-scene LOG? ?-noise LOG? ?-model LOG?" }
        }
    }
    if {[llength $argv] % 2} { fail "usage: plots.tcl ?-fullscale LOG? ?-scene LOG? ?-noise LOG? ?-model LOG?" }
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot not found (apt-get install -y gnuplot-nox)"
    }

    # Read the full-scale log
    report "reading $fullscaleLog"
    lassign [read_fullscale $fullscaleLog] points figures
    # VSAT as the column's dark reference made it in the dark frame
    set vsat [dict get $figures vsat_dark_v]
    report [format "%d points, S1 full scale %.2f fC, S2 linear to %.1f fC, VSAT %s V" \
        [llength $points] [dict get $figures s1_fc] [dict get $figures s2_fc] $vsat]

    # Read the scene log
    report "reading $sceneLog"
    lassign [decode_scene $sceneLog] frames errors
    set differences [read_analog $sceneLog [llength $frames]]
    report "[llength $frames] frames, wrong events: $errors"

    # Read the noise terms
    report "reading $noiseLog"
    set terms [read_noise $noiseLog]
    report [format "noise %.3f mV rms at OUT" [dict get $terms vn_mv]]

    # Read the model against the transistors
    report "reading $modelLog"
    lassign [read_model $modelLog] modelFrames light modelError
    report [format "%d model frames, worst difference %.3f mV" [llength $modelFrames] $modelError]

    # Write the data and the gnuplot script
    file mkdir $buildFolder $plotFolder
    set script [fullscale_plot $points $figures $vsat \
        $buildFolder/fullscale.dat $buildFolder/fullscale.png]
    append script [scene_plot $frames $differences $errors \
        $buildFolder/scene.dat $buildFolder/scene.png]
    append script [noise_plot $terms $buildFolder/noise.dat $buildFolder/noise.png]
    append script [model_plot $modelFrames $light $modelError 2 $buildFolder/model.dat $buildFolder/model.png]
    write_text $buildFolder/plots.gp $script
    report "wrote the data files and plots.gp in $buildFolder"

    # Run gnuplot, then publish the images
    set images {fullscale.png scene.png noise.png model.png}
    foreach name $images { file delete -force $buildFolder/$name }
    if {[catch {exec gnuplot $buildFolder/plots.gp 2>@1} output]} {
        fail "gnuplot failed: $output"
    }
    if {$output ne ""} { report "gnuplot: $output" }
    foreach name $images {
        if {![file exists $buildFolder/$name] || [file size $buildFolder/$name] == 0} {
            fail "gnuplot made no $buildFolder/$name"
        }
    }
    foreach name $images {
        file copy -force $buildFolder/$name $plotFolder/$name
        report "wrote $plotFolder/$name"
    }
}

main $argv
