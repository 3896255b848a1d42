# Command bench of the Verilog-A model

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

namespace eval mbench {
    variable root [pwd]
    variable ipd_lo 0.2e-6
    variable ipd_hi 0.8e-6
    variable ipd_ac 0.5e-6
    variable levels {0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6}   ;# V, vout under vcm
    variable forced_step 0.05      ;# V, Vc step of the forced sweeps
    variable osdi build/model/dalvane.osdi
    variable return_node xdut.vcmt ;# the node that the tap's lower resistor returns to (vcmb's output)
}

proc mbench::say {msg} {
    puts stderr "model: $msg"
}

proc mbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        wave::fail "$name is not set: run the bench from signoff"
    }
    return $::env($name)
}

# A node inside a leaf: the extraction is flat (xvcr_t), a schematic netlist is not (xvcr.t).
proc mbench::node {flat block name} {
    if {$flat} {
        return "xdut.x${block}_$name"
    }
    return "xdut.x${block}.$name"
}

# The nodesets of the benches and the parameters they use, with names for this netlist; forced
# nodes left out.
proc mbench::nodesets {flat {drop {}}} {
    variable root
    set text [wave::slurp [file join $root benches lib nodeset.spice]]
    set text [regsub -all {\n\+} $text " "]
    set params {}
    set out {}
    foreach line [split $text \n] {
        if {[string match .param* $line]} {
            append params "$line\n"
            continue
        }
        if {![string match .nodeset* $line]} continue
        foreach item [regexp -all -inline {v\([^)]+\)=(?:\{[^\}]*\}|\S+)} $line] {
            regexp {v\(([^)]+)\)} $item -> name
            if {$name in $drop} continue
            if {$flat} {
                set item [regsub {xdut\.(x[a-z0-9]+)\.} $item {xdut.\1_}]
            }
            lappend out $item
        }
    }
    return "$params.nodeset [join $out { }]\n"
}

# Run one deck in the run folder; any ngspice error voids the run.
proc mbench::spice {dir name deck} {
    set file [file join $dir $name.sp]
    wave::spill $file $deck
    say "running $name.sp"
    set log [file join $dir $name.log]
    set failed [catch {exec ngspice -b $file >& $log} msg]
    set text [wave::slurp $log]
    if {$failed} {
        wave::fail "$name.sp: ngspice stopped ($msg); see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|singular matrix|no convergence} $line]} {
            wave::fail "$name.sp: $line; see $log"
        }
    }
    return $text
}

# Front of a transistor deck, with the unit probe.
proc mbench::front {title flat} {
    variable root
    set out "* $title\n"
    append out ".include [mbench::env SIGNOFF_HEADER]\n"
    append out ".include [mbench::env SIGNOFF_NETLIST]\n"
    append out "xdut vdd 0 iin vout vcm vc pd amb dalvane\n"
    append out "vambs ambs 0 0\n"
    append out "vun vdd dun 0\n"
    append out "xun dun xdut.vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1\n"
    return $out
}

# Front of a deck of DC points in the bench set-up, up to its control block.
proc mbench::points_deck {title flat} {
    variable root
    variable ipd_lo
    set out [front $title $flat]
    append out [setup]
    append out [nodesets $flat]
    append out "ipd vk iin dc $ipd_lo ac 1\nvpds pds 0 0\n"
    append out ".control\nset wr_singlescale\nset wr_vecnames\n"
    return $out
}

# Point readings into point.txt.
proc mbench::point_ctl {} {
    variable root
    return ".include $root/benches/lib/point.ctl
.control
echo \"vdd = \$vddv\" > point.txt
echo \"iunitd = \$iunitd\" >> point.txt
echo \"ratio = \$ratio\" >> point.txt
echo \"rsample = \$rsample\" >> point.txt
echo \"temp = \$tc\" >> point.txt
.endc
"
}

# The bench set-up
proc mbench::setup {} {
    variable root
    return ".include $root/benches/lib/setup.spice\n"
}

# A DC point reached by a sweep of Vc from zero; one line of readings into FILE.
proc mbench::reach {vc ipd file reads} {
    set step [expr {$vc / 20.0}]
    set stop [expr {$vc + $step / 1000.0}]
    set out "destroy all\nalter ipd dc = $ipd\ndc vcs 0 $stop $step\nlet e = length(v(vout)) - 1\n"
    set fields {}
    set k 0
    foreach expr $reads {
        append out "let r$k = ($expr)\[e\]\n"
        lappend fields "\$&r$k"
        incr k
    }
    append out "echo \"$ipd [join $fields { }]\" >> $file\n"
    return $out
}

proc mbench::measure {} {
    variable root
    variable ipd_lo
    variable ipd_hi
    variable ipd_ac
    variable levels
    variable forced_step
    variable osdi
    variable return_node

    set dir [mbench::env SIGNOFF_DIR]
    set vdd [mbench::env SIGNOFF_VDD]
    mbench::env SIGNOFF_HEADER
    set netlist [mbench::env SIGNOFF_NETLIST]
    set osdi_path [file normalize [file join $root $osdi]]
    if {![file isfile $osdi_path]} {
        wave::fail "$osdi_path: missing; build it with `make model`"
    }
    set flat [expr {![regexp -line {^\.subckt\s+vcr\y} [wave::slurp $netlist]]}]
    set tnode [node $flat vcr t]
    set snode [node $flat vcr s]
    set g1node [node $flat vcr g1]
    set rdy xdut.rdy
    set vcm [expr {$vdd - 0.3}]
    set vstop [expr {$vdd + 0.01}]
    set dipd [expr {$ipd_hi - $ipd_lo}]
    cd $dir

    # ngspice init: the kit's compact models
    set fd [open [file join $dir .spiceinit] w]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    foreach line [split [wave::slurp [file join $root tools spiceinit]] \n] {
        puts $fd [string map [list {$PDK_ROOT} $pdk] $line]
    }
    close $fd
    file delete -force {*}[glob -nocomplain -directory $dir *.txt]

    # transistors: Vc swept at two photocurrents
    set deck [front "Model bench: Vc sweep of the front end" $flat]
    append deck [setup]
    append deck [nodesets $flat]
    append deck "ipd vk iin dc $ipd_lo ac 1\nvpds pds 0 0\n"
    append deck [point_ctl]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    foreach ipd [list $ipd_lo $ipd_hi] tag {lo hi} {
        append deck "destroy all\nalter ipd dc = $ipd\ndc vcs 0 $vstop 0.1\n"
        append deck "let iu = i(vun)\nlet isd = -i(vsup) - iu\nlet reg = v(iin) - v(vcm)\n"
        append deck "wrdata sweep_$tag.txt v(vout) iu isd v($rdy) reg\n"
    }
    append deck ".endc\n.end\n"
    spice $dir loop_sweep $deck

    set point [wave::read_params point.txt]
    set refused {}
    foreach tag {lo hi} {
        lassign [mfit::read_sweep sweep_$tag.txt 6] vc($tag) vout($tag) iu isd rd reg
        lappend refused {*}[mfit::guards "the Vc sweep at Ipd $tag" $point $iu $isd $rd $reg]
    }
    if {abs([lindex $vc(lo) end] - $vdd) > 1e-3 || [llength $vc(lo)] != [llength $vc(hi)]} {
        lappend refused "guard sweep: the Vc sweep ended at [lindex $vc(lo) end] V, not at VDD ($vdd V): no figure"
    }
    report_guards $refused
    set zt_sweep [mfit::zt_chord $vout(lo) $vout(hi) $dipd]
    set brackets [mfit::brackets $vc(lo) $zt_sweep $mfit::targets]

    # transistors: search each Vc until Zt lies within 0.5 % of its target
    set reads [list v(vcs) v(vout) i(vun) "-i(vsup) - i(vun)" v($rdy) "v(iin) - v(vcm)"]
    set vcs [lmap b $brackets t $mfit::targets {mfit::next_vc $b $t}]
    for {set step 1} {1} {incr step} {
        set deck [points_deck "Model bench: Vc search, step $step" $flat]
        foreach v $vcs {
            foreach ipd [list $ipd_lo $ipd_hi] {
                append deck [reach $v $ipd search_$step.txt $reads]
            }
        }
        append deck ".endc\n.end\n"
        spice $dir search_$step $deck
        lassign [mfit::read_sweep search_$step.txt 7 6] si svc svout siu sisd srd sreg
        report_guards [mfit::guards "the Vc search" $point $siu $sisd $srd $sreg]
        set done 1
        set next {}
        set status {}
        foreach {a b} $svout v $vcs target $mfit::targets bracket $brackets {
            set z [expr {($a - $b) / $dipd}]
            lappend status [format "%.4g kOhm at %.4f V" [expr {$z / 1e3}] $v]
            if {abs($z / $target - 1) > $mfit::search_tol} {
                set done 0
                set bracket [mfit::narrow $bracket $v $z $target]
                set v [mfit::next_vc $bracket $target]
            }
            lappend next $v $bracket
        }
        say "search step $step: [join $status {, }]"
        if {$done} break
        if {$step >= $mfit::search_steps} {
            report_guards [list "guard search: Zt is not within 0.5 % of 250, 375 and 500 kOhm\
                after $step steps ([join $status {, }]): no figure"]
        }
        set vcs {}
        set brackets {}
        foreach {v b} $next { lappend vcs $v; lappend brackets $b }
    }
    set vc500 [lindex $vcs end]
    say "Vc for 250, 375 and 500 kOhm: [join [lmap x $vcs {format %.5f $x}] {, }] V"

    # transistors: Zt at the three Vc and at VDD, and the pole at 500 kOhm
    set compared [concat $vcs $vdd]
    set deck [points_deck "Model bench: the front end at the compared Vc" $flat]
    foreach v $compared {
        foreach ipd [list $ipd_lo $ipd_hi] {
            append deck [reach $v $ipd points.txt $reads]
        }
    }
    append deck [reach $vc500 $ipd_ac acpoint.txt $reads]
    append deck "alter vcs dc = $vc500\nac dec 20 100 10meg\nlet zm = mag(v(vout))\nwrdata ac.txt zm\n"
    append deck ".endc\n.end\n"
    spice $dir loop_points $deck

    lassign [mfit::read_sweep points.txt 7 8] pi pvc pvout piu pisd prdy preg
    lassign [mfit::read_sweep acpoint.txt 7 1] ai avc avout aiu aisd ardy areg
    set refused [mfit::guards "the points at the compared Vc" $point $piu $pisd $prdy $preg]
    lappend refused {*}[mfit::guards "the AC point" $point $aiu $aisd $ardy $areg]
    foreach got [concat $pvc $avc] want [concat {*}[lmap v $compared {list $v $v}] $vc500] {
        if {abs($got - $want) > 1e-4} {
            lappend refused "guard sweep: a sweep ended at Vc $got V, not at $want V: no figure"
            break
        }
    }
    report_guards $refused
    set zt_tr {}
    foreach {a b} $pvout {lappend zt_tr [expr {($a - $b) / $dipd}]}
    lassign [mfit::read_sweep ac.txt 2 10] freq mag
    set fp [mfit::pole $freq $mag]
    set zt_ac [lindex $mag 0]
    set iactive [lindex $aisd 0]

    # linear resistor driven in place: iin and vcm at VCM, vout forced
    set deck [front "Model bench: the linear resistor driven in place" $flat]
    append deck "vsup vsup 0 {vdd}\nrsup vsup vdd 1\n"
    append deck "vcmf vcm 0 {vdd - 0.3}\nvif iin 0 {vdd - 0.3}\nvof vout 0 {vdd - 0.4}\n"
    append deck "vcs vcs 0 0\nrvc vcs vc 10k\nvpds pd 0 0\nramb ambs amb 1k\n"
    append deck "btemp tnode 0 v = temper\nrtemp tnode 0 1meg\n"
    append deck ".include $root/benches/lib/rsample.spice\n"
    append deck [nodesets $flat {vout iin}]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    set k 0
    foreach level $levels {
        append deck "destroy all\nalter vof dc = [expr {$vcm - $level}]\ndc vcs 0 $vstop $forced_step\n"
        append deck "let vsg = v(iin) - v(vc)\nlet vp = v(iin) - v($tnode)\nlet ip = -i(vif)\n"
        append deck "let vrep = v(iin) - v($snode)\nlet e1 = v($snode) - v($g1node)\n"
        append deck "let vtap = v($tnode) - v(vout)\nlet vret = v($return_node) - v($tnode)\n"
        append deck "let iu = i(vun)\nwrdata forced_$k.txt vsg vp ip vrep e1 vtap vret iu v($rdy)\n"
        incr k
    }
    append deck ".endc\n.end\n"
    spice $dir forced $deck

    set refused {}
    foreach name {vsg vp ip vrep e1 vtap vret} {set $name {}}
    set k 0
    foreach level $levels {
        lassign [mfit::read_sweep forced_$k.txt 10 10] fvc a b c d e f g fiu frd
        lappend refused {*}[mfit::guards "the forced sweep $level V under vcm" $point $fiu {} $frd {}]
        if {abs([lindex $fvc end] - $vdd) > 1e-3} {
            lappend refused "guard sweep: the forced sweep $level V under vcm ended at\
                [lindex $fvc end] V, not at VDD: no figure"
        }
        lappend vsg {*}$a
        lappend vp {*}$b
        lappend ip {*}$c
        lappend vrep {*}$d
        lappend e1 {*}$e
        lappend vtap {*}$f
        lappend vret {*}$g
        incr k
    }
    report_guards $refused

    # fit: the replica's share and bias, then the pair, the tap and the loop
    set temp [dict get $point temp]
    set kappa [mfit::kappa $vp $vrep]
    set e1_zero [mfit::e1_zero $vp $e1]
    set ut [expr {$mfit::boltzmann_q * ($temp + 273.15)}]
    set fit [mfit::pair_fit $vsg $vp $ip [dict create e1 $e1_zero kappa $kappa ut $ut]]
    if {![dict get $fit converged]} {
        say "the pair fit stopped at its limit of [dict get $fit steps] steps"
    }
    lassign [mfit::tap_fit $vtap $ip $vret] ra rb
    set cf [expr {1.0 / (2.0 * acos(-1) * $fp * $zt_ac)}]
    say [format "fit: K %.4g A/V^2, |Vtp| %.4g V, n %.4g, theta %.4g /V, nsub %.4g, delta %.4g V,\
        kappa %.4g, ra %.4g Ohm, rb %.4g Ohm, pole %.4g Hz, cf %.4g F" \
        [dict get $fit k] [dict get $fit vtp] [dict get $fit n] [dict get $fit theta] \
        [dict get $fit nsub] [dict get $fit delta] $kappa $ra $rb $fp $cf]

    set params {}
    foreach key {k vtp n theta nsub delta kappa} {
        lappend params $key [dict get $fit $key]
    }
    lappend params ra $ra rb $rb cf $cf iactive $iactive cpd 0 idark 0
    set text [format "# Model parameters at %s (%s, %g V, %g C), written by the command bench model\
        (meas/model.tcl)\n" [mbench::env SIGNOFF_CORNER] [mbench::env SIGNOFF_PROCESS] $vdd $temp]
    foreach {key val} $params {append text "$key = $val\n"}
    wave::spill model.params $text

    # model at the same points
    set card ".model dalmod dalvane"
    foreach {key val} $params {append card "\n+ $key=$val"}
    set deck "* Model bench: the Verilog-A model\n"
    append deck ".include [mbench::env SIGNOFF_HEADER]\n"
    append deck [setup]
    append deck "$card\nndut vdd 0 iin vout vcm vc pd amb dalmod\nvambs ambs 0 0\n"
    append deck "ipd vk iin dc $ipd_lo ac 1\nvpds pds 0 0\n"
    append deck ".control\npre_osdi $osdi_path\nset wr_singlescale\nset wr_vecnames\n"
    foreach v $compared {
        foreach ipd [list $ipd_lo $ipd_hi] {
            append deck [reach $v $ipd model_points.txt {v(vcs) v(vout)}]
        }
    }
    append deck [reach $vc500 $ipd_ac model_acpoint.txt {v(vcs) v(vout)}]
    append deck "alter vcs dc = $vc500\nac dec 20 100 10meg\nlet zm = mag(v(vout))\nwrdata model_ac.txt zm\n"
    foreach ipd [list $ipd_lo $ipd_hi] tag {lo hi} {
        append deck "destroy all\nalter ipd dc = $ipd\ndc vcs 0 $vstop 0.1\nwrdata model_sweep_$tag.txt v(vout)\n"
    }
    append deck ".endc\n.end\n"
    spice $dir model $deck

    lassign [mfit::read_sweep model_points.txt 3 8] mi mvc mvout
    foreach got $mvc want [concat {*}[lmap v $compared {list $v $v}]] {
        if {abs($got - $want) > 1e-4} {
            wave::fail "the model's sweep ended at Vc $got V, not at $want V"
        }
    }
    set zt_model {}
    foreach {a b} $mvout {lappend zt_model [expr {($a - $b) / $dipd}]}
    lassign [mfit::read_sweep model_ac.txt 2 10] mfreq mmag
    set fp_model [mfit::pole $mfreq $mmag]
    lassign [mfit::compare $zt_tr $zt_model] worst each

    # tuning curve of both, for the records
    lassign [mfit::read_sweep model_sweep_lo.txt 2] mvc_lo mv_lo
    lassign [mfit::read_sweep model_sweep_hi.txt 2] mvc_hi mv_hi
    set zt_curve [mfit::zt_chord $mv_lo $mv_hi $dipd]
    set fd [open zt_curve.txt w]
    puts $fd "# [mbench::env SIGNOFF_PROCESS] [mbench::env SIGNOFF_VDD] [mbench::env SIGNOFF_TEMP]"
    puts $fd "vc zt_transistors zt_model"
    foreach x $vc(lo) a $zt_sweep b $zt_curve {puts $fd "$x $a $b"}
    close $fd

    # figures
    set out [list \
        isup_ua [format %.5g [expr {$iactive * 1e6}]] \
        iunit_ua [format %.5g [expr {[lindex $aiu 0] * 1e6}]] \
        iunit_design_ua [format %.5g [expr {[dict get $point iunitd] * 1e6}]] \
        rsample_kohm [format %.5g [expr {[dict get $point rsample] / 1e3}]]]
    foreach target {250k 375k 500k vcdd} v $compared a $zt_tr b $zt_model e $each {
        if {$target ne "vcdd"} {
            lappend out vc_${target}_v [format %.5g $v]
        }
        lappend out \
            zt_${target}_transistors_kohm [format %.5g [expr {$a / 1e3}]] \
            zt_${target}_model_kohm [format %.5g [expr {$b / 1e3}]] \
            err_${target}_pct [format %.4g $e]
    }
    lappend out \
        k_ua_v2 [format %.5g [expr {[dict get $fit k] * 1e6}]] \
        vtp_v [format %.5g [dict get $fit vtp]] \
        n [format %.5g [dict get $fit n]] \
        theta_per_v [format %.5g [dict get $fit theta]] \
        nsub [format %.5g [dict get $fit nsub]] \
        delta_v [format %.5g [dict get $fit delta]] \
        e1_v [format %.5g $e1_zero] \
        kappa [format %.5g $kappa] \
        pair_rms_pct [format %.4g [expr {100.0 * [dict get $fit rms]}]] \
        pair_worst_pct [format %.4g [expr {100.0 * [dict get $fit worst]}]] \
        fit_steps [dict get $fit steps] \
        ra_kohm [format %.5g [expr {$ra / 1e3}]] \
        rb_kohm [format %.5g [expr {$rb / 1e3}]] \
        cf_pf [format %.5g [expr {$cf * 1e12}]] \
        fp_khz [format %.5g [expr {$fp / 1e3}]] \
        fp_model_khz [format %.5g [expr {$fp_model / 1e3}]] \
        zt_err_pct [format %.4g $worst]
    return $out
}

# Guard failures: each printed, then no figure.
proc mbench::report_guards {lines} {
    if {[llength $lines] == 0} return
    foreach line $lines {puts $line}
    wave::fail "[llength $lines] guards refused the front end's state"
}

wave::main model.tcl {mbench::measure}
