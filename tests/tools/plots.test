# Datasheet curve tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    tests cases synth.tcl]
synth::begin plots

# A whole set of runs as make plot-runs leaves them, three points in each curve
proc runs_folder {name} {
    set runs [synth::case $name]
    foreach c {tt slow fast} {
        set dir [file join $runs curves spec plot_ztvc $c]
        file mkdir $dir
        synth::write_table [file join $dir ztvc.txt] {0 1.5 3.0} {185.0 420.0 650.0}

        set dir [file join $runs curves spec plot_noise $c]
        file mkdir $dir
        write_pairs [file join $dir noise.txt] {{0.5 13000 6500} {1000 370 185} {1e5 450 20}}

        set dir [file join $runs curves spec plot_wake $c]
        file mkdir $dir
        synth::write_table [file join $dir wake.txt] {19e-6 25e-6 60e-6} {3.0 2.45 2.5}
        synth::write_params [file join $dir wake.params] {t0 20e-6 v_final 2.5}
        synth::write_text [file join $dir post.log] "t_us = 12.5\n"

        set dir [file join $runs curves spec plot_loop $c]
        file mkdir $dir
        write_pairs [file join $dir loop.txt] {{100 69.0 -15.0} {5e5 0.0 -103.0} {1e8 -45.0 -300.0}}
        synth::write_text [file join $dir run.log] "pm_deg = 77.0\nfc_khz = 500.0\n"
    }
    foreach {folder pattern} {thd tt thd slow thd fast thd_cold fast_temp_-20.0_vdd_3.0} {
        foreach {zt thd} {450 0.30 250 0.10 350 0.20} {
            thd_run $runs $folder $pattern $zt $thd
        }
    }
    amplitude_runs $runs
    acquire_runs $runs
    return $runs
}

# The amplitude runs alone, as make thd-amp leaves them: the measured swing a little under the set
proc amplitude_runs {runs} {
    foreach c {tt slow fast} {
        foreach {vpp swing thd} {0.9 0.888 1.4 0.3 0.296 0.1 0.6 0.592 0.6} {
            amplitude_run $runs $c $vpp $swing $thd
        }
    }
    return $runs
}

# One amplitude run: vpp_set_v and vpp_v in its log, thd_pct in its post log
proc amplitude_run {runs c vpp swing thd} {
    set dir [file join $runs thdamp spec plot_thdamp ${c}_vpp_$vpp]
    file mkdir $dir
    synth::write_text [file join $dir run.log] "zt_kohm = 500.0\nvpp_set_v = $vpp\nvpp_v = $swing\n"
    synth::write_text [file join $dir post.log] "thd_pct = $thd\n"
    return $dir
}

# The acquisition runs alone, as make acquire-plot leaves them: amb rises at 40 us, vcm at 3.0 V
proc acquire_runs {runs} {
    foreach {iamb folder} {20 2e-05 1 1e-06 5 5e-06} {
        set dir [file join $runs acquire spec plot_acquire tt_iamb_$folder]
        file mkdir $dir
        write_pairs [file join $dir acquire.txt] {
            {39e-6 1.65 -1.35} {40e-6 1.70 -1.30} {60e-6 2.80 -0.20} {140e-6 2.909 -0.091}
        }
        synth::write_params [file join $dir acquire.params] {t0 40e-6 v_final 2.909}
        synth::write_text [file join $dir run.log] "iamb_ua = $iamb\npedestal_mv = -91\n"
        synth::write_text [file join $dir post.log] "acquire_us = 35.0\n"
    }
    return $runs
}

# One THD run: zt_kohm in its log, thd_pct in its post log
proc thd_run {runs folder pattern zt thd} {
    set dir [file join $runs $folder spec plot_thd ${pattern}_zt_${zt}000.0]
    file mkdir $dir
    synth::write_text [file join $dir run.log] "zt_kohm = $zt\n"
    synth::write_text [file join $dir post.log] "thd_pct = $thd\n"
    return $dir
}

# A file of wrdata pairs: each row {x a b} becomes "x a x b"
proc write_pairs {file rows} {
    set fd [open $file w]
    foreach row $rows {
        lassign $row x a b
        puts $fd [format " %.8e  %.8e  %.8e  %.8e " $x $a $x $b]
    }
    close $fd
}

# Run the tool on the data alone; returns {exit code, output}
proc plots_run {runs args} {
    set tool [file join $synth::root tools plots.tcl]
    set fd [open |[list [info nameofexecutable] $tool $runs [file join $runs img] --data-only {*}$args 2>@1] r]
    set text [read $fd]
    set code 0
    if {[catch {close $fd} msg opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    return [list $code $text]
}

# The rows of one data file, each number as %.4g
proc data_rows {runs name} {
    set fd [open [file join $runs data $name.dat]]
    set rows {}
    foreach line [split [string trim [read $fd]] \n] {
        lappend rows [lmap x $line {format %.4g $x}]
    }
    close $fd
    return $rows
}

test plots-1.1 {wake: time from t0 in us, vout less its final value} -body {
    set runs [runs_folder wake]
    lassign [plots_run $runs] code text
    list $code [data_rows $runs wake_slow]
} -result {0 {{-1 0.5} {5 -0.05} {40 0}}}

test plots-1.2 {thd: points in order of Zt whatever the folder order, for each curve} -body {
    set runs [runs_folder thd]
    lassign [plots_run $runs] code text
    list $code [data_rows $runs thd_fast] [data_rows $runs thd_cold]
} -result {0 {{250 0.1} {350 0.2} {450 0.3}} {{250 0.1} {350 0.2} {450 0.3}}}

test plots-1.3 {loop: gain and phase from their own columns; noise: the input density} -body {
    set runs [runs_folder loop]
    lassign [plots_run $runs] code text
    list $code [data_rows $runs loop_tt] [data_rows $runs noise_tt]
} -result {0 {{100 69 -15} {5e+05 0 -103} {1e+08 -45 -300}} {{0.5 1.3e+04} {1000 370} {1e+05 450}}}

test plots-1.4 {ztvc: Vc and Zt as written; every picture read} -body {
    set runs [runs_folder ztvc]
    lassign [plots_run $runs] code text
    list $code [data_rows $runs ztvc_fast] [string match {*7 pictures read, none drawn*} $text]
} -result {0 {{0 185} {1.5 420} {3 650}} 1}

test plots-1.5 {thd against amplitude: set amplitude, THD and measured swing in order, and the 1 % crossing} -body {
    set runs [runs_folder amplitude]
    lassign [plots_run $runs] code text
    list $code [data_rows $runs thdamp_slow] \
        [regexp {thdamp slow, 3 points, [^\n]*, 1 % at 0.750 Vpp set, 0.740 Vpp measured} $text]
} -result {0 {{0.3 0.1 0.296} {0.6 0.6 0.592} {0.9 1.4 0.888}} 1}

test plots-1.6 {thd against amplitude: a curve over 1 % from its first point, and one under it throughout} -body {
    set runs [synth::case bounds]
    amplitude_runs $runs
    foreach {vpp swing} {0.9 0.888 0.3 0.296 0.6 0.592} {
        amplitude_run $runs tt $vpp $swing 1.2
        amplitude_run $runs fast $vpp $swing 0.2
    }
    lassign [plots_run $runs --only thd_amplitude] code text
    list $code [regexp {thdamp tt, [^\n]*, over 1 % from 0.300 Vpp set} $text] \
        [regexp {thdamp fast, [^\n]*, under 1 % to 0.900 Vpp set} $text]
} -result {0 1 1}

test plots-1.7 {acquisition: time from amb's rise in us against vout - vcm in mV, one file an ambient} -body {
    set runs [runs_folder acquire]
    lassign [plots_run $runs] code text
    list $code [data_rows $runs acq_5ua] [lsort [glob -tails -directory [file join $runs data] acq_*]]
} -result {0 {{-1 -1350} {0 -1300} {20 -200} {100 -91}} {acq_1ua.dat acq_20ua.dat acq_5ua.dat}}

test plots-1.8 {--only reads the runs of the pictures named and no other} -body {
    set runs [synth::case only]
    amplitude_runs $runs
    acquire_runs $runs
    lassign [plots_run $runs --only thd_amplitude,alc_acquisition] code text
    list $code [string match {*2 pictures read, none drawn*} $text] \
        [file exists [file join $runs data thdamp_tt.dat]] [file exists [file join $runs data acq_20ua.dat]]
} -result {0 1 1 1}

test plots-2.1 {a THD run without thd_pct stops the plots} -body {
    set runs [runs_folder no_thd]
    set dir [thd_run $runs thd slow 300 0.15]
    file delete [file join $dir post.log]
    lassign [plots_run $runs] code text
    list $code [string match {*no figure thd_pct*} $text]
} -result {1 1}

test plots-2.2 {a garbled data file stops the plots} -body {
    set runs [runs_folder garbled]
    synth::write_text [file join $runs curves spec plot_ztvc tt ztvc.txt] " 0.0 185.0\n 1.5 4.2.0\n"
    lassign [plots_run $runs] code text
    list $code [string match {*not a number*} $text]
} -result {1 1}

test plots-2.3 {a missing corner stops the plots} -body {
    set runs [runs_folder missing]
    file delete -force [file join $runs curves spec plot_noise slow]
    lassign [plots_run $runs] code text
    list $code [string match {*no run folder*plot_noise*slow*} $text]
} -result {1 1}

test plots-2.4 {a curve with fewer THD runs than tt's stops the plots} -body {
    set runs [runs_folder count]
    thd_run $runs thd tt 500 0.17
    lassign [plots_run $runs] code text
    list $code [string match {*runs at slow, 4 at tt*} $text]
} -result {1 1}

test plots-2.5 {a figure printed twice with two values stops the plots} -body {
    set runs [runs_folder twice]
    synth::write_text [file join $runs curves spec plot_loop fast run.log] \
        "pm_deg = 74.0\npm_deg = 12\nfc_khz = 780\n"
    lassign [plots_run $runs] code text
    list $code [string match {*pm_deg printed twice*} $text]
} -result {1 1}

test plots-2.6 {an empty wake record stops the plots} -body {
    set runs [runs_folder empty]
    synth::write_text [file join $runs curves spec plot_wake fast wake.txt] ""
    lassign [plots_run $runs] code text
    list $code [string match {*wake.txt: empty*} $text]
} -result {1 1}

test plots-2.7 {an amplitude run without its measured swing stops the plots} -body {
    set runs [synth::case no_swing]
    amplitude_runs $runs
    set dir [amplitude_run $runs fast 1.2 0 2.5]
    synth::write_text [file join $dir run.log] "zt_kohm = 500.0\nvpp_set_v = 1.2\n"
    lassign [plots_run $runs --only thd_amplitude] code text
    list $code [string match {*no figure vpp_v*} $text]
} -result {1 1}

test plots-2.8 {a corner with fewer amplitude runs than tt's stops the plots} -body {
    set runs [synth::case amplitude_count]
    amplitude_runs $runs
    amplitude_run $runs tt 1.2 1.18 2.5
    lassign [plots_run $runs --only thd_amplitude] code text
    list $code [string match {*runs at slow, 4 at tt*} $text]
} -result {1 1}

test plots-2.9 {an acquisition record without its vout - vcm column stops the plots} -body {
    set runs [synth::case acquire_columns]
    acquire_runs $runs
    synth::write_table [file join $runs acquire spec plot_acquire tt_iamb_5e-06 acquire.txt] \
        {39e-6 40e-6 60e-6} {1.65 1.70 2.80}
    lassign [plots_run $runs --only alc_acquisition] code text
    list $code [string match {*acquire.txt: 2 columns, expected time, vout, time, vout - vcm*} $text]
} -result {1 1}

test plots-2.10 {a garbled acquisition record, or one without its settling time, stops the plots} -body {
    set runs [synth::case acquire_garbled]
    acquire_runs $runs
    set dir [file join $runs acquire spec plot_acquire tt_iamb_1e-06]
    synth::write_text [file join $dir acquire.txt] " 3.9e-05 1.65 3.9e-05 -1.3.5\n"
    lassign [plots_run $runs --only alc_acquisition] garbled text1
    acquire_runs $runs
    file delete [file join $dir post.log]
    lassign [plots_run $runs --only alc_acquisition] unsettled text2
    list $garbled [string match {*not a number*} $text1] $unsettled [string match {*no figure acquire_us*} $text2]
} -result {1 1 1 1}

test plots-2.11 {missing acquisition runs, or a picture that does not exist, stop the plots} -body {
    set runs [synth::case acquire_missing]
    amplitude_runs $runs
    lassign [plots_run $runs --only alc_acquisition] missing text1
    lassign [plots_run $runs --only thd_amplitude,thd_amp] unknown text2
    list $missing [string match {*no run folder*plot_acquire*} $text1] \
        $unknown [string match {*no picture thd_amp;*} $text2]
} -result {1 1 1 1}

synth::done
cleanupTests
