# Run record reader tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] records.tcl]
set cases [file join [file dirname [info script]] .. tests cases]
set header {row where value unit netlist}
set words {row where unit netlist}

test records-csv {a values file is read into one dict a row} -body {
    set rows [records::csv [file join $cases records_values.csv] $header $words]
    list [llength $rows] [lindex $rows 1]
} -result {5 {row gain where slow value 0.9076 unit mV/fC netlist schematic}}

test records-csv-garbled {a value that is not a number fails with its line} -body {
    records::csv [file join $cases records_values_garbled.csv] $header $words "values file"
} -returnCodes error -match glob -result "values file *records_values_garbled.csv, line 3: value is '0.90x76', not a number"

test records-csv-short {a row with a field missing fails} -body {
    records::csv [file join $cases records_values_short.csv] $header $words "values file"
} -returnCodes error -match glob -result "values file *records_values_short.csv, line 3: 4 fields where the header has 5"

test records-csv-header {a file with another header fails} -body {
    records::csv [file join $cases records_values_header.csv] $header $words "values file"
} -returnCodes error -match glob -result "values file *records_values_header.csv has the header 'row,corner,value,unit,netlist', not 'row,where,value,unit,netlist'"

test records-csv-empty {a file with a header and no rows fails} -body {
    records::csv [file join $cases records_values_empty.csv] $header $words "values file"
} -returnCodes error -match glob -result "values file *records_values_empty.csv has a header and no rows"

test records-csv-missing {a missing file fails} -body {
    records::csv [file join $cases no_such_values.csv] $header $words "values file"
} -returnCodes error -match glob -result "values file *no_such_values.csv does not exist"

test records-csv-blank {an empty field fails, even in a column of numbers} -body {
    records::csv [file join $cases records_pileup_blank.csv] \
        {rate_khz mean_input_na source pulses peak_mean_mv peak_min_mv csa_out_mean_mv} source "pile-up record"
} -returnCodes error -match glob -result "pile-up record *records_pileup_blank.csv, line 3: peak_mean_mv is '', not a number"

test records-csv-words {a column of words is taken as it is} -body {
    set rows [records::csv [file join $cases records_pileup.csv] \
        {rate_khz mean_input_na source pulses peak_mean_mv peak_min_mv csa_out_mean_mv} source]
    lmap row $rows {dict get $row source}
} -result {model transistors}

test records-row {every value of a row at one place is taken, in order} -body {
    set rows [records::csv [file join $cases records_values.csv] $header $words]
    list [records::row $rows peaking typical] [records::row $rows undershoot "typical sample 1"]
} -result {{82.12 82.68} 0.0546}

test records-row-missing {a row missing at a corner fails} -body {
    set rows [records::csv [file join $cases records_values.csv] $header $words]
    records::row $rows peaking slow
} -returnCodes error -result "values.csv has no row peaking at slow"

test records-unit {a row's unit is read} -body {
    records::unit [records::csv [file join $cases records_values.csv] $header $words] gain
} -result mV/fC

test records-unit-differs {a row given in two units fails} -body {
    records::unit [records::csv [file join $cases records_values_units.csv] $header $words] gain
} -returnCodes error -result "values.csv has 2 units for row gain: 'mV/fC', 'mV'"

test records-figures {figures are read, repeated ones in order, and table lines are left alone} -body {
    set figures [records::figures [file join $cases records_figures.log] {gain_mv_fc peaking_ns} cell]
    list [dict get $figures peaking_ns] [records::one $figures gain_mv_fc] [records::one $figures cell]
} -result {{82.12 82.14} 0.9779 csa}

test records-figures-garbled {a figure that is not a number fails with its line} -body {
    records::figures [file join $cases records_figures_garbled.log] gain_mv_fc cell "post log"
} -returnCodes error -match glob -result "post log *records_figures_garbled.log, line 6: gain_mv_fc is '0.97.79', not a number"

test records-figures-unit {a figure with a word after it is not read as a number, and fails} -body {
    records::figures [file join $cases records_figures_units.log] gain_mv_fc cell "post log"
} -returnCodes error -match glob -result "post log *records_figures_units.log, line 6: 'gain_mv_fc = 0.9779 mV/fC' does not hold one value"

test records-figures-word {a word where a number belongs fails} -body {
    records::figures [file join $cases records_figures.log] gain_mv_fc {} "post log"
} -returnCodes error -match glob -result "post log *records_figures.log, line 8: cell is 'csa', not a number"

test records-figures-missing {a missing figure fails} -body {
    records::figures [file join $cases records_figures.log] {gain_mv_fc inl_pct} cell "post log"
} -returnCodes error -match glob -result "post log *records_figures.log has no figure inl_pct"

test records-one-repeated {a figure given twice is not one value} -body {
    records::one [records::figures [file join $cases records_figures.log] {} cell] peaking_ns post.log
} -returnCodes error -result "post.log gives peaking_ns 2 times"

cleanupTests
