# Noise contributions by block

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval noise_split {
    variable top 5
    variable rss_tol 0.01
}

proc noise_split::measure {dir} {
    variable top
    variable rss_tol
    set pfile [file join $dir noise.params]
    set params [wave::read_params $pfile]
    set zt [wave::param $params zt_ohm $pfile {$v > 0} "must be positive"]

    set cfile [file join $dir noise_contrib.txt]
    set vals [dict create]
    set n 0
    foreach line [split [wave::slurp $cfile] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S.*?)\s*=\s*(\S+)\s*$} $line -> name val]} {
            wave::fail "$cfile line $n: not `name = value`: [string trim $line]"
        }
        dict set vals $name [wave::number $val "$cfile line $n"]
    }
    if {![dict exists $vals onoise_total]} {
        wave::fail "$cfile: no onoise_total"
    }
    set total [dict get $vals onoise_total]

    # the devices: onoise_total_DEV lines whose DEV does not extend another device's name
    set devs {}
    foreach name [dict keys $vals] {
        if {[string match onoise_total_* $name]} {
            lappend devs [string range $name 13 end]
        }
    }
    set whole {}
    foreach d $devs {
        set part 0
        foreach e $devs {
            if {$e ne $d && ([string first "${e}_" $d] == 0 || [string first "$e " $d] == 0)} {
                set part 1
                break
            }
        }
        if {!$part} {lappend whole $d}
    }
    if {[llength $whole] == 0} {
        wave::fail "$cfile: no device contribution (onoise_total_DEV)"
    }

    set sq [dict create]
    set rhigh 0.0
    set all 0.0
    set list {}
    foreach d $whole {
        set v [dict get $vals onoise_total_$d]
        set path [split $d .]
        set i [lsearch -exact $path xdut]
        if {$i >= 0 && $i + 1 < [llength $path]} {
            set block [string range [lindex $path $i+1] 1 end]
            set dev [join [lrange $path $i+2 end-1] _]
        } else {
            set block bench
            set dev $d
        }
        dict set sq $block [expr {([dict exists $sq $block] ? [dict get $sq $block] : 0.0) + $v * $v}]
        if {[lindex $path end] eq "nr1"} {
            set rhigh [expr {$rhigh + $v * $v}]
        }
        set all [expr {$all + $v * $v}]
        lappend list [list $v $block $dev]
    }
    set rss [expr {sqrt($all)}]
    if {$total <= 0 || abs($rss / $total - 1) > $rss_tol} {
        wave::fail "the devices add up to $rss V rms, onoise_total is $total V rms"
    }
    set figs {}
    foreach block [lsort [dict keys $sq]] {
        lappend figs split_${block}_pa [format %.4f [expr {sqrt([dict get $sq $block]) / $zt * 1e12}]]
    }
    lappend figs rhigh_pa [format %.4f [expr {sqrt($rhigh) / $zt * 1e12}]]
    lappend figs rss_pa [format %.4f [expr {$rss / $zt * 1e12}]]
    set k 0
    foreach item [lsort -real -decreasing -index 0 $list] {
        if {[incr k] > $top} break
        lassign $item v block dev
        regsub -all {[^A-Za-z0-9_]} $dev _ dev
        lappend figs dev_${block}_${dev}_pa [format %.4f [expr {$v / $zt * 1e12}]]
    }
    return $figs
}

wave::main noise_split.tcl {noise_split::measure [wave::run_dir $argv]}
