# PVT table tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
synth::begin pvt

# One run folder as signoff sim leaves it: run.sp with its first line, run.log, and post.log.
proc run_folder {runs bench corner vdd temp log {post ""}} {
    set dir [file join $runs $bench ${corner}_temp_${temp}_vdd_$vdd]
    file mkdir $dir
    set header [dict get {
        tt "* run at tt, %s V, %s C"
        slow "* run at ss, %s V, %s C, res wcs, cap wcs, hbt wcs"
        fast "* run at ff, %s V, %s C, res bcs, cap bcs, hbt bcs"
        ss_passives_bcs "* run at ss, %s V, %s C, res bcs, cap bcs, hbt bcs"
        ff_passives_wcs "* run at ff, %s V, %s C, res wcs, cap wcs, hbt wcs"
        ss_passives_typ "* run at ss, %s V, %s C, res typ, cap typ, hbt typ"
    } $corner]
    synth::write_text [file join $dir run.sp] "[format $header $vdd $temp]\n.temp $temp\n"
    synth::write_text [file join $dir run.log] $log
    if {$post ne ""} {
        synth::write_text [file join $dir post.log] $post
    }
    return $dir
}

# Run the tool; returns {exit code, text of the table or stderr}.
proc pvt_run {runs args} {
    set out [file join [file dirname $runs] pvt.md]
    file delete $out
    set tool [file join $synth::root tools pvt.tcl]
    set fd [open |[list [info nameofexecutable] $tool $runs $out {*}$args 2>@1] r]
    set text [read $fd]
    set code 0
    if {[catch {close $fd} msg opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    if {$code == 0} {
        set fd [open $out]
        set text [read $fd]
        close $fd
    } elseif {[file exists $out]} {
        set text "table written despite the failure"
    }
    return [list $code $text]
}

# The cells of the row for one process and supply in the table titled `title`.
proc row_of {text title process vdd} {
    set in 0
    foreach line [split $text \n] {
        if {[string match "## $title*" $line]} {
            set in 1
        } elseif {[string match "## *" $line]} {
            set in 0
        } elseif {$in && [string match "| $process | $vdd V |*" $line]} {
            return [lrange [lmap c [split $line |] {string trim $c}] 3 end-1]
        }
    }
    return "no row"
}

test pvt-1.1 {values land in their own process, supply and temperature} -body {
    set runs [file join [synth::case grid] spec]
    run_folder $runs zt tt 3.0 70.0 "at_vc0_kohm = 250.62\nat_vcdd_kohm = 610.8\n"
    run_folder $runs zt tt 3.6 -20.0 "at_vc0_kohm = 175.67\nat_vcdd_kohm = 551.2\n"
    run_folder $runs zt slow 3.3 27.0 "at_vc0_kohm = 220.5\nat_vcdd_kohm = 572.1\n"
    lassign [pvt_run $runs zt] code text
    list $code \
        [row_of $text "Transimpedance at Vc = 0" tt 3.0] \
        [row_of $text "Transimpedance at Vc = 0" tt 3.6] \
        [row_of $text "Transimpedance at Vc = 0" ss 3.3] \
        [row_of $text "Transimpedance at Vc = VDD" tt 3.0]
} -result {0 {{not run} {not run} 250.6} {175.7 {not run} {not run}} {{not run} 220.5 {not run}} {{not run} {not run} 610.8}}

test pvt-1.6 {passives against the transistors get rows of their own, apart from ss and ff} -body {
    set runs [file join [synth::case skew] spec]
    run_folder $runs zt slow 3.0 -20.0 "at_vc0_kohm = 203.6\nat_vcdd_kohm = 675.0\n"
    run_folder $runs zt ss_passives_bcs 3.0 -20.0 "at_vc0_kohm = 179.0\nat_vcdd_kohm = 580.1\n"
    run_folder $runs zt ff_passives_wcs 3.6 70.0 "at_vc0_kohm = 189.5\nat_vcdd_kohm = 703.2\n"
    lassign [pvt_run $runs zt] code text
    list $code \
        [row_of $text "Transimpedance at Vc = 0" ss 3.0] \
        [row_of $text "Transimpedance at Vc = 0" "ss, rhigh and MIM at bcs" 3.0] \
        [row_of $text "Transimpedance at Vc = 0" "ff, rhigh and MIM at wcs" 3.6] \
        [row_of $text "Transimpedance at Vc = 0" "ff, rhigh and MIM at wcs" 3.0]
} -result {0 {203.6 {not run} {not run}} {179 {not run} {not run}} {{not run} {not run} 189.5} {no row}}

test pvt-1.7 {passives at a corner that is not one of the grid's skews stop the table} -body {
    set runs [file join [synth::case skew_unknown] spec]
    run_folder $runs zt ss_passives_typ 3.0 -20.0 "at_vc0_kohm = 190.0\n"
    lindex [pvt_run $runs zt] 0
} -result 1

test pvt-1.2 {a figure from the post's log; a refusal names its guards} -body {
    set runs [file join [synth::case post] spec]
    run_folder $runs thd fast 3.6 70.0 "zt_kohm = 500\n" "thd_pct = 0.83944\n"
    run_folder $runs thd slow 3.6 -20.0 \
        "guard ready: rdy lies under 0.9 VDD: no figure\nguard search: Zt not reached: no figure\nguard ready: again\n" \
        "thd.tcl: no figure: thd.params: missing\n"
    lassign [pvt_run $runs thd] code text
    list $code [lindex [row_of $text "THD" ff 3.6] 2] [lindex [row_of $text "THD" ss 3.6] 0]
} -result {0 0.8394 {no figure (ready, search, post)}}

test pvt-1.3 {a stopped run reads failed, never blank} -body {
    set runs [file join [synth::case failed] spec]
    run_folder $runs func tt 3.6 -20.0 \
        "doAnalyses: TRAN:  Timestep too small; time = 0.000170005\nError: no such vector\n"
    lassign [pvt_run $runs func] code text
    list $code [lindex [row_of $text "Function error" tt 3.6] 0]
} -result {0 {failed (timestep too small)}}

test pvt-1.4 {the guard ratios: unit over design, supply over unit} -body {
    set runs [file join [synth::case ratio] spec]
    run_folder $runs zt fast 3.0 -20.0 \
        "isup_ua = 39.6\niunit_ua = 2.2\niunit_design_ua = 1.1\nat_vc0_kohm = 191.55\nat_vcdd_kohm = 524.4\n"
    lassign [pvt_run $runs zt] code text
    list $code [lindex [row_of $text "Unit current over its design value" ff 3.0] 0] \
        [lindex [row_of $text "Supply current over the unit current" ff 3.0] 0]
} -result {0 2.000 18.000}

test pvt-1.5 {the header names the command and the commit; every bench asked for is listed} -body {
    set runs [file join [synth::case header] spec]
    run_folder $runs startup tt 3.3 27.0 "min_pct = 100\n"
    lassign [pvt_run $runs startup supply] code text
    list $code [regexp {generated by `make pvt`} $text] [regexp {on commit [0-9a-f]{7}} $text] \
        [regexp {Benches in this run: startup, supply} $text] \
        [lindex [row_of $text "Active supply current" tt 3.3] 1] \
        [lindex [row_of $text "Start-up" tt 3.3] 1]
} -result {0 1 1 1 {not run} 100}

test pvt-2.1 {a garbled figure stops the table} -body {
    set runs [file join [synth::case garbled] spec]
    run_folder $runs zt tt 3.3 27.0 "at_vc0_kohm = 2.1.0\n"
    lassign [pvt_run $runs zt] code text
    list $code [string match {*at_vc0_kohm is not a number*} $text]
} -result {1 1}

test pvt-2.2 {a run folder whose deck has no point line stops the table} -body {
    set runs [file join [synth::case header2] spec]
    set dir [run_folder $runs zt tt 3.3 27.0 "at_vc0_kohm = 210\n"]
    synth::write_text [file join $dir run.sp] "* something else\n"
    lassign [pvt_run $runs zt] code text
    list $code [string match {*first line not*} $text]
} -result {1 1}

test pvt-2.3 {a figure printed twice with two values stops the table} -body {
    set runs [file join [synth::case twice] spec]
    run_folder $runs loop tt 3.3 27.0 "pm_deg = 74.98\npm_deg = 12\n"
    lassign [pvt_run $runs loop] code text
    list $code [string match {*printed twice*} $text]
} -result {1 1}

test pvt-2.4 {a missing runs folder, an unknown bench: no table} -body {
    set base [synth::case missing]
    lassign [pvt_run [file join $base spec] zt] code1 text1
    file mkdir [file join $base spec]
    lassign [pvt_run [file join $base spec] nobench] code2 text2
    list $code1 [string match {*no run folder*} $text1] $code2 [string match {*no figures known*} $text2]
} -result {1 1 1 1}

# A run folder with vcm from another source: the deck's own .param rvcm ahead of the set-up's
proc source_folder {runs bench vdd temp rvcm log} {
    set dir [file join $runs $bench tt_rvcm_${rvcm}_temp_${temp}_vdd_$vdd]
    file mkdir $dir
    synth::write_text [file join $dir run.sp] \
        "* run at tt, $vdd V, $temp C\n.temp $temp\n.param rvcm=$rvcm\n.param rvcm = 1k\n"
    synth::write_text [file join $dir run.log] $log
    return $dir
}

test pvt-3.1 {runs with vcm from 1 mOhm and 10 kOhm get tables of their own} -body {
    set runs [file join [synth::case sources] spec]
    run_folder $runs thd tt 3.0 -20.0 "" "thd_pct = 0.1278\n"
    source_folder $runs thd 3.0 -20.0 0.001 ""
    synth::write_text [file join $runs thd tt_rvcm_0.001_temp_-20.0_vdd_3.0 post.log] "thd_pct = 0.9\n"
    source_folder $runs thd 3.0 -20.0 10000.0 ""
    synth::write_text [file join $runs thd tt_rvcm_10000.0_temp_-20.0_vdd_3.0 post.log] "thd_pct = 0.3\n"
    lassign [pvt_run $runs thd] code text
    list $code \
        [row_of $text "THD at 500 kOhm, thd" tt 3.0] \
        [row_of $text "THD at 500 kOhm, vcm from 1 mOhm" tt 3.0] \
        [row_of $text "THD at 500 kOhm, vcm from 10 kOhm" tt 3.0]
} -result {0 {0.1278 {not run} {not run}} {0.9 {not run} {not run}} {0.3 {not run} {not run}}}

test pvt-3.2 {a bench that never ran with another source has no such table} -body {
    set runs [file join [synth::case onesource] spec]
    run_folder $runs thd tt 3.0 -20.0 "" "thd_pct = 0.1278\n"
    lassign [pvt_run $runs thd] code text
    list $code [string match {*## THD at 500 kOhm, vcm from*} $text]
} -result {0 0}

test pvt-3.4 {a bench that ran only with the rows' sources has no table at the default one} -body {
    set runs [file join [synth::case rowsonly] spec]
    source_folder $runs vcmb 3.0 -20.0 0.001 "pm_dark_deg = 64.9\npm_swing_deg = 70.6\n"
    lassign [pvt_run $runs vcmb] code text
    list $code [string match {*## Phase margin of vcmb at 500 kOhm, dark, vcmb*} $text] \
        [row_of $text "Phase margin of vcmb at 500 kOhm, dark, vcm from 1 mOhm" tt 3.0]
} -result {0 0 {64.9 {not run} {not run}}}

test pvt-3.3 {a garbled source resistance stops the table} -body {
    set runs [file join [synth::case badsource] spec]
    source_folder $runs zt 3.0 -20.0 "1x" "at_vc0_kohm = 200\nat_vcdd_kohm = 600\n"
    lassign [pvt_run $runs zt] code text
    list $code [string match {*rvcm is not a positive number*} $text]
} -result {1 1}

# A run folder of the supply bench with amb high while parked: the row's .param lines ahead of
# the deck's own defaults
proc variant_folder {runs vdd temp ambpark log} {
    set dir [file join $runs supply fast_ambpark_${ambpark}_temp_${temp}_tpark_0.02_vdd_$vdd]
    file mkdir $dir
    synth::write_text [file join $dir run.sp] [join [list \
        "* run at ff, $vdd V, $temp C, res bcs, cap bcs, hbt bcs" ".temp $temp" \
        ".param ambpark=$ambpark" ".param tpark=0.02" ".param tpark = 100u" ".param ambpark = 0"] \n]
    synth::write_text [file join $dir run.log] $log
    return $dir
}

test pvt-4.1 {a variant's runs get their own table, apart from the bench's, in either order} -body {
    set out {}
    foreach order {own first} {
        set runs [file join [synth::case variant_$order] spec]
        if {$order eq "first"} {
            variant_folder $runs 3.6 70.0 1 "iactive_ua = 110\nipd_na = 26600\n"
        }
        run_folder $runs supply fast 3.6 70.0 "iactive_ua = 113.6\nipd_na = 1.29\n"
        if {$order eq "own"} {
            variant_folder $runs 3.6 70.0 1 "iactive_ua = 110\nipd_na = 26600\n"
        }
        lassign [pvt_run $runs supply] code text
        lappend out $code \
            [row_of $text "Power-down supply current, supply" ff 3.6] \
            [row_of $text "Power-down supply current, amb raised" ff 3.6]
    }
    set out
} -result {0 {{not run} {not run} 1.29} {{not run} {not run} 2.66e+04} 0 {{not run} {not run} 1.29} {{not run} {not run} 2.66e+04}}

test pvt-4.2 {a bench with no variant's runs has no variant table} -body {
    set runs [file join [synth::case novariant] spec]
    run_folder $runs supply fast 3.6 70.0 "iactive_ua = 113.6\nipd_na = 1.29\n"
    lassign [pvt_run $runs supply] code text
    list $code [string match {*## Power-down supply current, amb raised*} $text]
} -result {0 0}

test pvt-4.3 {a garbled variant parameter stops the table} -body {
    set runs [file join [synth::case badvariant] spec]
    variant_folder $runs 3.6 70.0 "one" "ipd_na = 26600\n"
    lassign [pvt_run $runs supply] code text
    list $code [string match {*ambpark is not a number*} $text]
} -result {1 1}

synth::done
cleanupTests
