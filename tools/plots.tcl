# Datasheet curves

source [file join [file dirname [file normalize [info script]]] .. meas wave.tcl]

set corners {tt slow fast}
array set label {
    tt   "tt, 3.3 V, 27 C"
    slow "ss, 3.0 V, -20 C, passives wcs"
    fast "ff, 3.6 V, 70 C, passives bcs"
}
array set colour {tt "#1f4e9c" slow "#2a8a3c" fast "#c0392b"}

proc fail {msg} {
    puts stderr "plots: $msg"
    exit 1
}

# A run folder, which must exist
proc run_folder {args} {
    set dir [file join {*}$args]
    if {![file isdirectory $dir]} {
        fail "no run folder $dir"
    }
    return $dir
}

# The figures a run printed, from its log and its post log: a dict name -> value
proc figures {dir} {
    set figs {}
    foreach log {run.log post.log} {
        set file [file join $dir $log]
        if {![file exists $file]} continue
        set fd [open $file r]
        foreach line [split [read $fd] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [regexp $::wave::numre $value]} {
                set value [expr {double($value)}]
                if {[dict exists $figs $name] && [dict get $figs $name] != $value} {
                    fail "$file: $name printed twice with two values"
                }
                dict set figs $name $value
            }
        }
        close $fd
    }
    return $figs
}

proc figure {dir figs name} {
    if {![dict exists $figs $name]} {
        fail "$dir: no figure $name (see its run.log and post.log)"
    }
    return [dict get $figs $name]
}

# One of the run's data files as columns, checked by the measurement scripts' reader
proc columns {dir file} {
    if {[catch {wave::read_table [file join $dir $file] even} cols]} {
        fail $cols
    }
    return $cols
}

# Columns to a data file for gnuplot
proc write_data {file args} {
    set fd [open $file w]
    set n [llength [lindex $args 0]]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach col $args { lappend row [lindex $col $i] }
        puts $fd [join $row " "]
    }
    close $fd
    return $n
}

# One picture, drawn once every run has been read
proc picture {name script} {
    global pictures
    lappend pictures $name $script
}

# gnuplot on one script; the picture must come out
proc draw {name script} {
    global data images
    set gp [file join $data $name.gp]
    set png [file join $images $name.png]
    file delete $png
    set fd [open $gp w]
    puts $fd "set terminal pngcairo size 640,400 font 'DejaVu Sans,10' linewidth 1.5"
    puts $fd "set output '$png'"
    puts $fd "set grid lc rgb '#d0d0d0'"
    puts $fd $script
    close $fd
    if {[catch {exec gnuplot $gp 2>@1} out]} {
        fail "gnuplot on $gp: $out"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }

    # Quantise to 64 colours: the antialiased curves otherwise take up to 60 kB a picture
    if {[catch {exec magick $png -colors 64 PNG8:$png 2>@1} out]} {
        fail "magick on $png: $out"
    }
    puts "plots: wrote $png ([file size $png] bytes)"
}

proc line_style {c} {
    global colour label
    return "with lines lc rgb '$colour($c)' title '$label($c)'"
}

# One picture's runs, read at the global level unless --only leaves the picture out
proc section {name body} {
    global only sections
    lappend sections $name
    if {[llength $only] == 0 || $name in $only} {
        uplevel #0 $body
    }
}

# The first x at which y rises through level, along straight segments; empty when it never does
# The runs of one sweep at one corner: each folder's figures in names, sorted by the first. A
# corner with fewer than 3 runs, or with another count than the first corner read, stops the plots.
proc sweep {folder pattern names countvar} {
    upvar $countvar count
    set points {}
    foreach dir [glob -nocomplain -type d [file join $folder $pattern*]] {
        set figs [figures $dir]
        lappend points [lmap name $names {figure $dir $figs $name}]
    }
    if {[llength $points] < 3} {
        fail "$folder: [llength $points] runs at $pattern, at least 3 expected"
    }
    if {[info exists count] && [llength $points] != $count} {
        fail "$folder: [llength $points] runs at $pattern, $count at tt"
    }
    set count [llength $points]
    return [lsort -real -index 0 $points]
}

proc crossing {xs ys level} {
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        if {$y1 < $level && $y2 >= $level} {
            return [expr {$x1 + ($x2 - $x1) * ($level - $y1) / ($y2 - $y1)}]
        }
    }
    return ""
}

# Arguments
set usage "usage: tclsh tools/plots.tcl RUNS IMAGES ?--data-only? ?--only PICTURE,...?"
if {[llength $argv] < 2} {
    fail $usage
}
lassign $argv runs images
set options [lrange $argv 2 end]
set data_only 0
set only {}
while {[llength $options] > 0} {
    set options [lassign $options option]
    switch -- $option {
        --data-only {
            set data_only 1
        }
        --only {
            if {[llength $options] == 0} {
                fail $usage
            }
            set options [lassign $options names]
            set only [split $names ,]
        }
        default {
            fail $usage
        }
    }
}
set sections {}
set curves [file join $runs curves spec]
set data [file join $runs data]
set pictures {}
file mkdir $data
puts "plots: runs in $runs"

# Transimpedance against Vc
section zt_vc {
    set plot {}
    foreach c $corners {
        set dir [run_folder $curves plot_ztvc $c]
        lassign [columns $dir ztvc.txt] vc zt
        set n [write_data [file join $data ztvc_$c.dat] $vc $zt]
        puts "plots: ztvc $c, $n points, [format %.1f [lindex $zt 0]] to [format %.1f [lindex $zt end]] kOhm"
        lappend plot "'$data/ztvc_$c.dat' using 1:2 [line_style $c]"
    }
    picture zt_vc "
    set xlabel 'Vc (V)'
    set ylabel 'Zt (kOhm)'
    set xrange \[0:3.6\]
    set yrange \[100:800\]
    set key top left
    set arrow from 0,250 to 3.6,250 nohead dt 2 lc rgb '#808080'
    set arrow from 0,500 to 3.6,500 nohead dt 2 lc rgb '#808080'
    plot [join $plot {, }]"
}

# THD against transimpedance, 0.6 Vpp at 1 kHz, with the crossing of least margin
section thd_zt {
    set label(cold) "ff, 3.0 V, -20 C, passives bcs"
    set colour(cold) "#e08a1e"
    set plot {}
    foreach {c folder pattern} {tt thd tt slow thd slow fast thd fast cold thd_cold fast} {
        set points [sweep [file join $runs $folder spec plot_thd] $pattern {zt_kohm thd_pct} thdcount]
        set zt {}
        set thd {}
        foreach p $points {
            lappend zt [lindex $p 0]
            lappend thd [lindex $p 1]
        }
        write_data [file join $data thd_$c.dat] $zt $thd
        puts "plots: thd $c, [llength $points] points, [join [lmap p $points {format %.0f:%.3f {*}$p}] { }] (kOhm:%)"
        lappend plot "'$data/thd_$c.dat' using 1:2 [line_style $c]"
        lappend plot "'$data/thd_$c.dat' using 1:2 with points pt 7 ps 0.6 lc rgb '$colour($c)' notitle"
    }
    picture thd_zt "
    set xlabel 'Zt (kOhm)'
    set ylabel 'THD (%)'
    set xrange \[225:575\]
    set yrange \[0:*\]
    set key top left
    plot [join $plot {, }]"
}

# Input noise density at 500 kOhm
section noise_density {
    set plot {}
    foreach c $corners {
        set dir [run_folder $curves plot_noise $c]
        lassign [columns $dir noise.txt] f in
        set n [write_data [file join $data noise_$c.dat] $f $in]
        puts "plots: noise $c, $n points, [format %.0f [lindex $in 0]] fA/rtHz at [lindex $f 0] Hz"
        lappend plot "'$data/noise_$c.dat' using 1:2 [line_style $c]"
    }
    picture noise_density "
    set logscale xy
    set format x '10^{%L}'
    set xlabel 'frequency (Hz)'
    set ylabel 'input current noise (fA/rtHz)'
    set xrange \[0.5:1e5\]
    set key top right
    plot [join $plot {, }]"
}

# Wake transient at 500 kOhm, 1 uA
section wake {
    set plot {}
    foreach c $corners {
        set dir [run_folder $curves plot_wake $c]
        lassign [columns $dir wake.txt] t v
        set params [wave::read_params [file join $dir wake.params]]
        set t0 [wave::param $params t0 $dir/wake.params]
        set vf [wave::param $params v_final $dir/wake.params]
        set tus [lmap x $t {expr {($x - $t0) * 1e6}}]
        set dv [lmap x $v {expr {$x - $vf}}]
        set figs [figures $dir]
        set n [write_data [file join $data wake_$c.dat] $tus $dv]
        puts "plots: wake $c, $n points, t_us [figure $dir $figs t_us]"
        lappend plot "'$data/wake_$c.dat' using 1:2 [line_style $c]"
    }
    picture wake "
    set xlabel 'time from pd falling (us)'
    set ylabel 'vout - final value (V)'
    set xrange \[-5:40\]
    set key bottom right
    set arrow from 20,graph 0 to 20,graph 1 nohead dt 2 lc rgb '#808080'
    plot [join $plot {, }]"
}

# Loop gain and phase at 250 kOhm
section loop_gain {
    set gain {}
    set phase {}
    foreach c $corners {
        set dir [run_folder $curves plot_loop $c]
        lassign [columns $dir loop.txt] f tdb - tph
        set figs [figures $dir]
        set n [write_data [file join $data loop_$c.dat] $f $tdb $tph]
        puts "plots: loop $c, $n points, pm_deg [figure $dir $figs pm_deg] at [figure $dir $figs fc_khz] kHz"
        lappend gain "'$data/loop_$c.dat' using 1:2 [line_style $c]"
        lappend phase "'$data/loop_$c.dat' using 1:3 with lines lc rgb '$colour($c)' notitle"
    }
    picture loop_gain "
    set multiplot layout 2,1
    set logscale x
    set format x '10^{%L}'
    set xrange \[100:1e8\]
    set lmargin 10
    set ylabel 'loop gain (dB)'
    set key top right
    set arrow from 100,0 to 1e8,0 nohead dt 2 lc rgb '#808080'
    plot [join $gain {, }]
    unset arrow
    set xlabel 'frequency (Hz)'
    set ylabel 'phase (deg)'
    plot [join $phase {, }]
    unset multiplot"
}

# THD against output amplitude at 500 kOhm, 1 kHz, with the 1 % line. The amplitude is the set one,
# the photocurrent's peak-to-peak times 500 kOhm: the swing measured on vout stops growing where
# the output clips, and a curve against it turns vertical there.
section thd_amplitude {
    set ampruns [run_folder $runs thdamp spec plot_thdamp]
    set plot {}
    foreach c $corners {
        set points [sweep $ampruns $c {vpp_set_v thd_pct vpp_v} ampcount]
        set vpp [lmap p $points {lindex $p 0}]
        set thd [lmap p $points {lindex $p 1}]
        set swing [lmap p $points {lindex $p 2}]
        write_data [file join $data thdamp_$c.dat] $vpp $thd $swing

        # Say where the curve reaches 1 %, by the set amplitude and by the measured swing
        set at [crossing $vpp $thd 1.0]
        if {$at ne ""} {
            set reach [format "1 %% at %.3f Vpp set, %.3f Vpp measured" $at [crossing $swing $thd 1.0]]
        } elseif {[lindex $thd 0] >= 1.0} {
            set reach [format "over 1 %% from %.3f Vpp set" [lindex $vpp 0]]
        } else {
            set reach [format "under 1 %% to %.3f Vpp set" [lindex $vpp end]]
        }
        puts "plots: thdamp $c, [llength $points] points, [join [lmap p $points {format %.3f:%.3f:%.3f {*}$p}] { }] (Vpp set:%:Vpp measured), $reach"
        lappend plot "'$data/thdamp_$c.dat' using 1:2 [line_style $c]"
        lappend plot "'$data/thdamp_$c.dat' using 1:2 with points pt 7 ps 0.6 lc rgb '$colour($c)' notitle"
    }
    picture thd_amplitude "
    set logscale y
    set format y '%g'
    set xlabel 'output amplitude, photocurrent p-p x 500 kOhm (Vpp)'
    set ylabel 'THD (%)'
    set xrange \[0.2:1.3\]
    set yrange \[0.05:20\]
    set key top left
    set arrow from 0.2,1 to 1.3,1 nohead dt 2 lc rgb '#808080'
    plot [join $plot {, }]"
}

# Servo acquisition at 500 kOhm, tt, one curve an ambient
section alc_acquisition {
    set acqruns [run_folder $runs acquire spec plot_acquire]
    set found {}
    foreach dir [glob -nocomplain -type d [file join $acqruns tt*]] {
        set figs [figures $dir]
        lappend found [list [figure $dir $figs iamb_ua] $dir [figure $dir $figs acquire_us]]
    }
    if {[llength $found] < 2} {
        fail "$acqruns: [llength $found] runs at tt, at least 2 expected"
    }
    set found [lsort -real -index 0 $found]
    set shades {"#1f4e9c" "#2a8a3c" "#c0392b" "#e08a1e"}
    set plot {}
    set i 0
    foreach entry $found {
        lassign $entry iamb dir settled
        if {$i > 0 && $iamb == [lindex $found [expr {$i - 1}] 0]} {
            fail "$acqruns: two runs at $iamb uA"
        }
        set cols [columns $dir acquire.txt]
        if {[llength $cols] != 4} {
            fail "$dir/acquire.txt: [llength $cols] columns, expected time, vout, time, vout - vcm"
        }
        lassign $cols t - - pedestal
        set params [wave::read_params [file join $dir acquire.params]]
        set t0 [wave::param $params t0 $dir/acquire.params]
        set tus [lmap x $t {expr {($x - $t0) * 1e6}}]
        set mv [lmap x $pedestal {expr {$x * 1e3}}]
        set name [format acq_%gua $iamb]
        set n [write_data [file join $data $name.dat] $tus $mv]
        puts "plots: acquire [format %g $iamb] uA, $n points, acquire_us $settled"
        set shade [lindex $shades [expr {$i % [llength $shades]}]]
        lappend plot "'$data/$name.dat' using 1:2 with lines lc rgb '$shade' title '[format %g $iamb] uA ambient'"
        incr i
    }
    picture alc_acquisition "
    set xlabel 'time from amb rising (us)'
    set ylabel 'vout - vcm (mV)'
    set xrange \[-5:100\]
    set key bottom right
    set arrow from 50,graph 0 to 50,graph 1 nohead dt 2 lc rgb '#808080'
    plot [join $plot {, }]"
}

foreach name $only {
    if {$name ni $sections} {
        fail "no picture $name; the pictures are [join $sections {, }]"
    }
}

# Draw
if {$data_only} {
    puts "plots: [expr {[llength $pictures] / 2}] pictures read, none drawn (--data-only)"
    exit 0
}
if {[catch {exec gnuplot --version} version]} {
    fail "gnuplot is missing (make plot-tools): $version"
}
if {[catch {exec magick -version} out]} {
    fail "magick is missing (make plot-tools): $out"
}
puts "plots: $version"
file mkdir $images
foreach {name script} $pictures {
    draw $name $script
}
