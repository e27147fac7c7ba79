# Noise budget of out - bl by block and device

source [file join [file dirname [info script]] .. measure noisebudget.tcl]
source [file join [file dirname [info script]] .. measure ngspice.tcl]

set work [ngspice::workdir]
set leading 12

# generator totals of the noise2 plot, checked against onoise_total
set record [noisebudget::read [file join $work noise_budget_totals.txt]]
set entries [dict get $record entries]
set powers [noisebudget::devices $entries]
set rms [noisebudget::check [dict get $record total] $powers]
puts [format "%d devices add up to %.3f uV rms at out - bl" [dict size $powers] [expr {$rms * 1e6}]]
puts [format "total_uv = %.3f" [expr {[dict get $record total] * 1e6}]]
puts [format "flicker_pct = %.2f" [noisebudget::flicker $entries $powers]]

# share of each block
foreach row [noisebudget::shares $powers noisebudget::block_of] {
    lassign $row block share
    puts [format "block_%s_pct = %.2f" $block $share]
}

# leading devices
set rank 0
foreach row [lrange [noisebudget::shares $powers noisebudget::device_of] 0 [expr {$leading - 1}]] {
    lassign $row device share
    lassign $device block name
    puts [format "device_%s_%s_pct = %.2f" $block [string tolower $name] $share]
}
