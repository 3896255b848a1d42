# Latch-up and wide-line spacing

namespace eval rules {
    # GDS layers
    variable layers {
        activ {1 0} psd {14 0} nwell {31 0}
        metal1 {8 0} metal2 {10 0} metal3 {30 0} metal4 {50 0} metal5 {67 0} topmetal2 {134 0}
    }

    # Wide-line spacing: width above, run above, space; a wider rule follows its narrow one
    variable spacing {
        metal1    {{0.30 1.0 0.22} {10.0 10.0 0.60}}
        metal2    {{0.39 1.0 0.24} {10.0 10.0 0.60}}
        metal3    {{0.39 1.0 0.24} {10.0 10.0 0.60}}
        metal4    {{0.39 1.0 0.24} {10.0 10.0 0.60}}
        metal5    {{0.39 1.0 0.24} {10.0 10.0 0.60}}
        topmetal2 {{5.0 50.0 5.0}}
    }

    variable lu_limit 20.0
    variable step 0.5
    variable eps 1e-6
}

# Decode an 8-byte GDS real
proc rules::real8 {bytes} {
    binary scan $bytes Wu whole
    set first [expr {$whole >> 56}]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {($whole & 0x00ffffffffffffff) / double(1 << 56)}]
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

# Read a GDS file into structures of boundaries and references
proc rules::read_gds {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set chan [open $path rb]
    set data [read $chan]
    close $chan

    set structures [dict create]
    set scale ""
    set position 0
    set size [string length $data]
    set name ""
    set element ""
    set record_count 0
    while {$position < $size} {
        if {$position + 4 > $size} { error "$path: truncated record header" }
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $position + $length > $size} { error "$path: bad record at byte $position" }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        incr record_count
        switch -- $type {
            3 {
                set meters [real8 [string range $body 8 15]]
                set scale [expr {$meters * 1e6}]
            }
            6 {
                set name [string trimright $body "\0"]
                dict set structures $name {shapes {} refs {}}
            }
            8 - 9 - 10 - 11 - 12 - 45 {
                set element [dict create kind $type layer -1 datatype 0 width 0 pathtype 0 \
                    sname "" strans 0 angle 0.0 colrow {} xy {}]
            }
            13 { binary scan $body Su value; dict set element layer $value }
            14 { binary scan $body Su value; dict set element datatype $value }
            15 { binary scan $body I value; dict set element width $value }
            33 { binary scan $body Su value; dict set element pathtype $value }
            18 { dict set element sname [string trimright $body "\0"] }
            26 { binary scan $body Su value; dict set element strans $value }
            27 { if {[real8 $body] != 1.0} { error "$path: magnified reference in $name" } }
            28 { dict set element angle [real8 $body] }
            19 { binary scan $body SuSu cols rows; dict set element colrow [list $cols $rows] }
            16 { binary scan $body I* values; dict set element xy $values }
            17 {
                if {$element eq ""} { error "$path: element end without element" }
                set kind [dict get $element kind]
                if {$kind == 8 || $kind == 9} {
                    dict with structures $name { lappend shapes $element }
                } elseif {$kind == 10 || $kind == 11} {
                    dict with structures $name { lappend refs $element }
                }
                set element ""
            }
            4 { break }
        }
    }
    if {$scale eq ""} { error "$path: no UNITS record" }
    if {[dict size $structures] == 0} { error "$path: no structure" }
    return [list $structures $scale]
}

# Transform a point: reflect about x, rotate, translate
proc rules::transform {x y strans angle dx dy} {
    if {$strans & 0x8000} { set y [expr {-$y}] }
    switch -- [expr {round($angle) % 360}] {
        0 { }
        90 { lassign [list [expr {-$y}] $x] x y }
        180 { lassign [list [expr {-$x}] [expr {-$y}]] x y }
        270 { lassign [list $y [expr {-$x}]] x y }
        default { error "reference rotated by $angle degrees" }
    }
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Split a Manhattan polygon (flat x y list) into rectangles
proc rules::polygon_rects {points} {
    set n [expr {[llength $points] / 2}]
    if {[lindex $points 0] == [lindex $points end-1] && [lindex $points 1] == [lindex $points end]} {
        incr n -1
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $n} {incr i} {
        set j [expr {($i + 1) % $n}]
        set x1 [lindex $points [expr {2 * $i}]]
        set y1 [lindex $points [expr {2 * $i + 1}]]
        set x2 [lindex $points [expr {2 * $j}]]
        set y2 [lindex $points [expr {2 * $j + 1}]]
        if {$x1 != $x2 && $y1 != $y2} { error "polygon edge ($x1,$y1)-($x2,$y2) is not Manhattan" }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }
    set ys [lsort -real -unique $ys]
    set rects {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set ya [lindex $ys $k]
        set yb [lindex $ys [expr {$k + 1}]]
        set xs {}
        foreach edge $edges {
            lassign $edge x e1 e2
            if {$e1 <= $ya && $e2 >= $yb} { lappend xs $x }
        }
        set xs [lsort -real $xs]
        foreach {xa xb} $xs {
            if {$xb ne "" && $xb > $xa} { lappend rects [list $xa $ya $xb $yb] }
        }
    }
    return $rects
}

# Flatten a structure into rectangles by layer name (um)
proc rules::flatten {structures scale top} {
    variable layers
    set wanted [dict create]
    dict for {layer_name pair} $layers { dict set wanted [join $pair /] $layer_name }
    set result [dict create]
    dict for {layer_name pair} $layers { dict set result $layer_name {} }
    set stack [list [list $top 0 0.0 0 0]]
    while {[llength $stack]} {
        set item [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign $item sname strans angle dx dy
        if {![dict exists $structures $sname]} { error "reference to missing structure $sname" }
        set structure [dict get $structures $sname]
        foreach shape [dict get $structure shapes] {
            set key "[dict get $shape layer]/[dict get $shape datatype]"
            if {![dict exists $wanted $key]} continue
            set points {}
            foreach {x y} [dict get $shape xy] {
                lappend points {*}[transform $x $y $strans $angle $dx $dy]
            }
            if {[dict get $shape kind] == 9} {
                set pieces [path_rects $points [dict get $shape width] [dict get $shape pathtype]]
            } else {
                set pieces [polygon_rects $points]
            }
            set layer_name [dict get $wanted $key]
            foreach rect $pieces {
                lassign $rect x1 y1 x2 y2
                dict lappend result $layer_name [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                    [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            }
        }
        foreach ref [dict get $structure refs] {
            set rs [dict get $ref strans]
            set ra [dict get $ref angle]
            set child [dict get $ref sname]
            # Compose: child point -> reference frame -> this frame
            set xy [dict get $ref xy]
            if {[dict get $ref kind] == 10} {
                set places [list [lrange $xy 0 1]]
            } else {
                lassign [dict get $ref colrow] cols rows
                lassign $xy x0 y0 xc yc xr yr
                set places {}
                for {set c 0} {$c < $cols} {incr c} {
                    for {set r 0} {$r < $rows} {incr r} {
                        lappend places [list \
                            [expr {$x0 + ($xc - $x0) * $c / double($cols) + ($xr - $x0) * $r / double($rows)}] \
                            [expr {$y0 + ($yc - $y0) * $c / double($cols) + ($yr - $y0) * $r / double($rows)}]]
                    }
                }
            }
            foreach place $places {
                lassign $place px py
                lassign [transform $px $py $strans $angle $dx $dy] nx ny
                set nstrans [expr {($strans ^ $rs) & 0x8000}]
                set nangle [expr {($strans & 0x8000) ? $angle - $ra : $angle + $ra}]
                lappend stack [list $child $nstrans $nangle $nx $ny]
            }
        }
    }
    return $result
}

# Rectangles of a Manhattan path
proc rules::path_rects {points width pathtype} {
    set h [expr {$width / 2.0}]
    set ext [expr {$pathtype == 2 ? $h : 0.0}]
    set rects {}
    set n [expr {[llength $points] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 == $x2} {
            lappend rects [list [expr {$x1 - $h}] [expr {min($y1, $y2) - $ext}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $ext}]]
        } elseif {$y1 == $y2} {
            lappend rects [list [expr {min($x1, $x2) - $ext}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $ext}] [expr {$y1 + $h}]]
        } else {
            error "path segment ($x1,$y1)-($x2,$y2) is not Manhattan"
        }
    }
    return $rects
}

# Union of rectangles as maximal horizontal strips
proc rules::strips {rects} {
    if {![llength $rects]} { return {} }
    set ys {}
    foreach r $rects { lappend ys [lindex $r 1] [lindex $r 3] }
    set ys [lsort -real -unique $ys]
    set index [dict create]
    set i 0
    foreach y $ys { dict set index $y $i; incr i }

    # Collect x intervals per slab
    set slabs [dict create]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        for {set k [dict get $index $y1]} {$k < [dict get $index $y2]} {incr k} {
            dict lappend slabs $k [list $x1 $x2]
        }
    }

    # Merge intervals in each slab, then slabs with equal intervals
    set open [dict create]
    set done {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set merged {}
        if {[dict exists $slabs $k]} {
            foreach interval [lsort -real -index 0 [dict get $slabs $k]] {
                lassign $interval a b
                if {[llength $merged] && $a <= [lindex $merged end 1]} {
                    lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
                } else {
                    lappend merged [list $a $b]
                }
            }
        }
        set ya [lindex $ys $k]
        set yb [lindex $ys [expr {$k + 1}]]
        set next [dict create]
        foreach interval $merged {
            if {[dict exists $open $interval]} {
                dict set next $interval [dict get $open $interval]
                dict unset open $interval
            } else {
                dict set next $interval $ya
            }
        }
        dict for {interval y0} $open {
            lappend done [list [lindex $interval 0] $y0 [lindex $interval 1] $ya]
        }
        set open $next
    }
    set ylast [lindex $ys end]
    dict for {interval y0} $open {
        lappend done [list [lindex $interval 0] $y0 [lindex $interval 1] $ylast]
    }
    return $done
}

# Distance from a point to a rectangle
proc rules::point_rect {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
    return [expr {hypot($dx, $dy)}]
}

proc rules::inside {x y rects} {
    variable eps
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x > $x1 + $eps && $x < $x2 - $eps && $y > $y1 + $eps && $y < $y2 - $eps} { return 1 }
    }
    return 0
}

proc rules::covered {x y rects} {
    variable eps
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x >= $x1 - $eps && $x <= $x2 + $eps && $y >= $y1 - $eps && $y <= $y2 + $eps} { return 1 }
    }
    return 0
}

# Clip rectangle a to rectangle b
proc rules::clip {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x2 > $x1 && $y2 > $y1} { return [list $x1 $y1 $x2 $y2] }
    return {}
}

# Sample points of a rectangle, edges included
proc rules::samples {rect} {
    variable step
    lassign $rect x1 y1 x2 y2
    set nx [expr {max(1, int(ceil(($x2 - $x1) / $step)))}]
    set ny [expr {max(1, int(ceil(($y2 - $y1) / $step)))}]
    set points {}
    for {set i 0} {$i <= $nx} {incr i} {
        set x [expr {$x1 + ($x2 - $x1) * $i / double($nx)}]
        for {set j 0} {$j <= $ny} {incr j} {
            lappend points $x [expr {$y1 + ($y2 - $y1) * $j / double($ny)}]
        }
    }
    return $points
}

# Largest distance from N+ active outside the n-well to a P+ substrate tie
proc rules::latchup {shapes} {
    variable eps
    set activ [strips [dict get $shapes activ]]
    set psd [strips [dict get $shapes psd]]
    set nwell [strips [dict get $shapes nwell]]

    # Ties: active under pSD, outside the n-well
    set ties {}
    foreach a $activ {
        foreach p $psd {
            set c [clip $a $p]
            if {$c eq ""} continue
            lassign $c x1 y1 x2 y2
            if {![inside [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $nwell]} {
                lappend ties $c
            }
        }
    }

    # Sample N+ active outside pSD and the n-well
    set worst 0.0
    set worst_at {}
    set regions 0
    foreach a $activ {
        set counted 0
        foreach {x y} [samples $a] {
            if {[covered $x $y $psd] || [covered $x $y $nwell]} continue
            if {!$counted} { incr regions; set counted 1 }
            set best Inf
            foreach t $ties {
                set d [point_rect $x $y $t]
                if {$d < $best} { set best $d }
                if {$best == 0.0} break
            }
            if {$best > $worst} {
                set worst $best
                set worst_at [list $x $y]
            }
        }
    }
    return [list $worst $worst_at $regions [llength $ties]]
}

# Spacing beside wide lines on one layer; returns violations and the smallest margin
proc rules::wide_spacing {rects rule_list} {
    variable eps
    set strips [strips $rects]
    set violations {}
    set margin Inf
    set n [llength $strips]

    # Bucket strips on a 10 um grid, grown by the largest space
    set reach 0.0
    foreach rule $rule_list { set reach [expr {max($reach, [lindex $rule 2])}] }
    set grid 10.0
    set buckets [dict create]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $strips $i] x1 y1 x2 y2
        for {set gx [expr {int(floor(($x1 - $reach) / $grid))}]} {$gx <= int(floor(($x2 + $reach) / $grid))} {incr gx} {
            for {set gy [expr {int(floor(($y1 - $reach) / $grid))}]} {$gy <= int(floor(($y2 + $reach) / $grid))} {incr gy} {
                dict lappend buckets "$gx,$gy" $i
            }
        }
    }

    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $strips $i] ax1 ay1 ax2 ay2
        set width [expr {min($ax2 - $ax1, $ay2 - $ay1)}]
        set applies {}
        foreach rule $rule_list {
            if {$width > [lindex $rule 0] + $eps} { lappend applies $rule }
        }
        if {![llength $applies]} continue
        set near {}
        for {set gx [expr {int(floor($ax1 / $grid))}]} {$gx <= int(floor($ax2 / $grid))} {incr gx} {
            for {set gy [expr {int(floor($ay1 / $grid))}]} {$gy <= int(floor($ay2 / $grid))} {incr gy} {
                if {[dict exists $buckets "$gx,$gy"]} { lappend near {*}[dict get $buckets "$gx,$gy"] }
            }
        }
        foreach j [lsort -integer -unique $near] {
            if {$j == $i} continue
            lassign [lindex $strips $j] bx1 by1 bx2 by2
            set xrun [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set yrun [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$xrun > $eps && $yrun < -$eps} {
                set run $xrun
                set space [expr {-$yrun}]
            } elseif {$yrun > $eps && $xrun < -$eps} {
                set run $yrun
                set space [expr {-$xrun}]
            } else {
                continue
            }
            # Skip a gap that metal fills: both pieces then belong to one shape there
            if {[gap_filled $strips $buckets $grid $i $j]} continue
            foreach rule $applies {
                lassign $rule min_width min_run required
                if {$run <= $min_run + $eps} continue
                set m [expr {$space - $required}]
                if {$m < $margin} { set margin $m }
                if {$m < -$eps} {
                    lappend violations [list $required $space $run $width [lindex $strips $i]]
                }
            }
        }
    }
    return [list $violations $margin]
}

# Whether any other strip lies in the gap between strips i and j
proc rules::gap_filled {strips buckets grid i j} {
    variable eps
    lassign [lindex $strips $i] ax1 ay1 ax2 ay2
    lassign [lindex $strips $j] bx1 by1 bx2 by2
    set gx1 [expr {max($ax1, $bx1)}]
    set gx2 [expr {min($ax2, $bx2)}]
    set gy1 [expr {max($ay1, $by1)}]
    set gy2 [expr {min($ay2, $by2)}]
    if {$gx1 > $gx2} { lassign [list $gx2 $gx1] gx1 gx2 }
    if {$gy1 > $gy2} { lassign [list $gy2 $gy1] gy1 gy2 }
    set near {}
    for {set gx [expr {int(floor($gx1 / $grid))}]} {$gx <= int(floor($gx2 / $grid))} {incr gx} {
        for {set gy [expr {int(floor($gy1 / $grid))}]} {$gy <= int(floor($gy2 / $grid))} {incr gy} {
            if {[dict exists $buckets "$gx,$gy"]} { lappend near {*}[dict get $buckets "$gx,$gy"] }
        }
    }
    foreach k [lsort -integer -unique $near] {
        if {$k == $i || $k == $j} continue
        lassign [lindex $strips $k] x1 y1 x2 y2
        if {min($x2, $gx2) - max($x1, $gx1) > $eps && min($y2, $gy2) - max($y1, $gy1) > $eps} {
            return 1
        }
    }
    return 0
}

# Measure a GDS file; print figures; return the number of violations
proc rules::check {path {top ""}} {
    variable layers
    variable spacing
    variable lu_limit
    puts "layout_rules: reading $path"
    lassign [read_gds $path] structures scale
    if {$top eq ""} {
        set referenced {}
        dict for {name structure} $structures {
            foreach ref [dict get $structure refs] { lappend referenced [dict get $ref sname] }
        }
        set tops {}
        foreach name [dict keys $structures] {
            if {$name ni $referenced} { lappend tops $name }
        }
        if {[llength $tops] != 1} { error "$path: [llength $tops] top cells ($tops); name one" }
        set top [lindex $tops 0]
    }
    puts "layout_rules: top cell $top, [dict size $structures] structures"
    set shapes [flatten $structures $scale $top]
    set failures 0

    # Latch-up distance
    puts "layout_rules: latch-up distance, N+ active to the nearest substrate tie"
    lassign [latchup $shapes] worst worst_at regions ties
    if {$regions == 0} {
        puts "lu_b_max_um = 0 (no N+ active outside the n-well)"
    } elseif {$ties == 0} {
        puts "layout_rules: N+ active outside the n-well and no substrate tie"
        incr failures
    } else {
        puts [format "lu_b_max_um = %.2f" $worst]
        puts [format "layout_rules: worst point %.2f %.2f, %d active regions, %d ties, limit %.1f um" \
            {*}$worst_at $regions $ties $lu_limit]
        if {$worst > $lu_limit} {
            puts "layout_rules: LU.b violated"
            incr failures
        }
    }

    # Wide-line spacing per metal
    dict for {layer rule_list} $spacing {
        puts "layout_rules: wide-line spacing on $layer"
        lassign [wide_spacing [dict get $shapes $layer] $rule_list] violations margin
        set count [llength $violations]
        puts "wide_space_violations_$layer = $count"
        if {$margin ne "Inf"} {
            # Print a margin of exactly zero without the sign of its rounding error
            if {abs($margin) < 5e-4} { set margin 0.0 }
            puts [format "wide_space_margin_${layer}_um = %.3f" $margin]
        }
        foreach v [lrange $violations 0 9] {
            lassign $v required space run width rect
            puts [format "layout_rules: $layer space %.3f < %.2f, run %.2f, width %.2f at %s" \
                $space $required $run $width [join [lmap c $rect {format %.3f $c}] " "]]
        }
        incr failures $count
    }
    return $failures
}

# Run as a script
if {[info exists argv0] && [file tail $argv0] eq "layout_rules.tcl"} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh meas/layout_rules.tcl LAYOUT.gds ?TOP?"
        exit 2
    }
    if {[catch {rules::check {*}$argv} failures]} {
        puts stderr "layout_rules: $failures"
        exit 2
    }
    puts "layout_rules: $failures violations"
    exit [expr {$failures > 0}]
}
