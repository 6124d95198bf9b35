# ------------------------------------------------------------------
# noise.test   noise density, source and its comparison with .noise
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases noise]
set scratch [file join $root build tests noise]

file delete -force $scratch
file mkdir $scratch
source [file join $root botari botari.tcl]
botari::ngspice::configure -base [file join $scratch runs] -limit 3

set kit     [botari::project_kit]
set corners [botari::corners::load $botari::limits]
set table   [botari::noise::load [file join $root botari noise.table]]
set sample  [dict get $table sample_ps]

# ---- simulations -------------------------------------------------

# The table was measured on the extracted stage, which `make geometry`
# writes, so these tests need it too and fail without it.
set netlist [botari::noise::netlist]
set devices [botari::noise::input_devices $netlist $kit]

proc header {name} {
    global kit corners
    return [dict create lines [botari::kit::header $kit [dict get $corners $name]]]
}

set spectra [dict create]
set jobs {}
foreach name {tt ss ff} {
    lappend jobs [botari::noise::spectrum_job [dict get $corners $name] [header $name] $netlist $devices]
}
foreach name {tt ss ff} result [botari::ngspice::batch $jobs] {
    dict set spectra $name [dict merge [botari::noise::check_bias [dict get $result values] "noise at $name"] \
        [botari::noise::spectra [dict get $result tables voltage] [dict get $result tables impedance]]]
}

# transient variance over .noise variance, with the source's density
# scaled by gain (1 as the table gives it)
# scaled by gain (1 as the table gives it), on the step grid (phase 0)
# or half a sample off it
set runs {}
set jobs {}
foreach {name time gain phase} [list tt $sample 1 0 tt [expr {$sample / 2}] 1 0 ff $sample 1 0 \
        ff [expr {$sample / 2}] 1 0 tt $sample 1 0.5 ff $sample 1 0.5 tt $sample 2 0] {
    set row [dict get $spectra $name]
    set sigma [botari::noise::sigma [expr {$gain * [dict get $row white]}] $time]
    lappend jobs [botari::noise::transient_job [dict get $corners $name] [header $name] $netlist \
        [dict get $row trip_v] $sigma $time {} $phase]
    lappend runs [list $name $time $gain $phase]
}
set ratios [dict create]
set decks [dict create]
set variances [dict create]
foreach run $runs job $jobs result [botari::ngspice::batch $jobs] {
    lassign $run name time gain phase
    dict set variances $name $time $gain $phase [dict get $result values variance]
    dict set ratios $name $time $gain $phase [expr {[dict get $result values variance] / [dict get $spectra $name variance]}]
    dict set decks $name $time $gain $phase [dict get $job control]
}

proc within {ratio} {
    expr {$ratio >= $botari::noise::low_ratio && $ratio <= $botari::noise::high_ratio}
}

# ---- table -------------------------------------------------------

test noise-1.1 {the table's densities match a fresh .noise run at every corner} -body {
    lmap name {tt ss ff} {
        set fresh [dict get $spectra $name white]
        set kept  [dict get $table corners $name density_a2hz]
        expr {abs($fresh / $kept - 1.0) < 0.01}
    }
} -result {1 1 1}

test noise-1.2 {the table's sample time and sigma follow from its density} -body {
    set row [dict get $table corners tt]
    list $sample [expr {abs([botari::noise::sigma [dict get $row density_a2hz] $sample] * 1e9 / [dict get $row sigma_na] - 1.0) < 0.001}]
} -result {50 1}

# ---- comparison --------------------------------------------------

# The chosen sample time and half of it hold at tt and at ff, whose
# wider node bandwidth sets the choice, on the step grid and half a
# sample off it. Doubling the source's power must leave the tolerance,
# so a factor of 2 is caught.
test noise-2.1 {the source reproduces the .noise variance at the chosen sample time and at half of it} -body {
    lmap name {tt ff} {
        list $name [within [dict get $ratios $name $sample 1 0]] [within [dict get $ratios $name [expr {$sample / 2}] 1 0]] \
            [within [dict get $ratios $name $sample 1 0.5]]
    }
} -result {{tt 1 1 1} {ff 1 1 1}}

test noise-2.2 {a source of twice the power falls outside the tolerance} -body {
    set ratio [dict get $ratios tt $sample 2 0]
    list [within $ratio] [expr {$ratio > $botari::noise::high_ratio}]
} -result {0 1}

# Hand calculation: linear interpolation between Gaussian samples of
# sigma, T apart, gives a one-sided density of 2 sigma^2 T at low
# frequency, and the node's variance is that density times |Z(0)|^2
# times the noise bandwidth, from the table's own columns. It must
# meet the transient's measured variance within the tolerance, and
# double the density would not.
test noise-2.3 {2 sigma^2 T |Z|^2 B from the table meets the measured output variance at tt} -body {
    set row [dict get $table corners tt]
    set density [expr {2.0 * ([dict get $row sigma_na] * 1e-9) ** 2 * $sample * 1e-12}]
    set hand [expr {$density * ([dict get $row impedance_kohm] * 1e3) ** 2 * [dict get $row bandwidth_mhz] * 1e6}]
    set measured [dict get $variances tt $sample 1 0]
    list [expr {abs($density / [dict get $row density_a2hz] - 1.0) < 0.001}] \
        [expr {abs(sqrt($hand) * 1e6 / [dict get $row node_uv] - 1.0) < 0.01}] \
        [within [expr {$measured / $hand}]] [within [expr {$measured / (2.0 * $hand)}]]
} -result {1 1 1 0}

# The decks hold the time step to the sample time, as the benches do
test noise-2.4 {every transient of the study holds its time step to the sample time} -body {
    set steps {}
    dict for {name times} $decks {
        dict for {time gains} $times {
            dict for {gain phases} $gains {
                dict for {phase control} $phases {
                    set line [lsearch -inline -regexp $control {^tran }]
                    lappend steps [expr {[lindex $line 4] <= $time * 1e-12 * (1 + 1e-9)}]
                }
            }
        }
    }
    lsort -unique $steps
} -result 1

# Design review F4: the print step and the time step tolerance move the
# time points and the variance with them, so the study's decks must
# keep the ring bench's. The ring deck of challenge 0 at tt, brctl in
# the loop as in sign-off, is set against every deck of the study at
# the table's sample time.
test noise-2.5 {the study's decks keep the ring bench's print step, time step tolerance and maximum step} -body {
    lassign [botari::ring_bench::noise_of tt] ring_sigma ring_sample
    set files [botari::noise::folder]
    botari::noise::configure_files [file join $scratch noise]
    botari::noise::draw_file 1 0 16 $ring_sample [dict get [botari::ring_bench::cycle] end]
    set bench [dict get [botari::ring_bench::job bench [dict get $corners tt] [header tt] ring.spice $ring_sigma \
        $ring_sample [list [list 0 [lindex [botari::ring_bench::challenges] 0]]] -controller 1] control]
    botari::noise::configure_files $files
    proc settings {control} {
        set tran [lsearch -inline -regexp $control {^tran }]
        list [lsearch -all -inline -glob $control {set xtrtol*}] [expr {[lindex $tran 1]}] [expr {[lindex $tran 4]}]
    }
    set found {}
    dict for {name times} $decks {
        foreach phase [dict keys [dict get $times $sample 1]] {
            lappend found [expr {[settings [dict get $times $sample 1 $phase]] eq [settings $bench]}]
        }
    }
    list [expr {$ring_sample == $sample * 1e-12}] [settings $bench] [lsort -unique $found]
} -result {1 {{{set xtrtol=7}} 5e-11 5e-11} 1}

# Hand calculation: the drain-noise floor of the current density, where
# the inner nodes' noise no longer reaches the output, against
# 4 k T (gm_n + gm_p) of the two input devices with gamma 1. Within a
# factor of sqrt 2 either way, so a factor of 2, or multiplying by |Z|^2
# where it divides, falls outside.
test noise-3.1 {the current density floor matches 4 k T gm at every corner} -body {
    lmap name {tt ss ff} {
        set row [dict get $spectra $name]
        lassign [botari::noise::floor [dict get $row current]] - floor
        set hand [botari::noise::hand [dict get $corners $name temp] [dict get $row gm_n] [dict get $row gm_p]]
        set ratio [expr {$floor / $hand}]
        expr {$ratio > 1.0 / sqrt(2.0) && $ratio < sqrt(2.0)}
    }
} -result {1 1 1}

# ---- procedures --------------------------------------------------

test noise-4.1 {the integral of a flat density is its width times its height} -body {
    set points [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {
        list [expr {1e6 * 10 ** ($k / 10.0)}] 2.0
    }]
    expr {abs([botari::noise::integral $points] / (2.0 * (1e8 - 1e6)) - 1.0) < 0.01}
} -result 1

test noise-4.2 {falling frequencies fail} -body {
    botari::noise::integral {{1e6 1.0} {1e5 1.0}}
} -returnCodes error -result {frequencies must rise from a positive start, got 1e6 then 1e5}

test noise-4.3 {sweeps of different frequencies or a zero impedance fail} -body {
    list [catch {botari::noise::spectra {{1e6 1e-6} {1e7 1e-6}} {{1e6 1e4} {2e7 1e4}}} first] $first \
         [catch {botari::noise::spectra {{1e6 1e-6} {1e7 1e-6}} {{1e6 1e4} {1e7 0.0}}} second] $second
} -result {1 {the .noise and AC sweeps differ at 1e7 Hz and 2e7 Hz} 1 {the output impedance is 0.0 ohm at 1e7 Hz}}

test noise-4.4 {the floor is the least density in its band, in either order} -body {
    set rising  {{1e8 9.0} {2e9 3.0} {5e9 2.0} {4e10 1.0}}
    set falling {{1e8 9.0} {2e9 2.0} {5e9 3.0} {4e10 1.0}}
    list [botari::noise::floor $rising] [botari::noise::floor $falling]
} -result {{5e9 2.0} {2e9 2.0}}

test noise-4.5 {the sample time is the longest whose ratios hold at every corner, limits just past fail} -body {
    proc rows {ratios {kinds {ratio offset fine}}} {
        set rows [dict create]
        foreach {name values} $ratios {
            foreach kind {ratio offset fine} {
                foreach time $botari::noise::sample_ps value $values {
                    dict set rows $name $kind $time [expr {$kind in $kinds ? $value : 1.0}]
                }
            }
        }
        return $rows
    }
    set flat [lrepeat 8 1.0]
    list [botari::noise::choose [rows [list tt {1.0 0.9 0.8 0.799 0.7 0.7 0.7 0.7} ff $flat]]] \
         [botari::noise::choose [rows [list tt $flat ff {1.0 1.25 1.251 1.0 1.0 1.0 1.0 1.0}]]] \
         [botari::noise::choose [rows [list tt {0.799 1.0 1.0 1.0 1.0 1.0 1.0 1.0} ff $flat]]] \
         [botari::noise::choose [rows [list tt $flat ff {1.0 1.0 0.799 1.0 1.0 1.0 1.0 1.0}] offset]] \
         [botari::noise::choose [rows [list tt {1.0 1.0 1.0 1.0 0.799 1.0 1.0 1.0} ff $flat] fine]] \
         [botari::noise::choose [rows [list tt $flat ff {1.0 1.0 1.0 1.0 1.0 1.251 1.0 1.0}] ratio]] \
         [botari::noise::choose [rows [list tt $flat ff $flat]]]
} -result {75 50 {} 50 100 150 400}

test noise-4.6 {a missing or garbled table fails} -body {
    list [catch {botari::noise::load [file join $cases absent.table]} first] $first \
         [catch {botari::noise::load [file join $cases garbled.table]} second] $second \
         [catch {botari::noise::load [file join $cases no_sample.table]} third] $third \
         [catch {botari::noise::load [file join $cases short_ratio.table]} fourth] $fourth
} -match glob -result {1 {noise table */absent.table is missing*} 1 {*garbled.table:3: density_a2hz 'x1.7e-23' is not a positive number} 1 {noise table */no_sample.table has no sample time or no corner} 1 {*short_ratio.table:3: expected a corner and 8 ratios, got 'ratio *'}}

proc load_message {name} {
    catch {botari::noise::load [file join $::cases $name.table]} message
    return [regsub {^.*/} $message {}]
}

test noise-4.9 {a table whose sample time, sigma, rows or ratios disagree fails, and a whole one loads} -body {
    list [dict get [botari::noise::load [file join $cases whole.table]] sample_ps] \
        {*}[lmap name {octal_sample other_sample wrong_sample infinite huge repeated no_offset sigma choice} {load_message $name}]
} -result {50 {octal_sample.table:17: unreadable sample time 'sample_ps 050'} {other_sample.table:17: sample time 37 ps is not one of the study's 25, 50, 75, 100, 150, 200, 300, 400 ps} {wrong_sample.table: sigma 417.6 nA of corner tt is not 295.3 nA, which its density gives at 100 ps} {infinite.table:2: density_a2hz 'Inf' is not a positive number} {huge.table:8: ratio '1e999' is not a positive number} {repeated.table:3: a second row of corner tt} {no_offset.table has no offset line of corner ff} {sigma.table: sigma 418.5 nA of corner tt is not 417.6 nA, which its density gives at 50 ps} {choice.table: its ratios choose 75 ps, not the 50 ps it gives}}

test noise-4.10 {no corner, or a ratio that is not a number, chooses nothing} -body {
    set rows [dict create]
    foreach kind {ratio offset fine} {
        foreach time $botari::noise::sample_ps {
            dict set rows tt $kind $time 1.0
        }
    }
    dict set rows tt offset 25 NaN
    list [catch {botari::noise::choose {}} message] $message [botari::noise::choose $rows]
} -result {1 {no corner to choose a sample time from} {}}

test noise-4.8 {an output off the trip point by just over 5 mV fails, in either direction} -body {
    list [catch {botari::noise::check_bias {trip_v 0.9 out_v 0.9051} tt} first] $first \
         [catch {botari::noise::check_bias {trip_v 0.9 out_v 0.8949} tt} second] \
         [catch {botari::noise::check_bias {trip_v 0.9 out_v 0.9049} tt}]
} -result {1 {tt: the output sits 0.0051 V from the input, more than 0.005 V off the trip point} 1 0}

test noise-4.7 {a netlist without both input devices fails} -body {
    botari::noise::input_devices [file join $cases one_input.spice] $kit
} -returnCodes error -match glob -result {netlist */one_input.spice has no pfet device with its gate on ina}

cleanupTests
