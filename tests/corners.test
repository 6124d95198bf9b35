# ------------------------------------------------------------------
# corners.test   limits reader and corner table
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases limits]
set limits [file join $root signoff brpuf.limits.toml]
source [file join $root botari botari.tcl]

proc with_python {path script} {
    global env
    set saved [array get env PYTHON_EXE]
    set env(PYTHON_EXE) $path
    catch {uplevel 1 $script} result options
    unset env(PYTHON_EXE)
    array set env $saved
    return -options $options $result
}

# ---- project limits ----------------------------------------------

test corners-1.1 {the three corners of the project limits} -body {
    set corners [botari::corners::load $limits]
    lmap name {tt ss ff} {
        dict with corners $name {}
        list $process $vdd $temp $res $cap
    }
} -result {{tt 1.80 27 typ typ} {ss 1.62 125 high high} {ff 1.98 -40 low low}}

test corners-1.2 {the project limits name the sky130 kit} -body {
    botari::corners::kit $limits
} -result sky130

test corners-1.3 {picking a corner the file lacks fails} -body {
    botari::corners::pick [botari::corners::load $limits] {tt sf}
} -returnCodes error -match glob -result "corner 'sf' is not in the limits file*"

# ---- rejected files ----------------------------------------------

test corners-2.1 {a value with a unit after it is rejected} -body {
    botari::corners::load [file join $cases garbled.toml]
} -returnCodes error -match glob -result "*garbled.toml:7: * in 'vdd     = 1.80 V'"

test corners-2.2 {an unterminated string is rejected} -body {
    botari::corners::load [file join $cases unterminated.toml]
} -returnCodes error -match glob -result "*unterminated.toml:1: illegal character * in 'kit = \"sky130'"

test corners-2.3 {a line that is no key, value or table is rejected} -body {
    botari::corners::load [file join $cases stray.toml]
} -returnCodes error -match glob -result "*stray.toml:8: expected '=' after a key * in 'corners are listed here'"

test corners-2.4 {a corner without vdd is rejected} -body {
    botari::corners::load [file join $cases no_vdd.toml]
} -returnCodes error -match glob -result "*corner 1: 'vdd' is missing"

test corners-2.5 {a quoted vdd is rejected} -body {
    botari::corners::load [file join $cases string_vdd.toml]
} -returnCodes error -match glob -result "*corner 1: 'vdd' must be a number"

test corners-2.6 {an unknown corner key is rejected} -body {
    botari::corners::load [file join $cases unknown_key.toml]
} -returnCodes error -match glob -result "*corner 1: unknown key 'vbb'"

test corners-2.7 {a corner given twice is rejected} -body {
    botari::corners::load [file join $cases twice.toml]
} -returnCodes error -match glob -result "*corner 2: corner 'tt' is given twice"

test corners-2.8 {a missing limits file is reported} -body {
    botari::corners::load [file join $cases absent.toml]
} -returnCodes error -match glob -result "limits file *absent.toml is missing"

test corners-2.9 {a key given twice in one table is rejected} -body {
    botari::corners::load [file join $cases twice_key.toml]
} -returnCodes error -match glob -result "*twice_key.toml:7: cannot overwrite a value * in 'vdd     = 1.9'"

test corners-2.10 {a vdd of nan, which TOML allows, is rejected} -body {
    botari::corners::load [file join $cases nan_vdd.toml]
} -returnCodes error -match glob -result "*nan_vdd.toml: corner 1: 'vdd' must be a number"

# ---- forms -------------------------------------------------------

test corners-3.1 {inline and dotted params are read into the corners} -body {
    botari::corners::load [file join $cases forms.toml]
} -result {tt {name tt process tt res typ cap typ vdd 1.80 temp 27 params {nfet_shift 0.020 label typical}} ss {name ss process ss res high cap high vdd 1.62 temp 125 params {nfet_shift -0.020 label slow}}}

test corners-3.2 {a multi-line array with a trailing comma is read} -body {
    lassign [dict get [botari::corners::read_toml [file join $cases forms.toml]] spec] type specs
    list $type [dict get [lindex $specs 0 1] corners]
} -result {array {array {{string tt} {string ss}}}}

# ---- python ------------------------------------------------------

test corners-4.1 {a PYTHON_EXE that does not exist fails} -body {
    with_python [file join $cases absent_python] {
        botari::corners::load $limits
    }
} -returnCodes error -match glob -result "PYTHON_EXE is *absent_python, which is not an executable program*"

test corners-4.2 {a Python without tomllib fails} -body {
    with_python [file join $cases old_python] {
        botari::corners::load $limits
    }
} -returnCodes error -match glob -result "*old_python has no tomllib, which came with Python 3.11*"

test corners-4.3 {JSON that does not parse fails} -body {
    with_python [file join $cases truncating_python] {
        botari::corners::load $limits
    }
} -returnCodes error -match glob -result "reading *brpuf.limits.toml: *toml.py printed JSON that does not parse*"

cleanupTests
