# reStructuredText
namespace eval rst {
    variable lines {}
}

proc rst::add {args} {
    variable lines
    foreach line $args {
        lappend lines $line
    }
}

proc rst::heading {title mark} {
    rst::add $title [string repeat $mark [string length $title]] ""
}

# Paragraph from words, wrapped at 76 columns
proc rst::paragraph {text} {
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        # never start a line with a dash, which would begin a list
        if {$line ne "" && [string length "$line $word"] > 76 && [string index $word 0] ne "-"} {
            rst::add $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    if {$line ne ""} {
        rst::add $line
    }
    rst::add ""
}

proc rst::table {title header rows} {
    rst::add ".. list-table:: $title" "   :header-rows: 1" ""
    foreach row [concat [list $header] $rows] {
        if {[llength $row] != [llength $header]} {
            error "table '$title' has a row of [llength $row] cells where the header has [llength $header]"
        }
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                error "table '$title' has an empty cell in row '[join $row { | }]'"
            }
            rst::add [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    rst::add ""
}

proc rst::figure {path caption} {
    rst::add ".. figure:: $path" ""
    set line "   "
    foreach word [regexp -all -inline {\S+} $caption] {
        if {$line ne "   " && [string length "$line $word"] > 76 && [string index $word 0] ne "-"} {
            rst::add $line
            set line "   $word"
        } else {
            set line [expr {$line eq "   " ? "   $word" : "$line $word"}]
        }
    }
    rst::add $line ""
}


# Lines that a script adds, as one block of text without its trailing blank
# lines; the document's own lines stay as they were
proc rst::capture {script} {
    variable lines
    set kept $lines
    set lines {}
    set code [catch {uplevel 1 $script} message options]
    set block $lines
    set lines $kept
    if {$code} {
        return -options $options $message
    }
    while {[llength $block] && [lindex $block end] eq ""} {
        set block [lrange $block 0 end-1]
    }
    return [join $block "\n"]
}

# Put each field's text where the template names it as @name@. A name that
# has no field, and a field that the template never names, fail.
proc rst::fill {template fields} {
    set used {}
    set out {}
    set start 0
    while {[regexp -indices -start $start {@([a-z][a-z0-9_]*)@} $template match name]} {
        set key [string range $template {*}$name]
        if {![dict exists $fields $key]} {
            error "template field @$key@ has no value"
        }
        append out [string range $template $start [expr {[lindex $match 0] - 1}]] [dict get $fields $key]
        lappend used $key
        set start [expr {[lindex $match 1] + 1}]
    }
    append out [string range $template $start end]
    foreach key [dict keys $fields] {
        if {$key ni $used} {
            error "field $key is not in the template"
        }
    }
    return $out
}
