# Oscillator core layout

set netlist build/xschem/osc_core.spice
set outdir build/layout
file delete -force $outdir/cells
file mkdir $outdir/cells

# Pitches and widths in um
set pitch 0.8
set gap 0.55
set spine_pitch 1.0
set inner_pitch 1.5
set power_width 2.0
set power_nets {VDDA VSSA}

# Comparator nodes whose wiring adds to the delay, the costliest first
set close_nets {N2 NC NA NB N3 N4}

set unit_cells [dict create]
set drawn {}
set tracks {}
set spines [dict create]
set extent [dict create]
set region ""
set keepout {0 0 0 0}

# Paint on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Draw a via with the kit's procedure, centred on x y
proc via {type x y {width 0} {height 0}} {
    set least [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    set hw [expr {max($width, $least) / 2.0}]
    set hh [expr {max($height, $least) / 2.0}]
    box values [um [expr {$x - $hw}]] [um [expr {$y - $hh}]] [um [expr {$x + $hw}]] [um [expr {$y + $hh}]]
    sky130::${type}_draw
}

# Read the leaves and the level above them
proc read_netlist {path} {
    global pins devices instances
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    set pins [dict create]
    set devices [dict create]
    set instances [dict create]
    set cell ""
    foreach line [split $text "\n"] {
        set field [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $field 0]]
        if {$head eq ".subckt"} {
            set cell [lindex $field 1]
            dict set pins $cell [lrange $field 2 end]
            continue
        }
        if {$head eq "" || [string index $head 0] eq "*" || [string index $head 0] eq "."} {
            continue
        }
        set params [dict create]
        set nets {}
        foreach word [lrange $field 1 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params] == 0} {
                lappend nets $word
            }
        }
        if {$cell eq "osc_core"} {
            dict set instances [lindex $field 0] [dict create cell [lindex $nets end] nets [lrange $nets 0 end-1]]
            continue
        }
        set model [lindex $nets end]
        set name [regsub {^[Xx]} [lindex $field 0] ""]
        dict set devices $cell $name [dict merge {nf 1 m 1} $params \
            [dict create model [regsub {^sky130_fd_pr__} $model ""] nets [lrange $nets 0 end-1]]]
    }
}

# Map a leaf's net to the net of the whole core
proc net {inst local} {
    global pins instances
    set cell [dict get $instances $inst cell]
    set index [lsearch -exact [dict get $pins $cell] $local]
    if {$index < 0} {
        return "$inst/$local"
    }
    return [lindex [dict get $instances $inst nets] $index]
}

proc device {inst name} {
    global devices instances
    return [dict get $devices [dict get $instances $inst cell] $name]
}

# Read the rectangles of a saved cell in um. Magic saves in units of 10 nm, or of 5 nm
# after a "magscale 1 2" line, which it leaves out when every edge lies on the 10 nm grid
proc mag_rects {path} {
    set file [open $path]
    set layer ""
    set rects [dict create]
    set per_um 100.0
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set per_um [expr {100.0 * $denominator / $numerator}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 / $per_um}] [expr {$y0 / $per_um}] \
                [expr {$x1 / $per_um}] [expr {$y1 / $per_um}]]
        }
    }
    close $file
    return $rects
}

proc bounds {rectlist} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rectlist {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Draw one transistor or poly resistor cell with the kit's generator, gate contacts on top only
proc unit {model w l nf} {
    global unit_cells outdir
    set name [string map {. p} [format "%s_w%s_l%s_f%d" [string map {fet_01v8 ""} $model] $w $l $nf]]
    if {[dict exists $unit_cells $name]} {
        return $name
    }
    set generator sky130::sky130_fd_pr__$model
    if {[string match res_* $model]} {
        set generator sky130::sky130_fd_pr__${model}_0p35
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    set params [${generator}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params botc 0
    ${generator}_draw $params
    cellname filepath $name $outdir/cells
    save
    load osc_core -silent

    set rects [mag_rects $outdir/cells/$name.mag]
    set all {}
    dict for {layer list} $rects {
        if {$layer ni {nwell checkpaint}} {
            lappend all {*}$list
        }
    }
    lassign [bounds $all] x0 - x1

    # Take a resistor's lower head as its one column and its upper head as its pad
    if {[string match res_* $model]} {
        set heads [lsort -real -index 1 [dict get $rects xpolycontact]]
        lassign [lindex $heads 0] a b c d
        lassign [lindex $heads 1] p q r s
        dict set unit_cells $name [dict create columns [expr {($a + $c) / 2.0}] \
            bottom [expr {$b + 0.3}] pad [list $p $q $r [expr {$s + 0.2}]] \
            x0 $x0 x1 $x1 well_top 0]
        return $name
    }

    set kind [string index $model 0]
    set columns {}
    foreach r [lsort -real -index 0 [dict get $rects ${kind}diffc]] {
        lappend columns [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    set pads [bounds [dict get $rects polycont]]
    set strip [bounds [dict get $rects ${kind}diffc]]
    set well_top 0
    if {[dict exists $rects nwell]} {
        set well_top [lindex [bounds [dict get $rects nwell]] 3]
    }
    dict set unit_cells $name [dict create columns $columns \
        bottom [expr {[lindex $strip 1] - 0.06}] \
        pad [list [expr {[lindex $pads 0] - 0.06}] [expr {[lindex $pads 1] - 0.03}] \
                  [expr {[lindex $pads 2] + 0.06}] [expr {[lindex $pads 3] + 0.03}]] \
        x0 $x0 x1 $x1 well_top $well_top]
    return $name
}

# Record a horizontal metal2 track of a net
proc track {net y x0 x1} {
    global tracks region
    lappend tracks [list $net $y $x0 $x1 $region]
}

# Draw a substrate or well tap strip, or a tap column of the given half height, with metal1
# and a metal2 track unless only li is asked
proc tap {kind net x0 x1 y {top m2} {half 0.205}} {
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $diff $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - $half + 0.12}] [expr {$x1 - 0.12}] [expr {$y + $half - 0.12}]
    rect li [expr {$x0 + 0.04}] [expr {$y - $half + 0.04}] [expr {$x1 - 0.04}] [expr {$y + $half - 0.04}]
    if {$top eq "li"} {
        return
    }
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.14}] [expr {$y - 0.145}] [expr {$x1 - 0.14}] [expr {$y + 0.145}]
    for {set x [expr {$x0 + 0.5}]} {$x < $x1 - 0.4} {set x [expr {$x + 3.0}]} {
        via via1 $x $y
    }
    via via1 [expr {$x1 - 0.5}] $y
    track $net $y $x0 $x1
}

# Order tracks by the rank of their net in close_nets, keeping the order of the rest
proc closeness {net} {
    global close_nets
    set rank [lsearch -exact $close_nets [lindex [split $net /] end]]
    if {$rank < 0 || ![string match */* $net]} {
        return [llength $close_nets]
    }
    return $rank
}

proc by_closeness {sign a b} {
    return [expr {$sign * ([closeness $a] - [closeness $b])}]
}

# Place one row of devices: tokens name device units in order, "d" a dummy, "t" a tap
# column, and count holds how many units each device has over the whole block. A row
# given a centre is placed symmetrically about it
proc row {inst tokens count x0 y0 {centre {}}} {
    global pitch gap unit_cells

    # Split each device into equal units
    set cells {}
    set body ""
    foreach token $tokens {
        if {$token in {d t}} {
            lappend cells $token
            continue
        }
        set dev [device $inst $token]
        set k [dict get $count $token]
        set nf [dict get $dev nf]
        if {$nf % $k != 0} {
            error "$inst $token: nf $nf does not split into $k units"
        }
        set w [expr {[dict get $dev w] / double($nf)}]
        set w [format %g [expr {round($w * 1000.0) / 1000.0}]]
        lappend cells [unit [dict get $dev model] $w [dict get $dev l] [expr {$nf / $k}]]
        set b [net $inst [lindex [dict get $dev nets] end]]
        if {$body ne "" && $b ne $body} {
            error "$inst row $tokens mixes bodies $body and $b"
        }
        set body $b
    }

    # Dummies copy their nearest neighbour
    set n [llength $cells]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $cells $i] ne "d"} {
            continue
        }
        foreach j [list [expr {$i + 1}] [expr {$i - 1}] [expr {$i + 2}] [expr {$i - 2}]] {
            if {$j >= 0 && $j < $n && [lindex $tokens $j] ni {d t}} {
                lset cells $i [lindex $cells $j]
                break
            }
        }
    }
    set kind [string index [lsearch -inline -regexp $cells {^[np]_}] 0]

    # Give a row of resistors alone the substrate taps of an n row
    if {$kind eq ""} {
        set kind n
    }

    # Centre the row if asked
    if {$centre ne ""} {
        set width [expr {-$gap}]
        foreach cell $cells {
            if {$cell eq "t"} {
                set width [expr {$width + 0.41 + $gap}]
            } else {
                set width [expr {$width + [dict get $unit_cells $cell x1] - [dict get $unit_cells $cell x0] + $gap}]
            }
        }
        set x0 [expr {$centre - $width / 2.0}]
    }

    # Find the nets of every column and gate. A resistor turns so that each of its nets lies on the
    # side where the row already has it, and keeps an end on the body net at the bottom, where it
    # meets the tap
    set plan {}
    set sd_nets {}
    set gate_nets {}
    foreach token $tokens cell $cells {
        if {$token eq "t"} {
            lappend plan [list t {} {}]
            continue
        }
        set ncol [llength [dict get $unit_cells $cell columns]]
        if {$token eq "d"} {
            set gate $body
            set colnets [lrepeat $ncol $body]
        } elseif {[string match res_* $cell]} {
            lassign [lmap local [dict get [device $inst $token] nets] {net $inst $local}] a b
            if {$b eq $body || $b in $sd_nets || ($a in $gate_nets && $a ne $body)} {
                lassign [list $b $a] a b
            }
            set colnets [list $a]
            set gate $b
        } else {
            lassign [dict get [device $inst $token] nets] d g s
            set gate [net $inst $g]
            set d [net $inst $d]
            set s [net $inst $s]
            set even [expr {$ncol % 2 == 1 ? $s : $d}]
            set odd [expr {$ncol % 2 == 1 ? $d : $s}]
            set colnets {}
            for {set c 0} {$c < $ncol} {incr c} {
                lappend colnets [expr {$c % 2 == 0 ? $even : $odd}]
            }
        }
        foreach x $colnets {
            if {$x ne $body && $x ni $sd_nets} {
                lappend sd_nets $x
            }
        }
        if {$gate ni $gate_nets} {
            lappend gate_nets $gate
        }
        lappend plan [list $cell $gate $colnets]
    }

    # Put the tracks of the comparators' fast nodes next to the devices, the most critical first
    set sd_nets [lsort -command [list by_closeness -1] $sd_nets]
    set gate_nets [lsort -command [list by_closeness 1] $gate_nets]

    # Heights: tap, source and drain tracks, devices, gate tracks, and an isolated well's ring
    set isolated [expr {$kind eq "n" && $body ne "VSSA"}]
    set tap_y [expr {$y0 + 0.3 + 2.0 * $isolated}]
    set base [expr {$tap_y + [llength $sd_nets] * $pitch + 0.8}]
    set x $x0
    set pad_top 0
    set well_top 0
    set placed {}
    foreach item $plan {
        lassign $item cell gate colnets
        if {$cell eq "t"} {
            lappend placed $x
            set x [expr {$x + 0.41 + $gap}]
            continue
        }
        set geometry [dict get $unit_cells $cell]
        set tx [expr {$x - [dict get $geometry x0]}]
        set ty [expr {$base - [dict get $geometry bottom]}]
        box values [um $tx] [um $ty] [um $tx] [um $ty]
        getcell $cell child 0 0 parent [um $tx] [um $ty]
        set pad_top [expr {max($pad_top, $ty + [lindex [dict get $geometry pad] 3])}]
        set well_top [expr {max($well_top, $ty + [dict get $geometry well_top])}]
        lappend placed [list $tx $ty]
        set x [expr {$x + [dict get $geometry x1] - [dict get $geometry x0] + $gap}]
    }
    set x1 [expr {$x - $gap}]
    set top_tap [expr {$pad_top + 0.5}]
    set gate_y [expr {$top_tap + 0.8}]

    # Source and drain stubs down to their tracks
    set spans [dict create]
    foreach item $plan at $placed {
        lassign $item cell gate colnets
        if {$cell eq "t"} {
            tap $kind $body $at [expr {$at + 0.41}] [expr {($tap_y + $top_tap) / 2.0}] li \
                [expr {($top_tap - $tap_y) / 2.0}]
            continue
        }
        lassign $at tx ty
        set geometry [dict get $unit_cells $cell]
        foreach column [dict get $geometry columns] colnet $colnets {
            set xc [expr {$tx + $column}]
            if {$colnet eq $body} {
                rect m1 [expr {$xc - 0.115}] $tap_y [expr {$xc + 0.115}] [expr {$base + 0.1}]
                continue
            }
            set y [expr {$tap_y + ([lsearch -exact $sd_nets $colnet] + 1) * $pitch}]
            rect m1 [expr {$xc - 0.115}] $y [expr {$xc + 0.115}] [expr {$base + 0.1}]
            via via1 $xc $y
            dict lappend spans "$colnet $y" $xc
        }

        # Gate bar over the contacts and a stub up to the gate track
        lassign [dict get $geometry pad] p0 q0 p1 q1
        rect m1 [expr {$tx + $p0}] [expr {$ty + $q0}] [expr {$tx + $p1}] [expr {$ty + $q1}]
        set xc [expr {$tx + ($p0 + $p1) / 2.0}]
        set y [expr {$gate_y + [lsearch -exact $gate_nets $gate] * $pitch}]
        rect m1 [expr {$xc - 0.13}] [expr {$ty + $q0}] [expr {$xc + 0.13}] $y
        via via1 $xc $y
        dict lappend spans "$gate $y" $xc
    }
    dict for {key xs} $spans {
        lassign $key colnet y
        track $colnet $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    }

    # Body taps below and above the devices, joined at both ends
    set t0 [expr {$x0 - 1.2}]
    set t1 [expr {$x1 + 1.2}]
    tap $kind $body $t0 $t1 $tap_y
    tap $kind $body $t0 $t1 $top_tap li
    foreach x [list [expr {$t0 + 0.41}] [expr {$t1 - 0.41}]] {
        rect m1 [expr {$x - 0.145}] $tap_y [expr {$x + 0.145}] [expr {$top_tap + 0.145}]
        via mcon $x $top_tap 0.17 0.17
    }
    if {$kind eq "p"} {
        rect nwell [expr {$t0 - 0.4}] [expr {$tap_y - 0.6}] [expr {$t1 + 0.4}] \
            [expr {max($well_top, $top_tap + 0.6)}]
    }
    set top [expr {$gate_y + ([llength $gate_nets] - 1) * $pitch + 0.5}]

    # Give an n row off VSSA its own p-well over deep n-well, inside an n-well ring tied to VDDA
    if {$isolated} {
        lassign [list [expr {$t0 - 0.3}] [expr {$tap_y - 0.5}] [expr {$t1 + 0.3}] [expr {$top_tap + 0.5}]] a b c d
        rect dnwell [expr {$a - 1.03}] [expr {$b - 1.03}] [expr {$c + 1.03}] [expr {$d + 1.03}]
        foreach {e f g h} [list [expr {$a - 1.43}] [expr {$b - 1.43}] [expr {$c + 1.43}] $b \
                                [expr {$a - 1.43}] $d [expr {$c + 1.43}] [expr {$d + 1.43}] \
                                [expr {$a - 1.43}] $b $a $d  $c $b [expr {$c + 1.43}] $d] {
            rect nwell $e $f $g $h
        }
        tap p VDDA [expr {$a - 1.0}] [expr {$c + 1.0}] [expr {$b - 0.715}]
        set top [expr {max($top, $d + 1.43)}]
    }
    puts "row $inst: $tokens, [format %.1f [expr {$x1 - $x0}]] x [format %.1f [expr {$top - $y0}]] um\
        at [format %.1f $x0], [format %.1f $y0]"
    return [list $x0 $x1 $top]
}

# Stack rows upwards from y, all starting at x; a device may spread over several rows, and a
# row that begins with "c" is centred over the row below it. Returns the block's box
proc rows {inst x y list} {
    global drawn
    set count [dict create]
    foreach token [concat {*}$list] {
        if {$token ni {d t c}} {
            dict incr count $token
            lappend drawn $inst/$token
        }
    }
    set x0 $x
    set x1 $x
    set y0 $y
    set below [list $x $x]
    foreach tokens $list {
        set centre {}
        if {[lindex $tokens 0] eq "c"} {
            set tokens [lrange $tokens 1 end]
            set centre [expr {([lindex $below 0] + [lindex $below 1]) / 2.0}]
        }
        lassign [row $inst $tokens $count $x $y $centre] left right top
        set below [list $left $right]
        set x0 [expr {min($x0, $left)}]
        set x1 [expr {max($x1, $right)}]
        set y [expr {$top + 1.2}]
    }
    return [list $x0 $y0 $x1 [expr {$y - 1.2}]]
}

# Internal nets of an instance, in the netlist's order
proc internal_nets {inst} {
    global devices instances
    set list {}
    dict for {name dev} [dict get $devices [dict get $instances $inst cell]] {
        foreach local [dict get $dev nets] {
            set n [net $inst $local]
            if {[string match "$inst/*" $n] && $n ni $list} {
                lappend list $n
            }
        }
    }
    return $list
}

# Nets that an instance shares with the rest of the core
proc shared_nets {inst} {
    global devices instances
    set list {}
    dict for {name dev} [dict get $devices [dict get $instances $inst cell]] {
        foreach local [dict get $dev nets] {
            set n [net $inst $local]
            if {![string match "$inst/*" $n] && $n ni $list} {
                lappend list $n
            }
        }
    }
    return $list
}

# Give each net its vertical metal3 spine; a region's own copy is keyed region:net
proc spine {key x} {
    global spines
    dict set spines $key $x
}

proc width_of {key} {
    global power_nets power_width
    return [expr {[lindex [split $key :] end] in $power_nets ? $power_width : 0.4}]
}

# Lay spines side by side from x; returns the next free x
proc lay {x keys} {
    global spine_pitch
    foreach key $keys {
        set half [expr {[width_of $key] / 2.0}]
        set x [expr {$x + $half}]
        spine $key $x
        set x [expr {$x + $half + $spine_pitch - 0.4}]
    }
    return $x
}

proc spine_key {net region} {
    global spines
    if {[dict exists $spines "$region:$net"]} {
        return "$region:$net"
    }
    return $net
}

# Put each internal net's spine over its own tracks, clear of the spines placed before
# and of the capacitor's metal3 plates
proc place_spines {inst} {
    global tracks spines inner_pitch keepout
    set wanted {}
    foreach n [internal_nets $inst] {
        set mids {}
        set ys {}
        foreach t $tracks {
            if {[lindex $t 0] eq $n} {
                lappend mids [expr {([lindex $t 2] + [lindex $t 3]) / 2.0}]
                lappend ys [lindex $t 1]
            }
        }
        if {[llength $ys] < 2} {
            continue
        }
        set mean [expr {[tcl::mathop::+ {*}$mids] / [llength $mids]}]
        lappend wanted [list $n $mean [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set taken {}
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item n mean y0 y1
        for {set k 0} {1} {incr k} {
            set x [expr {$mean + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $inner_pitch / 2.0}]
            set free 1
            foreach other $taken {
                lassign $other xo yo0 yo1
                if {abs($x - $xo) < $inner_pitch && $y0 < $yo1 + 1.0 && $y1 > $yo0 - 1.0} {
                    set free 0
                    break
                }
            }
            lassign $keepout a b c d
            if {$x > $a - 1.0 && $x < $c + 1.0 && $y0 < $d && $y1 > $b} {
                set free 0
            }
            if {$free} {
                break
            }
        }
        spine $n $x
        lappend taken [list $x $y0 $y1]
    }
}

# Run every track to its spine; a net on one track alone needs none
proc connect {} {
    global tracks spines
    foreach t $tracks {
        lassign $t net y x0 x1 region
        set key [spine_key $net $region]
        if {![dict exists $spines $key]} {
            if {[llength [lsearch -all -index 0 $tracks $net]] == 1} {
                rect m2 $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}]
                continue
            }
            error "net $net has no spine"
        }
        set x [dict get $spines $key]
        rect m2 [expr {min($x0, $x - 0.2)}] [expr {$y - 0.18}] [expr {max($x1, $x + 0.2)}] [expr {$y + 0.18}]
        via via2 $x $y [expr {[width_of $key] - 0.1}]
        reach $key $y
    }
}

# Draw every spine over its span
proc draw_spines {} {
    global spines extent
    dict for {key x} $spines {
        if {![dict exists $extent $key]} {
            continue
        }
        lassign [dict get $extent $key] y0 y1
        set half [expr {[width_of $key] / 2.0}]
        rect m3 [expr {$x - $half}] [expr {$y0 - 0.3}] [expr {$x + $half}] [expr {$y1 + 0.3}]
    }
}

# Join two spines with a metal4 strap at y
proc strap {key0 key1 y} {
    global spines
    set x0 [dict get $spines $key0]
    set x1 [dict get $spines $key1]
    rect m4 [expr {min($x0, $x1) - 0.3}] [expr {$y - 0.3}] [expr {max($x0, $x1) + 0.3}] [expr {$y + 0.3}]
    foreach key [list $key0 $key1] x [list $x0 $x1] {
        via via3 $x $y [expr {[width_of $key] - 0.1}]
        reach $key $y
    }
}

# Extend a spine's span to y
proc reach {net y} {
    global extent
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] y0 y1
        dict set extent $net [list [expr {min($y0, $y)}] [expr {max($y1, $y)}]]
    } else {
        dict set extent $net [list $y $y]
    }
}

# Draw a p+ guard ring around a box, tied to every VSSA track that crosses it
proc guard_ring {x0 y0 x1 y1} {
    global tracks spines
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.41}] \
                            $x0 [expr {$y1 - 0.41}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 0.41}] $y1 \
                            [expr {$x1 - 0.41}] $y0 $x1 $y1] {
        rect psd $a $b $c $d
        rect li [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        rect m1 [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$c - 0.06}] [expr {$d - 0.06}]
        rect psc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect mcon [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
    set xc [expr {$x0 + 0.205}]
    foreach t [lsearch -all -inline -index 0 $tracks VSSA] {
        lassign $t net y a b region
        set x [dict get $spines [spine_key $net $region]]
        if {$y > $y0 && $y < $y1 && min($a, $x) < $xc && max($b, $x) > $xc} {
            via via1 $xc $y
        }
    }
}

# Draw the MIM capacitor array with the kit's generator, lower left at x y
proc capacitor {inst name x y} {
    global outdir drawn
    lappend drawn $inst/$name
    set dev [device $inst $name]
    set count [dict get $dev m]
    set nx [expr {int(ceil(sqrt($count)))}]
    set ny [expr {$count / $nx}]
    if {$nx * $ny != $count} {
        error "$inst $name: $count units do not make an array"
    }
    set cell mim_[string map {. p} [dict get $dev w]x[dict get $dev l]]
    cellname create $cell
    load $cell -silent
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w [dict get $dev w]
    dict set params l [dict get $dev l]
    dict set params nx $nx
    dict set params ny $ny
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    cellname filepath $cell $outdir/cells
    save
    load osc_core -silent

    set rects [mag_rects $outdir/cells/$cell.mag]
    lassign [bounds [dict get $rects metal3]] m3x0 m3y0 m3x1 m3y1
    lassign [bounds [dict get $rects metal4]] m4x0 m4y0 m4x1 m4y1
    set tx [expr {$x - $m3x0}]
    set ty [expr {$y - $m3y0 + 2.5}]
    box values [um $tx] [um $ty] [um $tx] [um $ty]
    getcell $cell child 0 0 parent [um $tx] [um $ty]

    # Top plates: metal4 tabs over the plate contacts, joined by a bar above the array
    set tabs {}
    foreach r [dict get $rects metal4] {
        lassign $r a b c d
        if {$d < $m4y1 - 0.001} {
            continue
        }
        foreach contact [dict get $rects mimcapcontact] {
            if {($a + $c) / 2.0 > [lindex $contact 0] && ($a + $c) / 2.0 < [lindex $contact 2]} {
                lappend tabs [expr {$tx + $a}] [expr {$tx + $c}]
                break
            }
        }
    }
    set top_y [expr {$ty + $m4y1 + 1.0}]
    set left [tcl::mathfunc::min {*}$tabs]
    foreach {a c} $tabs {
        rect m4 $a [expr {$ty + $m4y1 - 0.1}] $c $top_y
    }
    rect m4 $left [expr {$top_y - 0.5}] [tcl::mathfunc::max {*}$tabs] [expr {$top_y + 0.5}]

    # Bottom plates: a metal3 bar below the array
    set bottom_y [expr {$ty + $m3y0 - 1.5}]
    rect m3 [expr {$tx + $m3x0}] [expr {$bottom_y - 0.5}] [expr {$tx + $m3x1}] [expr {$ty + $m3y0 + 0.01}]
    via via3 [expr {$tx + $m3x0 + 1.0}] $bottom_y 1.0 0.4
    set top_net [net $inst [lindex [dict get $dev nets] 0]]
    set bottom_net [net $inst [lindex [dict get $dev nets] 1]]
    return [list $top_net $left $top_y $bottom_net [expr {$tx + $m3x0 + 1.5}] $bottom_y \
        [expr {$tx + $m3x1}] [expr {$top_y + 0.5}]]
}

# Order channel lines: the first list, the rest by name, then the last list, where
# CAP lies between the supplies to keep it away from switching lines
proc line_order {nets first last} {
    set rest [lsort [lmap n $nets {expr {$n in [concat $first $last] ? [continue] : $n}}]]
    return [concat [lmap n $first {expr {$n in $nets ? $n : [continue]}}] $rest \
        [lmap n $last {expr {$n in $nets ? $n : [continue]}}]]
}

# Run a metal4 strip from x at y to a spine
proc to_spine {key x y} {
    global spines
    set xs [dict get $spines $key]
    rect m4 [expr {min($x, $xs) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $xs) + 0.3}] [expr {$y + 0.3}]
    via via3 $xs $y [expr {[width_of $key] - 0.1}]
    reach $key $y
}

# Read the netlist
read_netlist $netlist
load osc_core -silent
puts "osc_core: drawing from $netlist"

# Put the MOS capacitors and R1 in one row at the foot of the left-hand column, and the
# MIM capacitor over them. Tap columns keep the tall fingers within latch-up reach of a tap
set region mirror
lassign [rows xmirror 0 0 {
    {t M14 t M14 t M14 t M14 t M22 t M22 R2 R3 R1A R1B R1C R1D R1E}
}] - - row_x1 row_top
lassign [capacitor xlatch C1 0 -2.5] top_net top_x top_y bottom_net bottom_x bottom_y cap_x1 cap_top
set keepout [list 0 [expr {$bottom_y - 0.5}] $cap_x1 $top_y]

# Stack the mirror above them, each array with its cascodes, and M9 in its own well between NMOS rows
lassign [rows xmirror 0 [expr {max($row_top, $cap_top) + 1.2}] {
    {M7 M11 M21 M35 M25 M36 M12 M13 M27 M28 M29 M30 M31N M34}
    {M9}
    {d M18 M18 M16 M18 M16 M18 M18 M16 M18 M16 M18 M18 d d M17 M15 d M20 M19 M10}
    {d M1 M1 M1 M1 M1 M2 M3 M1 M1 M1 M1 M1 d d M4 M5 M4 M23 M24 M8}
    {d M1 M1 M1 M1 M1 M3 M2 M1 M1 M1 M1 M1 d d M4 M6 M4 M26 M31P M32 M33}
}] mirror_x0 - mirror_x1 mirror_y1
set mirror_x1 [expr {max($mirror_x1, $row_x1)}]

# Lay the channel: the lines of the mirror, then those of the right-hand column. SINK is kept
# far from MG, and a quiet line lies between the two ends of each mirror loop
place_spines xmirror
set x [expr {max($mirror_x1, $cap_x1) + 3.0}]
set mirror_nets [shared_nets xmirror]
set column_nets [lsort -unique [concat [shared_nets xlatch] [shared_nets xlow] [shared_nets xhigh] {CAP VSSA}]]
set x [lay [expr {$x + 1.0}] [lmap n [line_order $mirror_nets {SINK PD DRAIN NBIAS DRAIN_SENSE NIN PBIAS NIN_SENSE} \
    {MG VDDA CAP VSSA}] {string cat mirror: $n}]]
set x [lay [expr {$x + 2.0}] [line_order $column_nets {} {VDDA CAP VSSA}]]
set column_x [expr {$x + 5.0}]
to_spine $top_net $top_x $top_y
to_spine $bottom_net $bottom_x $bottom_y

# Stack the latch and the comparators on the right, each in its guard ring
set region right
set rings {}
set column_x1 $column_x
set y -4.0
foreach {inst list} {
    xlatch {
        {M26 M2 M5 M6 M9 M10 M13 M14 M17 M18 M19N M21N M24 M23 M25}
        {M1 M3 M4 M7 M8 M11 M12 M15 M16 M19P M21P}
    }
    xlow {
        {M12P}
        {M16 M13N M12N}
        {M11 M8 M7 M9}
        {M5 M6 M10 M13P M20 M4 M1}
        {d M2 M3 M3 M2 M2 M3 M3 M2 d}
        {c d R2 R6 R5 R1 R3 R7 R8 R4 d}
    }
    xhigh {
        {M16N M13N M12N M14 M10}
        {M16P M13P M12P M15}
        {M20 M7 M8 M11 M9}
        {M4 M6 M5}
        {d M2 M3 M3 M2 d M1}
        {c d R2 R6 R8 R4 R3 R7 R5 R1 d}
    }
} {
    set y [expr {$y + 4.0}]
    lassign [rows $inst $column_x $y $list] x0 y0 x1 y1
    place_spines $inst
    lappend rings [list [expr {$x0 - 3.0}] [expr {$y0 - 2.0}] [expr {$x1 + 3.0}] [expr {$y1 + 1.0}]]
    set y [expr {$y1 + 1.0}]
    set column_x1 [expr {max($column_x1, $x1 + 3.0)}]
}

# Run the tracks to their spines
connect

# Stop if any device of the netlist is left out
foreach inst [dict keys $instances] {
    foreach name [dict keys [dict get $devices [dict get $instances $inst cell]]] {
        if {"$inst/$name" ni $drawn} {
            error "$inst $name is in the netlist but in no row"
        }
    }
}

# Tie the guard rings to the VSSA tracks that cross them
foreach ring $rings {
    guard_ring {*}$ring
}

# Join each net's two lines above the rows, and bring the ports to the top edge
set y [expr {max($y, $mirror_y1) + 2.0}]
foreach n $mirror_nets {
    if {$n in $column_nets} {
        strap mirror:$n $n $y
        set y [expr {$y + 1.5}]
    }
}
set top [expr {$y + 2.0}]
set index 0
foreach port [dict get $pins osc_core] {
    incr index
    set key [expr {[dict exists $spines $port] ? $port : "mirror:$port"}]
    reach $key $top
    set x [dict get $spines $key]
    set half [expr {[width_of $key] / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$top - 0.5}]] [um [expr {$x + $half}]] [um [expr {$top + 0.3}]]
    label $port n metal3
    port make $index
}
draw_spines
puts "osc_core: [format %.1f [expr {$column_x1 - $mirror_x0 + 1.6}]] x [format %.1f [expr {$top + 2.4}]] um"

# Write the layout
select top cell
cellname filepath osc_core $outdir
save
gds write $outdir/osc_core.gds
puts "osc_core: wrote $outdir/osc_core.gds"
if {![info exists keep_open]} {
    quit -noprompt
}
