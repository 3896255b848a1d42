#!/usr/bin/env tclsh
# THD benches at 250 and 375 kOhm

source [file join [file dirname [file dirname [file normalize [info script]]]] meas wave.tcl]

namespace eval spectra {
    variable root [file normalize [file dirname [file dirname [info script]]]]
    variable targets {250 375}
    variable ipd_500k 0.6    ;# uA, the thd bench's offset and amplitude at 500 kOhm
}

proc spectra::fail {msg} {
    return -code error -errorcode {SPECTRA FAIL} $msg
}

# Replace the one line that matches the pattern; any other count stops the copy.
proc spectra::replace_line {text pattern line what} {
    set lines [split $text \n]
    set hits [lsearch -all -regexp $lines $pattern]
    if {[llength $hits] != 1} {
        fail "benches/thd.sp: [llength $hits] lines set $what, expected exactly one"
    }
    return [join [lreplace $lines [lindex $hits 0] [lindex $hits 0] $line] \n]
}

# The thd deck with another target, its photocurrent scaled to keep a 0.6 Vpp output.
proc spectra::deck {text target} {
    variable ipd_500k
    set ipd [format %.6g [expr {$ipd_500k * 500.0 / $target}]]
    set text [replace_line $text {^\* Harmonic distortion at 500 kOhm$} \
        "* Harmonic distortion at $target kOhm" "the title"]
    set text [replace_line $text {^\s*set ztarget\s*=\s*500e3\s*$} \
        "set ztarget = ${target}e3" "the target"]
    set text [replace_line $text {^ipd vk iin dc 0\.6u sin\(0\.6u 0\.6u 1k\)$} \
        "ipd vk iin dc ${ipd}u sin(${ipd}u ${ipd}u 1k)" "the photocurrent"]
    return $text
}

# The configuration: the sign-off's own, with the two copies as benches.
proc spectra::config {outdir} {
    variable targets
    set rel [string trimright $outdir /]
    set out "include = \"signoff/dalvane.toml\"\nname = \"dalvane_spectra\"\n"
    foreach target $targets {
        append out "\n\[\[bench\]\]\nname = \"thd_${target}k\"\n"
        append out "deck = \"$rel/thd_${target}k.sp\"\npost = \"tclsh meas/thd.tcl\"\n"
    }
    return $out
}

proc spectra::main {argv} {
    variable root
    variable targets
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/spectra_config.tcl OUTDIR"
        exit 2
    }
    set outdir [lindex $argv 0]
    if {[catch {
        set fd [open [file join $root benches thd.sp] r]
        set thd [read $fd]
        close $fd
        file mkdir $outdir
        foreach target $targets {
            set file [file join $outdir thd_${target}k.sp]
            wave::spill $file [deck $thd $target]
            puts "spectra_config: wrote $file"
        }
        wave::spill [file join $outdir spectra.toml] [config $outdir]
        puts "spectra_config: wrote [file join $outdir spectra.toml]"
    } msg]} {
        puts stderr "spectra_config: $msg"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    spectra::main $argv
}
