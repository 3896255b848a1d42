#!/usr/bin/env tclsh
# PVT grid table

namespace eval pvt {
    variable root [file normalize [file dirname [file dirname [info script]]]]
    variable processes {tt ss ff}
    variable skews {ss-bcs "ss, rhigh and MIM at bcs" ff-wcs "ff, rhigh and MIM at wcs"}
    variable supplies {3.0 3.3 3.6}
    variable temperatures {-20 27 70}

    # vcm's source: the benches' own 1 kOhm first, then the rows' stiff and soft sources
    variable sources {1000 "1 kOhm (the benches' default)" 0.001 "1 mOhm" 10000 "10 kOhm"}

    # bench {figure unit title ...}
    variable figures {
        zt      {at_vc0_kohm kOhm {Transimpedance at Vc = 0}
                 at_vcdd_kohm kOhm {Transimpedance at Vc = VDD}}
        thd     {thd_pct % {THD at 500 kOhm}}
        wake    {t_us us {Wake-up time}}
        loop    {pm_deg deg {Phase margin at 250 kOhm}}
        noise   {in_pa {pA rms} {Input noise at 500 kOhm}}
        psrr    {psrr_db dB {Supply rejection at 1 kHz}}
        supply  {iactive_ua uA {Active supply current}
                 ipd_na nA {Power-down supply current}}
        func    {err_pct {% of full scale} {Function error}}
        startup {min_pct % {Start-up}}
        vcmb    {pm_dark_deg deg {Phase margin of vcmb at 500 kOhm, dark}
                 pm_swing_deg deg {Phase margin of vcmb at 500 kOhm, full swing}}
    }

    # Deck parameters that make a run another variant of its bench, with their defaults
    variable variant_defaults {ambpark 0}

    # bench {parameter value figure unit title ...}: the tables of a bench's variants
    variable variants {
        supply {ambpark 1 ipd_na nA {Power-down supply current, amb raised 5 us into a 20 ms park}}
    }

    # bench {numerator denominator title}
    variable ratios {
        zt {iunit_ua iunit_design_ua {Unit current over its design value (zt bench)}
            isup_ua iunit_ua {Supply current over the unit current (zt bench)}}
    }
}

proc pvt::fail {msg} {
    return -code error -errorcode {PVT FAIL} $msg
}

proc pvt::slurp {file} {
    if {[catch {open $file r} fd]} {
        fail "$file: cannot be read"
    }
    set text [read $fd]
    close $fd
    return $text
}

# The point of a run folder, from the first line of its deck: {process vdd temp}. A slow or fast
# process with its passives at the other extreme reads ss-bcs or ff-wcs.
proc pvt::point_of {dir} {
    variable processes
    variable skews
    set deck [file join $dir run.sp]
    if {![file isfile $deck]} {
        fail "$dir: no run.sp"
    }
    set first [lindex [split [slurp $deck] \n] 0]
    if {![regexp {^\* run at (\w+), (-?[0-9.]+) V, (-?[0-9.]+) C(, .*)?$} $first -> process vdd temp rest]} {
        fail "$deck: first line not `* run at PROCESS, VDD V, TEMP C`: $first"
    }
    if {$process ni $processes} {
        fail "$deck: process $process is not one of $processes"
    }
    if {[regexp {, res (\w+)} $rest -> res]} {
        set own [dict get {tt "" ss wcs ff bcs} $process]
        if {$res ne $own} {
            set process $process-$res
            if {$process ni [dict keys $skews]} {
                fail "$deck: $process is neither a corner of the grid nor one of [dict keys $skews]"
            }
        }
    }
    return [list $process $vdd $temp]
}

# The first `.param NAME=VALUE` of a run folder's deck (the value that a row or --at gives comes
# ahead of the deck's own default): {value line}, or {} for a deck with none.
proc pvt::param_of {dir name} {
    foreach line [split [slurp [file join $dir run.sp]] \n] {
        if {[regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            return [list $value $line]
        }
    }
    return {}
}

# The vcm source resistance of a run folder; 1000 for a deck with none.
proc pvt::source_of {dir} {
    set found [param_of $dir rvcm]
    if {![llength $found]} {
        return 1000.0
    }
    lassign $found value line
    set value [regsub -nocase {k$} $value e3]
    if {![string is double -strict $value] || $value <= 0} {
        fail "[file join $dir run.sp]: rvcm is not a positive number: $line"
    }
    return [expr {double($value)}]
}

# The variant of a run folder: {name value} for each deck parameter of variant_defaults that its
# deck sets to other than the default; empty for the bench's own.
proc pvt::variant_of {dir} {
    variable variant_defaults
    set variant {}
    foreach {name default} $variant_defaults {
        set found [param_of $dir $name]
        if {![llength $found]} continue
        lassign $found value line
        if {![string is double -strict $value]} {
            fail "[file join $dir run.sp]: $name is not a number: $line"
        }
        if {$value != $default} {
            lappend variant $name [format %g $value]
        }
    }
    return $variant
}

# Figures, guard tags and failure of one run folder.
proc pvt::read_run {dir names} {
    set run [dict create values {} tags {} failed ""]
    set logs [list [file join $dir run.log]]
    if {![file isfile [lindex $logs 0]]} {
        dict set run failed "no run.log"
        return $run
    }
    set post [file join $dir post.log]
    if {[file isfile $post]} {
        lappend logs $post
    }
    set values [dict create]
    set tags {}
    foreach log $logs {
        set n 0
        foreach line [split [slurp $log] \n] {
            incr n
            if {[regexp {^guard (\w+):} $line -> tag] && $tag ni $tags} {
                lappend tags $tag
            }
            if {[regexp {no figure} $line] && [file tail $log] eq "post.log" && "post" ni $tags} {
                lappend tags post
            }
            if {[dict get $run failed] eq ""} {
                if {[regexp -nocase {timestep too small} $line]} {
                    dict set run failed "timestep too small"
                } elseif {[regexp {^Error} $line]} {
                    dict set run failed "simulator error"
                }
            }
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} {
                continue
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                fail "$log line $n: $name is not a number: $value"
            }
            if {[dict exists $values $name] && [dict get $values $name] != $value} {
                fail "$log line $n: $name printed twice ([dict get $values $name], then $value)"
            }
            dict set values $name $value
        }
    }
    dict set run values $values
    dict set run tags $tags
    return $run
}

# Every run folder of a bench with vcm from one source, of one variant (variant_of):
# dict {process vdd temp} -> run.
proc pvt::read_bench {runs bench names {source 1000} {variant {}}} {
    set points [dict create]
    set dir [file join $runs $bench]
    if {![file isdirectory $dir]} {
        return $points
    }
    foreach sub [lsort [glob -nocomplain -directory $dir -type d *]] {
        if {[string match *_sample_* [file tail $sub]]} continue
        if {abs([source_of $sub] / $source - 1.0) > 1e-6} continue
        if {[variant_of $sub] ne $variant} continue
        set key [point_of $sub]
        if {[dict exists $points $key]} {
            fail "$sub: a second run of the point $key"
        }
        dict set points $key [read_run $sub $names]
    }
    return $points
}

proc pvt::key {process vdd temp} {
    return [list $process [format %.1f $vdd] [format %.0f $temp]]
}

proc pvt::normalise {points} {
    set out [dict create]
    dict for {k run} $points {
        lassign $k process vdd temp
        dict set out [key $process $vdd $temp] $run
    }
    return $out
}

# The text of one cell: a value, or why there is none.
proc pvt::cell {points key name {den ""}} {
    if {![dict exists $points $key]} {
        return "not run"
    }
    set run [dict get $points $key]
    set values [dict get $run values]
    set have [dict exists $values $name]
    if {$den ne ""} {
        set have [expr {$have && [dict exists $values $den]}]
    }
    if {$have} {
        set v [dict get $values $name]
        if {$den ne ""} {
            set d [dict get $values $den]
            if {$d == 0} {
                return "no figure (zero $den)"
            }
            return [format %.3f [expr {$v / $d}]]
        }
        return [format %.4g $v]
    }
    if {[dict get $run failed] ne ""} {
        return "failed ([dict get $run failed])"
    }
    set tags [dict get $run tags]
    if {[llength $tags]} {
        return "no figure ([join $tags {, }])"
    }
    return "no figure"
}

proc pvt::table {points title unit name {den ""}} {
    variable processes
    variable supplies
    variable temperatures
    set heading "## $title"
    if {$unit ne ""} {
        append heading " ($unit)"
    }
    set lines [list $heading ""]
    set head "| process | supply |"
    set rule "|---|---|"
    foreach t $temperatures {
        append head " $t C |"
        append rule "---|"
    }
    lappend lines $head $rule
    foreach p $processes {
        foreach v $supplies {
            set row "| $p | $v V |"
            foreach t $temperatures {
                append row " [cell $points [key $p $v $t] $name $den] |"
            }
            lappend lines $row
        }
    }

    # Passives against the transistors: only the supplies that were run
    variable skews
    dict for {p label} $skews {
        foreach v $supplies {
            set present 0
            foreach t $temperatures {
                if {[dict exists $points [key $p $v $t]]} { set present 1 }
            }
            if {!$present} continue
            set row "| $label | $v V |"
            foreach t $temperatures {
                append row " [cell $points [key $p $v $t] $name $den] |"
            }
            lappend lines $row
        }
    }
    lappend lines ""
    return [join $lines \n]
}

# The commit of the tree, with any local changes but to the file being written
proc pvt::commit {{own doc/pvt.md}} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} id]} {
        fail "no git commit for $root: $id"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "git status failed: $changes"
    }
    set local {}
    foreach line [split $changes \n] {
        set path [string range $line 3 end]
        if {$path ne "" && $path ne $own} {
            lappend local $path
        }
    }
    if {[llength $local]} {
        return "$id with local changes to [join $local {, }]"
    }
    return $id
}

proc pvt::document {runs benches} {
    variable figures
    variable ratios
    set text "# PVT grid\n\n"
    append text "This file is generated by `make pvt` (`tclsh tools/pvt.tcl`) from the runs in\
        `$runs`, on commit [commit]. Do not edit it;\
        run `make pvt` again.\n\n"
    append text "Each table gives one figure at the 27 points of the grid: the process corners tt,\
        ss (rhigh and MIM at wcs) and ff (at bcs), at 3.0, 3.3 and 3.6 V and at -20, 27 and 70 C,\
        with no mismatch sample. Rows named for their passives hold the passives against the\
        transistors: ss MOS with rhigh and MIM at bcs, ff MOS with them at wcs, at the slow and\
        fast corners' own supply and temperature. A cell without a value reads \"no figure\" when the bench printed\
        none, followed by the guards that refused it (doc/benches.md), \"failed\" when the run\
        stopped on a simulator error, and \"not run\" when the grid has no run for that point.\
        The tables hold vcm from the benches' 1 kOhm, and a bench that also ran with vcm from\
        1 mOhm or 10 kOhm has those tables after them. A bench run in another variant (the\
        supply bench with amb high through a park of 20 ms) has its table last.\n\n"
    append text "Benches in this run: [join $benches {, }].\n\n"
    foreach bench $benches {
        if {![dict exists $figures $bench]} {
            fail "no figures known for the bench $bench"
        }
        set names {}
        foreach {name unit title} [dict get $figures $bench] {
            lappend names $name
        }
        if {[dict exists $ratios $bench]} {
            foreach {num den title} [dict get $ratios $bench] {
                lappend names $num $den
            }
        }
        variable sources
        set by_source [dict create]
        set others 0
        foreach {source label} $sources {
            set points [normalise [read_bench $runs $bench $names $source]]
            dict set by_source $source $points
            if {$source != 1000} {
                incr others [dict size $points]
            }
        }

        # A bench that ran only with the rows' sources has no table at the default one
        foreach {source label} $sources {
            set points [dict get $by_source $source]
            if {[dict size $points] == 0 && ($source != 1000 || $others > 0)} continue
            set from [expr {$source == 1000 ? "" : ", vcm from $label"}]
            foreach {name unit title} [dict get $figures $bench] {
                append text [table $points "$title$from, $bench.$name" $unit $name] \n
            }
            if {$source == 1000 && [dict exists $ratios $bench]} {
                foreach {num den title} [dict get $ratios $bench] {
                    append text [table $points $title "" $num $den] \n
                }
            }
        }

        # The bench's variants, with vcm from the default source
        variable variants
        if {[dict exists $variants $bench]} {
            foreach {param value name unit title} [dict get $variants $bench] {
                set variant [list $param [format %g $value]]
                set points [normalise [read_bench $runs $bench $names 1000 $variant]]
                if {[dict size $points] == 0} continue
                append text [table $points "$title, $bench.$name" $unit $name] \n
            }
        }
    }
    return [string trimright $text]\n
}

proc pvt::main {argv} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tools/pvt.tcl RUNS OUTPUT BENCH ?BENCH ...?"
        exit 2
    }
    set benches [lassign $argv runs output]
    if {[catch {
        if {![file isdirectory $runs]} {
            fail "no run folder $runs"
        }
        puts "pvt: reading [join $benches {, }] from $runs"
        set text [document $runs $benches]
    } msg opts]} {
        if {[lindex [dict get $opts -errorcode] 0] eq "PVT"} {
            puts stderr "pvt: no table: $msg"
        } else {
            puts stderr "pvt: no table: script error: [dict get $opts -errorinfo]"
        }
        exit 1
    }
    set fd [open $output w]
    puts -nonewline $fd $text
    close $fd
    puts "pvt: wrote $output"
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pvt::main $argv
}
