# Model bench measurement tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]
set cases [file join $root tests cases model]

proc case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Build the short and real-frame lines of a front end with known figures
proc frontend_text {zero1 g1 h1 idark c_fd c_s sf2 c_t} {
    set chain [expr {$g1 * $c_fd}]
    set g2 [expr {$chain / ($c_fd + $c_s)}]
    set zero2 2.55
    set short {}
    set t_short 49.4e-6
    set index 1
    foreach {charge pulse} {0 0 2e-15 0 4e-15 0 6e-15 0 0 1 40e-15 0 70e-15 0 100e-15 0 130e-15 0} {
        set q [expr {$charge + $idark * $t_short}]
        set s1 [expr {max(1.25, $zero1 - $g1 * $q - $h1 * $q * $q + $pulse * $g1 * $c_t * 0.136)}]
        # S2 bends to 3% below its line from 100 fC on
        set s2 [expr {$zero2 - $g2 * $q * ($charge >= 99e-15 ? 0.97 : 1.0)}]
        set fd [expr {max(1.0, 2.6 - $charge / $c_fd)}]
        set mem [expr {($s1 - 1.0) / $sf2}]
        append short "model_read frame $index charge $charge integration $t_short tp $pulse fd $fd s1 $s1 mem1 $mem s2 $s2 s1decide $s1\n"
        incr index
    }
    append short "model_read photodiode 1 current 4e-11 early 1.2 late 1.1 span 30e-6\n"
    set t_long 989.4e-6
    set qd [expr {$idark * $t_long}]
    set s1d [expr {$zero1 - $g1 * $qd - $h1 * $qd * $qd}]
    # 14 fC with a full well of 10 fC, the rest shared between FD and CS
    set q_fd [expr {10e-15 + (14e-15 + $qd - 10e-15) * $c_fd / ($c_fd + $c_s)}]
    set s1f [expr {$zero1 - $g1 * $q_fd - $h1 * $q_fd * $q_fd}]
    set long "model_read long 1 charge 0 integration $t_long s1 $s1d s2 [expr {$zero2 - $g2 * $qd}]\n"
    append long "model_read long 2 charge 14e-15 integration $t_long s1 $s1f s2 [expr {$zero2 - $g2 * ($qd + 14e-15)}]\n"
    return [list $short $long]
}

test records-garbled "an odd name-value list or a word for a number fails" -body {
    list [catch {model_records "model_read core 1 bufx 2.1 outaz" core}] \
        [catch {model_records "model_read core 1 bufx 2.1x" core}] \
        [catch {model_records "nothing here" core}]
} -result {1 1 1}

test worst-known "a known worst difference after the two discarded frames" -body {
    set reference [model_reference_differences [case reference.log]]
    set model [model_bench_differences [case model_run.log]]
    format %.3f [model_worst_difference $reference $model 2]
} -result 1.500

test worst-both-orders "the worst is found first or last and with either sequence first" -body {
    list [model_worst_difference {9 9 5 1 1} {0 0 5 1 4} 2] \
        [model_worst_difference {0 0 5 1 4} {9 9 5 1 1} 2] \
        [model_worst_difference {0 0 8 1 1} {0 0 5 1 1} 2] \
        [model_worst_difference {0 0 5 1 1} {0 0 8 1 1} 2]
} -result {3 3 3 3}

test worst-factor-two "a model at twice the transistors' difference is caught" -body {
    model_worst_difference {0 0 20 -30 10} {0 0 40 -60 20} 2
} -result 30

test worst-swapped-sign "a model of the wrong sign is caught" -body {
    model_worst_difference {0 0 20 -30 10} {0 0 -20 30 -10} 2
} -result 60

test worst-short "sequences of unequal length or with nothing decided fail" -body {
    list [catch {model_worst_difference {0 0 1 2} {0 0 1} 2}] \
        [catch {model_worst_difference {0 0} {0 0} 2}] \
        [catch {model_bench_differences [case model_short.log]} message] \
        [catch {model_worst_difference [model_reference_differences [case reference.log]] \
                    [model_bench_differences [case model_short.log]] 2}]
} -result {1 1 0 1}

test reference-missing "an unmeasured or garbled reference frame fails" -body {
    list [catch {model_reference_differences [case reference_unmeasured.log]}] \
        [catch {model_reference_differences [case reference_nan.log]}] \
        [catch {model_bench_differences [case model_garbled.log]}] \
        [catch {model_bench_differences ""}]
} -result {1 1 1 1}

test frontend-known "gains, capacitors, dark current and full well come back" -body {
    lassign [frontend_text 2.42 6.7e13 2e26 20e-15 12.8e-15 101e-15 0.99 2.6e-15] short long
    set p [model_frontend $short $long 1.93 0.136]
    list [near [dict get $p s1_gain] 6.7e13 1e10] \
        [near [dict get $p c_fd] 12.8e-15 1e-18] \
        [near [dict get $p c_s] 101e-15 1e-17] \
        [near [dict get $p dark_current] 20e-15 1e-17] \
        [near [dict get $p full_well] 10e-15 1e-18] \
        [near [dict get $p sf2_gain] 0.99 1e-6] \
        [near [dict get $p c_t] 2.6e-15 2e-18] \
        [expr {[dict get $p s2_fullscale] > 70e-15 && [dict get $p s2_fullscale] < 100e-15}]
} -result {1 1 1 1 1 1 1 1}

test frontend-half-cs "half the overflow capacitor doubles S2's gain and nearly halves its capacitor" -body {
    lassign [frontend_text 2.42 6.7e13 2e26 20e-15 12.8e-15 50.5e-15 0.99 2.6e-15] short long
    set p [model_frontend $short $long 1.93 0.136]
    format %.1f [expr {[dict get $p c_s] * 1e15}]
} -result 50.5

test frontend-missing "a front end without its pulse frame or dark frame fails" -body {
    lassign [frontend_text 2.42 6.7e13 2e26 20e-15 12.8e-15 101e-15 0.99 2.6e-15] short long
    set nopulse [regsub -line {^model_read frame 5 .*$} $short ""]
    set nodark [regsub -line {^model_read long 1 .*$} $long ""]
    list [catch {model_frontend $nopulse $long 1.93 0.136}] [catch {model_frontend $short $nodark 1.93 0.136}]
} -result {1 1}

test core-known "gain, offset, coupling and kick of a known core" -body {
    set text ""
    set k 1
    foreach x {0 0 0.01 -0.01 0.1 -0.1 0.25 -0.25} {
        set u [expr {0.0004 - 0.99 * $x}]
        set kick [expr {$u > 0.005 ? 0.012 + 0.01 * $u : 0.02 * $u}]
        append text "model_read core $k elapsed 27e-6 bufx 2.1 outaz 1.8885 refaz 1.8969 bufd [expr {2.1 + $x}] outd [expr {1.8885 + $u}] refd [expr {1.8969 + $kick}] refup [expr {1.8969 + $kick + 0.81 * 0.0124}] outreset 1.894\n"
        incr k
    }
    append text "model_read vth 1 step 0.0124\n"
    set drift "model_read drift 1 elapsed 987e-6 bufx 2.1 outaz 1.8885 refaz 1.8969 bufd 2.1 outd [expr {1.8885 - 0.002}] refd [expr {1.8969 - 0.02 * 0.002 - 0.0005}]\n"
    set p [model_core $text $drift]
    list [near [dict get $p fd_gain] 0.99 1e-9] [near [dict get $p offset] 0.0084 1e-9] \
        [near [dict get $p out_settle] 0.0004 1e-9] [near [dict get $p vth_coupling] 0.81 1e-6] \
        [near [model_interpolate [dict get $p kick] 0.099] [expr {0.012 + 0.01 * 0.099}] 1e-9] \
        [near [dict get $p x_drift] [expr {-0.0024 / 960e-6}] 1e-6] \
        [near [dict get $p ref_drift] [expr {-0.0005 / 960e-6}] 1e-6]
} -result {1 1 1 1 1 1 1}

test interpolate-known "look-up inside and beyond its points" -body {
    set points {-1 -2 0 0 1 4}
    list [model_interpolate $points -0.5] [model_interpolate $points 0.5] \
        [model_interpolate $points 2] [model_interpolate $points -3]
} -result {-1.0 2.0 8 -6}

test sequence-known "the light sequence follows S1's window" -body {
    list [lmap q [model_sequence 7e-15] {format %.3f $q}] [format %.3g [model_bright 7e-15]] \
        [catch {model_sequence 0}]
} -result {{0.000 0.000 3.150 1.750 4.900 7.700 35.000 21.000 3.500} 7.7e-15 1}

test window-known "S1's window in a real frame, less its dark charge" -body {
    lassign [frontend_text 2.42 6.7e13 0 20e-15 12.8e-15 101e-15 0.99 2.6e-15] short long
    format %.4f [expr {[model_window $short $long 1.93] * 1e15}]
} -result [format %.4f [expr {(2.42 - 1.93) / 6.7e13 * 1e15 - 20e-15 * 989.4e-6 * 1e15}]]

test vsat-known "VSAT of the reference run, and one above VDDH" -body {
    list [model_vsat [case vsat_run.log] 3.3] [catch {model_vsat [case vsat_run.log] 2.0}]
} -result {2.125431e+00 1}

test vsat-missing "an unmeasured, garbled, doubled or missing VSAT fails" -body {
    list [catch {model_vsat [case vsat_unmeasured.log] 3.3}] \
        [catch {model_vsat [case vsat_garbled.log] 3.3}] \
        [catch {model_vsat [case vsat_twice.log] 3.3}] \
        [catch {model_vsat "" 3.3}]
} -result {1 1 1 1}

test gain-known "the gain decision's flips in the order of the strobes" -body {
    model_gain [case gain_run.log]
} -result {-0.0108125 0.0098125}

test gain-fails "a bad bracket, a garbled value, too short a search or no line fails" -body {
    list [catch {model_gain [case gain_bad_bracket.log]}] \
        [catch {model_gain [case gain_garbled.log]}] \
        [catch {model_gain [case gain_short.log]}] \
        [catch {model_gain [case vsat_run.log]}]
} -result {1 1 1 1}

test window-reference "a VSAT 3.4 fC of light below S1's dark level gives that window" -body {
    lassign [frontend_text 2.42 6.7e13 0 20e-15 12.8e-15 101e-15 0.99 2.6e-15] short long
    set dark [expr {2.42 - 6.7e13 * 20e-15 * 989.4e-6}]
    format %.3f [expr {[model_window $short $long [expr {$dark - 6.7e13 * 3.4e-15}]] * 1e15}]
} -result 3.400

test capacitance-netlist "MIM devices and wires on one net of one cell" -body {
    set netlist ".subckt other A B\nX1 a b sky130_fd_pr__cap_mim_m3_1 w=6.85 l=6.85\n.ends\n.subckt fujev_core A B\nX1 xsub_x OUT sky130_fd_pr__cap_mim_m3_1 l=6.85 w=6.85\nCw1 OUT xsub_x 1e-15\nCw2 BUF xsub_x 2e-15\n.ends\n"
    list [format %.4g [model_capacitance $netlist fujev_core xsub_x {out}]] \
        [format %.4g [model_capacitance $netlist fujev_core xsub_x *]] \
        [catch {model_capacitance $netlist fujev_core ref *}]
} -result {9.9e-14 1.01e-13 1}

test sigma-known "sample deviation of a known set, and too few values" -body {
    list [sample_sigma {1 2 3 4 5}] [catch {sample_sigma {1}}]
} -result {1.5811388300841898 1}

test offset-sample "the offset of a sample log, with its sign, and a log without one" -body {
    set log "offset: UP sets at -0.5 mV and clears at 1.6 mV\nvos_mv = -0.55\nramp_error_mv = 1.05\n"
    list [model_offset_sample $log] \
        [catch {model_offset_sample "offset: UP did not set and clear once each on the ramp, no figure\n"}] \
        [catch {model_offset_sample "vos_mv = nan\n"}]
} -result {-0.55 1 1}

test static-known "mean, sigma, margins and rate of a known static run" -body {
    set m [model_margin [model_decisions [case static_run.log]] 12.0]
    list [format %.4f [dict get $m mean]] [format %.4f [dict get $m sigma]] \
        [format %.3f [dict get $m up]] [format %.3f [dict get $m down]] \
        [format %.3f [dict get $m margin]] [format %.3g [dict get $m rate]]
} -result {3.0000 1.5811 5.692 9.487 5.692 6.27e-09}

test static-sign "a negative mean moves the smaller margin to DN" -body {
    set m [model_margin {-1 -2 -3 -4 -5} 12.0]
    list [format %.3f [dict get $m up]] [format %.3f [dict get $m down]] [format %.3f [dict get $m margin]]
} -result {9.487 5.692 5.692}

test static-half-sigma "halving the spread doubles the margin" -body {
    set wide [model_margin {-2 2 -2 2} 8.0]
    set narrow [model_margin {-1 1 -1 1} 8.0]
    format %.3f [expr {[dict get $narrow margin] / [dict get $wide margin]}]
} -result 2.000

test false-rate-known "both tails of a Gaussian at known margins" -body {
    list [format %.4g [model_false_rate 3 3]] [format %.4g [model_false_rate 4.5 100]] \
        [format %.4g [model_false_rate 100 4.5]]
} -result {0.0027 3.398e-06 3.398e-06}

test worst-level-orders "the smallest margin is found first, last or alone" -body {
    set a [dict create margin 5.0]
    set b [dict create margin 3.0]
    set c [dict create margin 7.0]
    list [model_worst_level [list dark $b s1_top $a s2 $c]] \
        [model_worst_level [list dark $c s1_top $a s2 $b]] \
        [model_worst_level [list dark $a]] [catch {model_worst_level {}}]
} -result {dark s2 dark 1}

test static-garbled "a missing, garbled or flat static run fails" -body {
    list [catch {model_decisions [case static_garbled.log]}] \
        [catch {model_decisions [case static_no_decision.log]}] \
        [catch {model_decisions ""}] \
        [catch {model_margin {2 2 2} 12.0}] \
        [catch {model_margin {1 2 nan} 12.0}] \
        [catch {model_margin {1 2 3} 0}]
} -result {1 1 1 1 1 1}

test static-levels "the five levels follow S1's window and S2's full scale" -body {
    set levels [model_static_levels 7e-15 119e-15]
    list [dict keys $levels] [lmap q [dict values $levels] {format %.2f [expr {$q * 1e15}]}] \
        [catch {model_static_levels 0 119e-15}] [catch {model_static_levels 7e-15 5e-15}]
} -result {{dark s1_middle s1_top s2_bottom s2_middle} {0.00 3.50 6.30 7.70 59.50} 1 1}

cleanupTests
