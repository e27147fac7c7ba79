# Datasheet generator tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] datasheet.tcl]
set cases [file join [file dirname [info script]] .. tests cases]

test datasheet-corners {corners are read with their keys, and other tables are left out} -body {
    datasheet::toml_tables [file join $cases datasheet_limits.toml] corner
} -result {{name typical process tt vdd 1.2 temp 27} {name slow process ss vdd 1.08 temp -40 res wcs}}

test datasheet-specs {spec rows keep their lists and flags} -body {
    lmap spec [datasheet::toml_tables [file join $cases datasheet_limits.toml] spec] {
        list [dict get $spec name] [expr {[dict exists $spec corners] ? [dict get $spec corners] : "all"}] \
            [datasheet::limit $spec]}
} -result {{gain {typical slow} {0.7 to 1.3}} {enc_typical all {at most 400 as a stretch goal}}}

test datasheet-toml-garbled {a value that is neither a string nor a number fails with its line} -body {
    datasheet::toml_tables [file join $cases datasheet_limits_garbled.toml] corner
} -returnCodes error -match glob -result "configuration *datasheet_limits_garbled.toml, line 17: 'temp = cold' is not read"

test datasheet-toml-list {an unquoted list item fails} -body {
    datasheet::toml_tables [file join $cases datasheet_limits_list.toml] spec
} -returnCodes error -match glob -result "configuration *datasheet_limits_list.toml, line 26: 'slow' is not a quoted string"

test datasheet-limit-least {a row with a lower bound only} -body {
    datasheet::limit {name csa_gain min 75}
} -result {at least 75}

test datasheet-limit-typical {a row's limit is joined by that of its typical row} -body {
    set datasheet::specs {enc {name enc max 600} enc_typical {name enc_typical max 400 stretch true}}
    datasheet::limits_with_typical enc enc_typical
} -result {at most 600, and at most 400 at typical as a stretch goal}

test datasheet-limit-none {a row without a bound fails} -body {
    datasheet::limit {name gain}
} -returnCodes error -result "spec row gain has no limit"

test datasheet-pulses {each pulse row takes the exact peaking time that follows it} -body {
    lmap pulse [datasheet::pulse_table [file join $cases datasheet_channel_post.log]] {
        list [dict get $pulse charge] [expr {[dict exists $pulse exact] ? [dict get $pulse exact] : "none"}]}
} -result {{1.000 82.12} {2.000 82.14} {150.000 none}}

test datasheet-pulses-order {a pulse out of order fails} -body {
    datasheet::pulse_table [file join $cases datasheet_channel_post_order.log]
} -returnCodes error -match glob -result "*line 4: pulse 3 follows pulse 1"

test datasheet-pulses-garbled {a garbled peak fails} -body {
    datasheet::pulse_table [file join $cases datasheet_channel_post_garbled.log]
} -returnCodes error -match glob -result "*line 4: '1.9x56' is not a number"

test datasheet-pulses-twice {a second peaking time for one pulse fails} -body {
    datasheet::pulse_table [file join $cases datasheet_channel_post_twice.log]
} -returnCodes error -match glob -result "*line 4: peaking_ns without its pulse"

test datasheet-pulses-missing {a missing post log fails} -body {
    datasheet::pulse_table [file join $cases no_such_post.log]
} -returnCodes error -match glob -result "channel post log *no_such_post.log does not exist"

test datasheet-spice {SPICE numbers keep their scale} -body {
    lmap text {10u 5p 1meg 50 1.5} {format %.4g [datasheet::spice_value $text]}
} -result {1e-05 5e-12 1e+06 50 1.5}

test datasheet-spice-garbled {a number with an unknown suffix fails} -body {
    datasheet::spice_value 10x
} -returnCodes error -result "'10x' is not a SPICE number"

test datasheet-rate {the rate at a mean current is interpolated between the rows around it} -body {
    datasheet::rate_at_current {{rate_khz 10 mean_input_na 1.0} {rate_khz 30 mean_input_na 3.0}
        {rate_khz 50 mean_input_na 5.0}} 2.5
} -result 25.0

test datasheet-rate-below {a record below the current gives no rate} -body {
    datasheet::rate_at_current {{rate_khz 10 mean_input_na 1.0} {rate_khz 30 mean_input_na 3.0}} 4.0
} -result {}

test datasheet-span {a range is given low to high, and one value once} -body {
    list [datasheet::span {82.68 82.12 82.4} %.1f] [datasheet::span {0.978 0.978} %.3f]
} -result {{82.1 to 82.7} 0.978}

test datasheet-number-garbled {a value that is not a number is never printed} -body {
    datasheet::number nan %.2f
} -returnCodes error -result "'nan' is not a number"

test datasheet-relative {figures are linked relative to the document} -body {
    list [datasheet::relative doc/datasheet/pulses.png doc] [datasheet::relative doc/csa_layout.png build/test/doc]
} -result {datasheet/pulses.png ../../../doc/csa_layout.png}

test datasheet-table-empty {a table with an empty cell fails} -body {
    rst::table "Power" {Block typical} {{csa 1321.5} {pz {}}}
} -returnCodes error -result "table 'Power' has an empty cell in row 'pz | '"

test datasheet-fill {each field goes where the template names it} -body {
    rst::fill "Gain @gain@ mV/fC\n\n@table@\nat @gain@" {gain 0.978 table ".. list-table:: T"}
} -result "Gain 0.978 mV/fC\n\n.. list-table:: T\nat 0.978"

test datasheet-fill-missing {a template field without a value fails} -body {
    rst::fill "Gain @gain@ and @peaking@" {gain 0.978}
} -returnCodes error -result "template field @peaking@ has no value"

test datasheet-fill-unused {a field that the template never names fails} -body {
    rst::fill "Gain @gain@" {gain 0.978 peaking 82}
} -returnCodes error -result "field peaking is not in the template"

test datasheet-fill-plain {text with no field and a lone at sign is kept} -body {
    rst::fill "mail @ noon, @gain@" {gain 1}
} -result "mail @ noon, 1"

test datasheet-capture {a captured table leaves the document alone and drops its blank end} -body {
    set rst::lines {kept}
    set block [rst::capture {rst::table "T" {a b} {{1 2}}}]
    list $rst::lines [llength [split $block "\n"]] [string index $block end]
} -result {kept 7 2}

cleanupTests
