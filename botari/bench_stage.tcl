# ------------------------------------------------------------------
# bench_stage.tcl   stage trip point and delay bench
# ------------------------------------------------------------------

namespace eval botari::bench {
    variable step      0.005
    variable edge      20e-12
    variable start     100e-12
    variable width     1e-9
    variable stop      2.2e-9
    variable tran_step 0.5e-12
}

# ---- decks -------------------------------------------------------

# header lines or file
proc botari::bench::source_of {job header} {
    if {[dict exists $header file]} {
        dict set job header_file [dict get $header file]
    } else {
        dict set job header [dict get $header lines]
    }
    return $job
}

# trip deck, state a or b
proc botari::bench::trip_job {corner header netlist state} {
    variable step
    set vdd [dict get $corner vdd]
    if {$state eq "a"} {
        set select [list "Vc   c   0 {vdd}" "Vcb  cb  0 0"]
    } else {
        set select [list "Vc   c   0 0" "Vcb  cb  0 {vdd}"]
    }
    set circuit [list \
        ".include \"$netlist\"" \
        "Vdd  vdd 0 {vdd}" \
        "Vrst rst 0 0" \
        {*}$select \
        "Vin  in  0 0" \
        "X1   in  out rst c cb vdd 0 brstage"]
    set control [list \
        "dc Vin 0 $vdd $step" \
        "let difference = v(out) - v(in)" \
        "meas dc trip_v_$state when difference=0"]
    set job [dict create tag trip-$state corner $corner circuit $circuit \
        control $control results [list trip_v_$state]]
    return [source_of $job $header]
}

# Transient of a chain: a pulse drives stage X0, which drives the stage
# under test X1, which drives the load stage X2, itself loaded by X3.
# Delays are from in to out of X1 at vdd/2, with NOR A selected.
proc botari::bench::delay_job {corner header netlist} {
    variable edge
    variable start
    variable width
    variable stop
    variable tran_step
    set vdd    [dict get $corner vdd]
    set middle [expr {$vdd / 2.0}]
    set period [expr {2.0 * $width}]
    set circuit [list \
        ".include \"$netlist\"" \
        "Vdd  vdd 0 {vdd}" \
        "Vrst rst 0 0" \
        "Vc   c   0 {vdd}" \
        "Vcb  cb  0 0" \
        "Vs   s   0 pulse(0 {vdd} $start $edge $edge $width $period)" \
        "X0   s   n1 rst c cb vdd 0 brstage" \
        "X1   n1  n2 rst c cb vdd 0 brstage" \
        "X2   n2  n3 rst c cb vdd 0 brstage" \
        "X3   n3  n4 rst c cb vdd 0 brstage"]
    set control [list \
        "tran $tran_step $stop" \
        "meas tran in_rise  when v(n1)=$middle rise=1" \
        "meas tran out_fall when v(n2)=$middle fall=1" \
        "meas tran in_fall  when v(n1)=$middle fall=1" \
        "meas tran out_rise when v(n2)=$middle rise=1" \
        "let t_fall_ps = (out_fall - in_rise) * 1e12" \
        "let t_rise_ps = (out_rise - in_fall) * 1e12"]
    set job [dict create tag delay corner $corner circuit $circuit \
        control $control results {t_rise_ps t_fall_ps}]
    return [source_of $job $header]
}

# all three decks
proc botari::bench::jobs {corner header netlist} {
    botari::netlist::check $netlist brstage
    set netlist [file normalize $netlist]
    if {[dict exists $header file]} {
        dict set header file [file normalize [dict get $header file]]
    }
    return [list \
        [trip_job $corner $header $netlist a] \
        [trip_job $corner $header $netlist b] \
        [delay_job $corner $header $netlist]]
}

# figures of the three results
proc botari::bench::figures {results} {
    variable stop
    set figures [dict create]
    set seconds 0.0
    foreach result $results {
        set figures [dict merge $figures [dict get $result values]]
        set seconds [expr {$seconds + [dict get $result core_seconds]}]
    }
    foreach name {t_rise_ps t_fall_ps} {
        if {[dict get $figures $name] <= 0.0} {
            error "$name is [dict get $figures $name]: the output crossed before its input"
        }
    }
    dict set figures core_seconds $seconds
    dict set figures sim_ns [expr {$stop * 1e9}]
    dict set figures full_length_runs 0
    return $figures
}

proc botari::bench::simulate {corner header netlist} {
    return [figures [botari::ngspice::batch [jobs $corner $header $netlist]]]
}

# ---- sign-off command bench --------------------------------------

# The sign-off tool's settings that a command bench reads, each
# present, with the corner's supply and temperature as numbers and its
# run folder in place. NAMES adds settings of the bench's own.
proc botari::bench::settings {bench {names {}}} {
    global env
    foreach name [list SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP {*}$names] {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set: bench $bench runs under the sign-off tool's command bench"
        }
    }
    foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![string is double -strict $env($name)]} {
            error "$name is '$env($name)', not a number"
        }
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR $env(SIGNOFF_DIR) is not a folder"
    }
}

proc botari::bench::stage {} {
    global env
    settings stage

    # The sign-off tool runs corners side by side, so the three decks of
    # one corner run one after another.
    botari::ngspice::configure -base [file join $env(SIGNOFF_DIR) botari] -limit 1
    set corner  [dict create name $env(SIGNOFF_CORNER) vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP)]
    set figures [simulate $corner [dict create file $env(SIGNOFF_HEADER)] $env(SIGNOFF_NETLIST)]

    # figures
    foreach name {trip_v_a trip_v_b t_rise_ps t_fall_ps core_seconds sim_ns full_length_runs} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
