# ngspice runs for command benches

namespace eval ngspice {}

# Value of a required environment variable
proc ngspice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Folder where the runs of this bench go
proc ngspice::workdir {} {
    set work [ngspice::env SIGNOFF_DIR]
    file mkdir $work
    return $work
}

proc ngspice::read_file {path} {
    if {![file exists $path]} {
        error "file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a deck fragment and inline its .include lines, with $ROOT standing for
# the project's root
proc ngspice::expand {path root} {
    set out {}
    foreach line [split [ngspice::read_file $path] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included]} {
            set included [string map [list {$ROOT} $root] $included]
            lappend out [ngspice::expand $included $root]
        } else {
            lappend out $line
        }
    }
    return [join $out "\n"]
}

# Run one deck in batch mode in the work folder and fail on any error that
# ngspice reports in its log
proc ngspice::run {work name deck} {
    set deckPath [file join $work $name.sp]
    set logPath [file join $work $name.log]
    set channel [open $deckPath w]
    puts $channel $deck
    close $channel
    file copy -force [file join [ngspice::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit] \
        [file join $work .spiceinit]

    set here [pwd]
    cd $work
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b $deckPath > $logPath 2>@1} message]
    cd $here

    set log [ngspice::read_file $logPath]
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*error|timestep too small|singular matrix|simulation\(s\) aborted|no such vector} $line]} {
            error "ngspice run $name failed: [string trim $line] (log $logPath)"
        }
    }
    if {$status} {
        error "ngspice run $name exited with an error: $message (log $logPath)"
    }
    return $logPath
}

# Inputs of a command bench: the project root, its work folder, the netlist,
# the model header, the channel fixture and the supply
proc ngspice::bench_inputs {} {
    set root [pwd]
    return [dict create root $root work [ngspice::workdir] \
        netlist [ngspice::read_file [ngspice::env SIGNOFF_NETLIST]] \
        header [ngspice::read_file [ngspice::env SIGNOFF_HEADER]] \
        fixture [ngspice::expand [file join $root benches fixture.inc] $root] \
        vdd [ngspice::env SIGNOFF_VDD]]
}
