# Hesper-Trim core layout

# Device sizes in um: type, gate length, finger width, fingers per unit, units.
# An rppd takes its total length, width and series segments in the same columns.
set sizes {
    mia      pmos  2      10      8 20
    msc      pmos  2      10      8 20
    mxa      pmos  2      9.875   9  1
    mlc      pmos  2      9.41    6  1
    msa      nmos  4      30      5  8
    mic      nmos  4      20      5  8
    mla      nmos  4      7.05    6  1
    mxc      nmos  4      22.22   2  1
    mya      nmos  12.17  3       1  1
    myc      nmos  12.9   2       1  1
    mca      pmos  0.2    10     10 24
    mcc      nmos  0.2    10     10 12
    mba      pmos  0.5    5       4  3
    mbc      nmos  0.5    4       2  3
    mda      nmos  0.25   1       2 50
    mta      nmos  0.25   1       2 50
    mea      nmos  0.25   1       1  1
    mkta     nmos  0.25   5       2  4
    mxkc     nmos  0.25   5       2  4
    mkea     nmos  0.25   4       4  1
    mdc      pmos  0.25   2.5     2 50
    mtc      pmos  0.25   2.5     2 50
    mec      pmos  0.25   2.5     1  1
    mktc     pmos  0.25   10      2  5
    mxka     pmos  0.25   10      2  5
    mfa      pmos  1      5       4  2
    mga      pmos  1      5       4  2
    minp     nmos  0.6    4       2  2
    minn     nmos  0.6    4       2  2
    mbias    nmos  0.5    2       2  1
    mtail1   nmos  0.5    2      32  1
    mtail2   nmos  0.5    2      16  1
    mnor1c   nmos  0.5    2       6  1
    mhys     nmos  7      1       1  1
    ms2p     nmos  0.13   2       2  1
    ms2n     nmos  0.13   2       2  1
    mclamp   nmos  0.13   4       1  1
    mnrst1   nmos  0.13   0.5     1  1
    mnrst2   nmos  0.13   0.5     1  1
    mnhen    nmos  0.13   0.5     1  1
    mnor1d   nmos  0.13   0.5     1  1
    mnfire   nmos  0.13   1       1  1
    mntrig   nmos  0.13   2       1  1
    mnor2c   nmos  0.13   0.5     1  1
    mnor2d   nmos  0.13   0.5     1  1
    mnhoff   nmos  0.13   0.5     1  1
    mhyson   nmos  0.13   0.5     1  1
    mhysdump nmos  0.13   0.5     1  1
    mhysca   nmos  0.13   0.5     1  1
    mhyscc   nmos  0.13   0.5     1  1
    ms2d     pmos  0.13   2       2  1
    ms2o     pmos  0.13   2       2  1
    mnor1a   pmos  0.13   2       2  1
    mnor1b   pmos  0.13   2       2  1
    mprst1   pmos  0.13   1       1  1
    mprst2   pmos  0.13   1       1  1
    mphen    pmos  0.13   1       1  1
    mpfire   pmos  0.13   2       1  1
    mptrig   pmos  0.13   2       2  1
    mnor2a   pmos  0.13   1       1  1
    mnor2b   pmos  0.13   1       1  1
    mphoff   pmos  0.13   1       1  1
    rloadp   rppd  25.6   1       2  1
    rloadn   rppd  25.6   1       2  1
    rpan     rppd  9.6    0.5     1  1
    rpap     rppd  9.6    0.5     1  1
    rreft    rppd  20.5   1       2  1
    rrefb    rppd  30.5   1       2  1
    rbias    rppd  10     0.5     1  1
}

# Booster and reference capacitors: top plate, bottom plate, side (um), count.
# The kit allows at most 5625 um2 for one MIM, so 127 um squares are drawn as four halves each way.
set capacitors {
    cca   cg_a  vdd  63.5 16
    ccc   cg_c  vss  63.5 16
    cref  lref  vss  30    1
}

# Connections: drain gate source, or the two ends of a resistor
set connections {
    mia      anode    gate_pa  vdd
    msc      drain_c  gate_pc  vdd
    mxa      xta      gate_pa  vdd
    mlc      cg_c     gate_pc  vdd
    msa      drain_a  gate_na  vss
    mic      cathode  gate_nc  vss
    mla      cg_a     gate_na  vss
    mxc      xtc      gate_nc  vss
    mya      ener     gate_na  vss
    myc      ener     gate_nc  vss
    mca      drain_a  cg_a     anode
    mcc      drain_c  cg_c     cathode
    mba      cg_a     anode    vdd
    mbc      cg_c     cathode  vss
    mda      drain_a  drain_a  vss
    mta      ta       drain_a  vss
    mea      ea       drain_a  vss
    mkta     tim_a    vk_na    ta
    mxkc     tim_c    vk_nc    xtc
    mkea     fa       vk_na    ea
    mdc      drain_c  drain_c  vdd
    mtc      tc       drain_c  vdd
    mec      ener     drain_c  vdd
    mktc     tim_c    vk_pc    tc
    mxka     tim_a    vk_pa    xta
    mfa      fa       fa       vdd
    mga      ener     fa       vdd
    minp     pan      tim_c    tail1
    minn     pap      tim_a    tail1
    mbias    nb       nb       vss
    mtail1   tail1    nb       vss
    mtail2   tail2    nb       vss
    mnor1c   fire     nb       vss
    mhys     hys      nb       vss
    ms2p     s2       pap      tail2
    ms2n     s2m      pan      tail2
    mclamp   s2       s2       tail2
    mnrst1   rst_n    cmp_rst  vss
    mnrst2   rst_i    rst_n    vss
    mnhen    hen_n    hyst_en  vss
    mnor1d   fire     rst_i    vss
    mnfire   fire_n   fire     vss
    mntrig   trig     fire_n   vss
    mnor2c   hys_on   fire_n   vss
    mnor2d   hys_on   hen_n    vss
    mnhoff   hys_off  hys_on   vss
    mhyson   tim_a    hys_on   hys
    mhysdump tim_c    hys_off  hys
    mhysca   tim_a    hys_off  tim_a
    mhyscc   tim_c    hys_on   tim_c
    ms2d     s2m      s2m      vdd
    ms2o     s2       s2m      vdd
    mnor1a   nor1x    s2       vdd
    mnor1b   fire     rst_i    nor1x
    mprst1   rst_n    cmp_rst  vdd
    mprst2   rst_i    rst_n    vdd
    mphen    hen_n    hyst_en  vdd
    mpfire   fire_n   fire     vdd
    mptrig   trig     fire_n   vdd
    mnor2a   nor2x    fire_n   vdd
    mnor2b   hys_on   hen_n    nor2x
    mphoff   hys_off  hys_on   vdd
    rloadp   tim_c    lref
    rloadn   tim_a    lref
    rpan     vdd      pan
    rpap     vdd      pap
    rreft    vdd      lref
    rrefb    lref     vss
    rbias    ib_cmp   nb
}

# Rows from the bottom: well, well net, then clusters whose units are interleaved about
# their centre with a dummy at each end. A trailing k/n takes the k-th of n shares of a
# cluster, a cluster led by "bare" gets no dummies, and {align A B} shifts the row so that
# device A's first unit sits over device B's.
set rows {
    {psub  vss    {bare mnrst1 mnrst2 mnhen mnhoff mnor2d mnor2c mntrig mnfire mnor1d mnor1c} {align mnfire mpfire}}
    {nwell vdd    {bare mprst1 mprst2 mphen mphoff mnor2b mnor2a mptrig mpfire mnor1b mnor1a} {ms2o ms2d} {align ms2o ms2p}}
    {psub  vss    {mtail1} {minp minn} {ms2p ms2n} {bare mclamp} {mtail2} {bare mbias}}
    {psub  vss    {rloadp rloadn} {bare mhysca mhyson mhysdump mhyscc} {rpan rpap} {bare mhys} {rreft rrefb rbias} {align rloadp minp}}
    {psub  vss    {mkta mxkc} {mkea} {align mkta minp}}
    {nwell vdd    {mktc mxka} {mfa mga} {mba} {align mktc minp}}
    {psub  vss    {mda mta mea 1/2}}
    {psub  vss    {mda mta mea 2/2}}
    {psub  vss    {msa mla mya 1/2}}
    {psub  vss    {msa mla mya 2/2}}
    {nwell anode  {mca 1/2}}
    {nwell anode  {mca 2/2}}
    {psub  vss    {mcc} {mbc}}
    {nwell vdd    {mdc mtc mec 1/2}}
    {nwell vdd    {mdc mtc mec 2/2}}
    {nwell vdd    {msc mlc 1/3}}
    {nwell vdd    {msc mlc 2/3}}
    {nwell vdd    {msc mlc 3/3}}
    {psub  vss    {mic mxc myc 1/2}}
    {psub  vss    {mic mxc myc 2/2}}
    {nwell vdd    {mia mxa 1/3}}
    {nwell vdd    {mia mxa 2/3}}
    {nwell vdd    {mia mxa 3/3}}
}

# The comparator's rows, which the capacitors leave uncovered
set comparator_rows 4

# Ports of the core, in the schematic's order
set ports {vdd vss anode cathode gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc
    ib_cmp hyst_en cmp_rst tim_c tim_a ener trig}

# Nets on the trunk columns left of the rows. Every other net that spans more than one
# strap gets its own trunk over the rows, placed among its pins.
set spine {vdd vss anode cathode gate_pa gate_na gate_nc gate_pc vk_pa vk_na vk_nc vk_pc
    cg_a cg_c lref ener ib_cmp}

# Switching nets of the comparator: their straps lie beyond the row's supply strap
set loud {fire fire_n trig rst_n rst_i hen_n hys_on hys_off nor1x nor2x cmp_rst hyst_en s2 s2m}

# Nets whose trunks are placed first, so they stay among their pins
set critical {tim_a tim_c pan pap s2 s2m fire fire_n trig drain_a drain_c}

# Wire widths (um): row straps on Metal3, trunks of these nets on Metal4 at twice the strap
set widths {vdd 2 vss 2 anode 1.5 cathode 1.5 drain_a 1.0 drain_c 1.0}
set default_width 0.5
set switching_width 0.3

# Space kept beside a net's straps (um), wider for the mirror, load and preamplifier nodes
set spacings {drain_a 1.2 drain_c 1.2 tim_a 1.0 tim_c 1.0 pan 1.0 pap 1.0}

# Schematic blocks of the inner nets, whose flat names carry the instance
set blocks {
    xinput {cg_a cg_c}
    xsplit {ta ea fa xta tc xtc}
    xcmp   {lref pan pap tail1 tail2 nb s2 s2m rst_n rst_i hen_n fire fire_n nor1x nor2x hys hys_on hys_off}
}

# Capacitor columns in each block
set cap_columns 4

# Key each table line by its first word
proc keyed {text} {
    set table [dict create]
    foreach line [split [string trim $text] "\n"] {
        set words [string trim $line]
        if {$words ne ""} {dict set table [lindex $words 0] [lrange $words 1 end]}
    }
    return $table
}
set sizes [keyed $sizes]
set connections [keyed $connections]
set capacitors [keyed $capacitors]

# Generator and rule constants (um). The offsets are those of the kit generator's MOS cell
# with its gate contacts at the bottom only, whose diffusion then sits 0.095 um above the origin.
set finger_extra 0.38
set diffusion_offset 0.095
set gate_contact_offset 0.22
set drop_length 0.3
set resistor_contact_offset 0.28
set unit_gap 0.6
set resistor_gap 1.0
set strap_gap 0.4
set switching_gap 1.0
set ring_margin 0.8
set row_gap 1.5
set trunk_gap 0.8

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc trunk_width {net} {
    global widths
    return [expr {[dict exists $widths $net] ? 2 * [width_of $net] : [width_of $net]}]
}

proc width_of {net} {
    global widths default_width switching_width loud
    if {[dict exists $widths $net]} {return [dict get $widths $net]}
    if {$net in $loud} {return $switching_width}
    return $default_width
}

# Make each generator cell once
set made [dict create]
proc device_cell {kind args} {
    global made
    set key [list $kind {*}$args]
    if {![dict exists $made $key]} {
        set name [magic::gencell_makecell sg13g2::$kind {*}$args]
        dict set made $key $name
    }
    return [dict get $made $key]
}

proc cell_bbox {name} {
    global top
    load $name
    select top cell
    set bbox [box values]
    load $top
    return $bbox
}

# Describe one unit: generator cell, its box, and the pins that reach the straps above and below
proc unit_shape {type l w nf nets} {
    global finger_extra diffusion_offset gate_contact_offset resistor_contact_offset
    if {$type eq "rppd"} {
        set cell [device_cell rppd w $w l $l bar 0 guard 0]
        set y [expr {$l / 2.0 + $resistor_contact_offset}]
        set above [list [list 0 $y [lindex $nets 0] pad 0]]
        set below [list [list 0 [expr {-$y}] [lindex $nets 1] pad 0]]
    } else {
        set kind [expr {$type eq "pmos" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        # Contacts stay on Metal1. The generator's gate Via1 comes within 0.12 um of the
        # drain and source Metal2, and its Metal2 over every drain and source finger
        # doubled the coupling between them.
        set cell [device_cell $kind w $w l $l nf $nf topc 0 botc 1 conn_gates 0 \
            viagate 0 viasrc 0 viadrn 0]
        lassign $nets drain gate source
        set pitch [expr {$l + $finger_extra}]
        set gate_y [expr {$diffusion_offset - $w / 2.0 - $gate_contact_offset}]
        set above {}
        set below {}
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            lappend above [list [expr {($k - $nf / 2.0) * $pitch}] $diffusion_offset $net stripe [expr {$w / 2.0}]]
            if {$k < $nf} {
                lappend below [list [expr {($k + 0.5 - $nf / 2.0) * $pitch}] $gate_y $gate gate]
            }
        }
    }
    return [list $cell [cell_bbox $cell] $above $below]
}

# Units of one device, and its nets for a given unit
proc unit_count {device} {
    global sizes
    lassign [dict get $sizes $device] type l w fingers units
    return [expr {$type eq "rppd" ? $fingers * $units : $units}]
}

proc device_unit {device occurrence} {
    global sizes connections
    lassign [dict get $sizes $device] type l w fingers units
    set nets [dict get $connections $device]
    if {$type ne "rppd"} {
        return [unit_shape $type $l $w $fingers $nets]
    }

    # Series segments alternate in direction so that each inner node stays on one side
    set segments $fingers
    set k [expr {($occurrence - 1) % $segments + 1}]
    set ends [list [lindex $nets 0]]
    for {set i 1} {$i < $segments} {incr i} {lappend ends ${device}_$i}
    lappend ends [lindex $nets 1]
    set first [lindex $ends [expr {$k - 1}]]
    set second [lindex $ends $k]
    set pair [expr {$k % 2 ? [list $first $second] : [list $second $first]}]
    return [unit_shape rppd [expr {$l / $segments}] $w 1 $pair]
}

proc dummy_unit {device well_net} {
    global sizes
    lassign [dict get $sizes $device] type l w fingers units
    if {$type eq "rppd"} {
        return [unit_shape rppd [expr {$l / $fingers}] $w 1 [list $well_net $well_net]]
    }
    return [unit_shape $type $l $w [expr {min($fingers, 2)}] [list $well_net $well_net $well_net]]
}

# Share of a device's units for part k of n, extras going to the middle parts first
proc share_of {total part parts} {
    set ranks {}
    for {set k 1} {$k <= $parts} {incr k} {
        lappend ranks [list $k [expr {abs($k - ($parts + 1) / 2.0)}]]
    }
    set rank [lsearch -index 0 [lsort -real -index 1 $ranks] $part]
    return [expr {$total / $parts + ($rank < $total % $parts ? 1 : 0)}]
}

# Order units symmetrically about the centre: half interleaved, odd units in the middle, mirror
proc centre_order {counts} {
    set halves {}
    set total 0
    foreach {device n} $counts {
        dict set halves $device [expr {$n / 2}]
        incr total [expr {$n / 2}]
    }
    set placed [dict map {device n} $halves {set n 0}]
    set left {}
    for {set i 1} {$i <= $total} {incr i} {
        set best ""
        set best_deficit -1e9
        dict for {device n} $halves {
            set deficit [expr {$n * double($i) / $total - [dict get $placed $device]}]
            if {[dict get $placed $device] < $n && $deficit > $best_deficit + 1e-9} {
                set best $device
                set best_deficit $deficit
            }
        }
        lappend left $best
        dict incr placed $best
    }
    set middle {}
    foreach {device n} $counts {
        if {$n % 2} {lappend middle $device}
    }
    return [concat $left $middle [lreverse $left]]
}

proc cluster_sequence {cluster} {
    set part 1
    set parts 1
    if {[regexp {^(\d+)/(\d+)$} [lindex $cluster end] -> part parts]} {
        set cluster [lrange $cluster 0 end-1]
    }
    if {[lindex $cluster 0] eq "bare"} {
        return [lrange $cluster 1 end]
    }

    # Rotate the part that takes a leftover unit, so single units spread over the rows
    set counts {}
    set turn 0
    foreach device $cluster {
        set total [unit_count $device]
        set shifted [expr {($part - 1 - $turn) % $parts + 1}]
        set share [share_of $total $shifted $parts]
        if {$share > 0} {lappend counts $device $share}
        incr turn [expr {$total % $parts}]
    }
    return [centre_order $counts]
}

proc spacing_of {net} {
    global spacings loud strap_gap switching_gap
    if {[dict exists $spacings $net]} {return [dict get $spacings $net]}
    if {$net in $loud} {return $switching_gap}
    return $strap_gap
}

proc is_rppd {device} {
    global sizes
    return [expr {[lindex [dict get $sizes $device] 0] eq "rppd"}]
}

# Place a row's units from x = 0 and collect the pins that reach the straps above and below
proc plan_row {spec} {
    global unit_gap resistor_gap drop_length
    set clusters [lassign $spec well well_net]
    set align {}

    set units {}
    set order {}
    foreach cluster $clusters {
        if {[lindex $cluster 0] eq "align"} {
            set align [lrange $cluster 1 2]
            continue
        }
        set sequence [cluster_sequence $cluster]
        set seen [dict create]
        set bare [expr {[lindex $cluster 0] eq "bare"}]
        if {!$bare} {
            lappend units [list [lindex $sequence 0] [dummy_unit [lindex $sequence 0] $well_net]]
        }
        foreach device $sequence {
            dict incr seen $device
            lappend units [list $device [device_unit $device [dict get $seen $device]]]
        }
        if {!$bare} {
            lappend units [list [lindex $sequence end] [dummy_unit [lindex $sequence end] $well_net]]
            set sequence "dummy $sequence dummy"
        }
        lappend order $sequence
    }

    # Resistors keep their implant blocks 0.31 um apart
    set x 0.0
    set placed {}
    set above {}
    set below {}
    set centres [dict create]
    set top -1e9
    set bottom 1e9
    set previous ""
    foreach entry $units {
        lassign $entry device unit
        lassign $unit cell bbox unit_above unit_below
        lassign $bbox bx1 by1 bx2 by2
        if {$previous ne ""} {
            set gap [expr {[is_rppd $device] || [is_rppd $previous] ? $resistor_gap : $unit_gap}]
            set x [expr {$x + $gap}]
        }
        set previous $device
        set origin [on_grid [expr {$x - $bx1}]]
        lappend placed [list $cell $origin]
        dict lappend centres $device [expr {$origin + ($bx1 + $bx2) / 2.0}]
        foreach pin $unit_above {
            lassign $pin dx dy net kind half
            lappend above [list [expr {$origin + $dx}] $dy $net $kind $half]
        }
        foreach pin $unit_below {
            lassign $pin dx dy net kind half
            lappend below [list [expr {$origin + $dx}] $dy $net $kind $half]
            if {$kind eq "gate"} {set by1 [expr {min($by1, $dy - $drop_length - 0.2)}]}
        }
        set top [expr {max($top, $by2)}]
        set bottom [expr {min($bottom, $by1)}]
        set x [expr {$x + ($bx2 - $bx1)}]
    }
    return [dict create well $well well_net $well_net units $placed order [join $order " | "] \
        above $above below $below left 0.0 right $x band [list $bottom $top] top $top bottom $bottom \
        centres $centres align $align]
}

# Move a planned row sideways
proc shift_row {row dx} {
    set dx [on_grid $dx]
    dict set row units [lmap unit [dict get $row units] {
        lassign $unit cell x
        list $cell [on_grid [expr {$x + $dx}]]
    }]
    foreach side {above below} {
        dict set row $side [lmap pin [dict get $row $side] {
            lset pin 0 [expr {[lindex $pin 0] + $dx}]
            set pin
        }]
    }
    dict set row centres [dict map {device xs} [dict get $row centres] {
        lmap x $xs {expr {$x + $dx}}
    }]
    dict set row left [expr {[dict get $row left] + $dx}]
    dict set row right [expr {[dict get $row right] + $dx}]
    return $row
}

# Shift each aligned row so its device sits over the other row's device
proc align_rows {planned} {
    for {set pass 0} {$pass < 4} {incr pass} {
        set where [dict create]
        foreach row $planned {
            dict for {device xs} [dict get $row centres] {
                if {![dict exists $where $device]} {dict set where $device [lindex $xs 0]}
            }
        }
        set moved 0
        set planned [lmap row $planned {
            set align [dict get $row align]
            if {[llength $align] == 2} {
                lassign $align own other
                if {![dict exists $where $other]} {error "align: no device $other in any row"}
                set dx [expr {[dict get $where $other] - [lindex [dict get $row centres $own] 0]}]
                if {abs($dx) > 0.01} {
                    set row [shift_row $row $dx]
                    set moved 1
                }
            }
            set row
        }]
        if {!$moved} break
    }
    return $planned
}

# Horizontal extent of each net's pins on each side of each row
proc pin_spans {planned} {
    set spans [dict create]
    set index 0
    foreach row $planned {
        foreach side {above below} {
            foreach pin [dict get $row $side] {
                lassign $pin x dy net
                set key [list $index $side $net]
                if {[dict exists $spans $key]} {
                    lassign [dict get $spans $key] x1 x2
                    dict set spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
                } else {
                    dict set spans $key [list $x $x]
                }
            }
        }
        # Every row has a well strap above for its ring tie
        set key [list $index above [dict get $row well_net]]
        if {![dict exists $spans $key]} {
            dict set spans $key [list [dict get $row left] [dict get $row right]]
        }
        incr index
    }
    return $spans
}

# Nets that need a trunk: ports, capacitor plates, and nets on more than one strap
proc trunk_nets {spans} {
    global ports capacitors
    set count [dict create]
    dict for {key span} $spans {
        dict incr count [lindex $key 2]
    }
    set plates {}
    dict for {name capacitor} $capacitors {
        lappend plates {*}[lrange $capacitor 0 1]
    }
    set nets {}
    dict for {net n} $count {
        if {$n > 1 || $net in $ports || $net in $plates} {lappend nets $net}
    }
    return $nets
}

# Trunks over the rows, each among its own pins: in the span that all its straps share,
# else at the median of their ends, moved sideways off any trunk that shares its rows
proc place_local_trunks {spans nets} {
    global spine critical trunk_gap
    set local [lmap net $nets {expr {$net in $spine ? [continue] : $net}}]
    set first [lmap net $critical {expr {$net in $local ? $net : [continue]}}]
    set rest [lsort [lmap net $local {expr {$net in $critical ? [continue] : $net}}]]

    set placed {}
    set trunk_x [dict create]
    foreach net [concat $first $rest] {
        set lows {}
        set highs {}
        set rows {}
        dict for {key span} $spans {
            if {[lindex $key 2] ne $net} continue
            lappend lows [lindex $span 0]
            lappend highs [lindex $span 1]
            lappend rows [lindex $key 0]
        }
        set w [trunk_width $net]
        set r1 [tcl::mathfunc::min {*}$rows]
        set r2 [tcl::mathfunc::max {*}$rows]
        set common_low [tcl::mathfunc::max {*}$lows]
        set common_high [tcl::mathfunc::min {*}$highs]
        if {$common_high - $common_low >= $w} {
            set centre [expr {($common_low + $common_high) / 2.0}]
        } else {
            set ends [lsort -real [concat $lows $highs]]
            set centre [lindex $ends [expr {[llength $ends] / 2}]]
        }
        set gap [expr {max($trunk_gap, [spacing_of $net])}]

        # Nearest free place, trying each side in turn
        set chosen ""
        for {set step 0} {$step < 2000 && $chosen eq ""} {incr step} {
            foreach sign {1 -1} {
                set x1 [on_grid [expr {$centre - $w / 2.0 + $sign * $step * 0.1}]]
                if {$x1 < 0 || $chosen ne ""} continue
                set free 1
                foreach other $placed {
                    lassign $other o1 o2 or1 or2 ogap
                    set clearance [expr {max($gap, $ogap)}]
                    if {$r1 <= $or2 && $r2 >= $or1 && $x1 < $o2 + $clearance && $x1 + $w > $o1 - $clearance} {
                        set free 0
                        break
                    }
                }
                if {$free} {set chosen $x1}
            }
        }
        if {$chosen eq ""} {error "no room for the trunk of $net"}
        lappend placed [list $chosen [expr {$chosen + $w}] $r1 $r2 $gap]
        dict set trunk_x $net [list $chosen [on_grid [expr {$chosen + $w}]]]
    }
    return $trunk_x
}

# Strap tracks of one side of a row. Nets whose spans keep 1 um apart share a track:
# quiet nets nearest the devices, then the well net, then switching nets.
proc plan_tracks {index side spans trunk_x well_net} {
    global loud spine
    set groups [dict create quiet {} well {} loud {}]
    dict for {key span} $spans {
        lassign $key row_index row_side net
        if {$row_index != $index || $row_side ne $side} continue
        lassign $span x1 x2
        set x1 [expr {$x1 - 0.3}]
        set x2 [expr {$x2 + 0.3}]
        if {$net in $spine} {
            set x1 -1e6
        } elseif {[dict exists $trunk_x $net]} {
            lassign [dict get $trunk_x $net] t1 t2
            set x1 [expr {min($x1, $t1 - 0.3)}]
            set x2 [expr {max($x2, $t2 + 0.3)}]
        }
        set group [expr {$net eq $well_net ? "well" : ($net in $loud ? "loud" : "quiet")}]
        dict lappend groups $group [list $net $x1 $x2]
    }

    set tracks {}
    foreach group {quiet well loud} {
        set group_tracks {}
        foreach interval [lsort -real -index 1 [lsort -index 0 [dict get $groups $group]]] {
            lassign $interval net x1 x2
            set placed 0
            for {set i 0} {$i < [llength $group_tracks] && !$placed} {incr i} {
                set last [lindex $group_tracks $i end]
                set clearance [expr {max(1.0, [spacing_of $net], [spacing_of [lindex $last 0]])}]
                if {[lindex $last 2] + $clearance <= $x1} {
                    lset group_tracks $i [concat [lindex $group_tracks $i] [list $interval]]
                    set placed 1
                }
            }
            if {!$placed} {lappend group_tracks [list $interval]}
        }
        lappend tracks {*}$group_tracks
    }
    return $tracks
}

# Space between two tracks: the wider need of any net on either
proc track_gap {previous nets} {
    if {![llength $previous]} {return 0.0}
    return [tcl::mathfunc::max {*}[lmap net [concat $previous $nets] {spacing_of $net}]]
}

# Give every strap of a row its track, and the row its ring
proc place_straps {row index spans trunk_x} {
    global strap_gap ring_margin
    set well_net [dict get $row well_net]
    set straps {}

    # Tracks for drains and sources start over the narrowest device to keep their
    # fingers short, except in a row with resistors, whose pads take their stubs upwards.
    # Gate tracks lie below.
    set stripes [lsearch -all -inline -index 3 [dict get $row above] stripe]
    set pads [lsearch -all -inline -index 3 [dict get $row above] pad]
    if {[llength $stripes] && ![llength $pads]} {
        set half [tcl::mathfunc::min {*}[lmap pin $stripes {lindex $pin 4}]]
        set cursor [expr {[lindex $stripes 0 1] - $half + 0.15}]
    } else {
        set cursor [expr {[dict get $row top] + $strap_gap}]
    }
    set previous {}
    foreach track [plan_tracks $index above $spans $trunk_x $well_net] {
        set nets [lmap interval $track {lindex $interval 0}]
        set cursor [expr {$cursor + [track_gap $previous $nets]}]
        set height 0
        foreach net $nets {
            set w [width_of $net]
            lappend straps [list $net above [on_grid $cursor] [on_grid [expr {$cursor + $w}]]]
            set height [expr {max($height, $w)}]
        }
        set cursor [expr {$cursor + $height}]
        set previous $nets
    }
    set high [expr {max($cursor, [dict get $row top])}]

    set cursor [expr {[dict get $row bottom] - $strap_gap}]
    set previous {}
    foreach track [plan_tracks $index below $spans $trunk_x $well_net] {
        set nets [lmap interval $track {lindex $interval 0}]
        set cursor [expr {$cursor - [track_gap $previous $nets]}]
        set height 0
        foreach net $nets {
            set w [width_of $net]
            lappend straps [list $net below [on_grid [expr {$cursor - $w}]] [on_grid $cursor]]
            set height [expr {max($height, $w)}]
        }
        set cursor [expr {$cursor - $height}]
        set previous $nets
    }
    set low $cursor

    dict set row straps $straps
    dict set row ring [list [expr {[dict get $row left] - $ring_margin}] [expr {$low - $ring_margin}] \
        [expr {[dict get $row right] + $ring_margin}] [expr {$high + $ring_margin}]]
    return $row
}

# Stub from a pin to its strap, with Via2 on the strap
proc stub {x y strap} {
    lassign $strap net side y1 y2
    if {$side eq "above"} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y2 + 0.05}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y1 - 0.05}] [expr {$x + 0.1}] $y
    }
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Via1 and Via2 from a drain or source finger to its strap: straight down where the
# strap crosses the finger, else from the finger's top end
proc stripe_tap {x y half strap} {
    lassign $strap net side y1 y2
    set top [expr {$y + $half - 0.15}]
    if {$y1 >= $y - $half + 0.15 && $y2 <= $top} {
        set extra [expr {max(0.05, (0.75 - ($y2 - $y1)) / 2.0)}]
        rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        rect metal2 [expr {$x - 0.1}] [expr {$y1 - $extra}] [expr {$x + 0.1}] [expr {$y2 + $extra}]
    } else {
        set bottom [expr {min($top - 0.25, $y1 - 0.05, $y2 - 0.7)}]
        rect via1 [expr {$x - 0.1}] [expr {$top - 0.2}] [expr {$x + 0.1}] $top
        rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$y2 + 0.05}]
    }
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Metal1 from a gate contact down to a Via1, returning the via centre
proc gate_drop {x y} {
    global drop_length
    set via_y [expr {$y - $drop_length}]
    rect metal1 [expr {$x - 0.13}] [expr {$via_y - 0.15}] [expr {$x + 0.13}] $y
    rect via1 [expr {$x - 0.1}] [expr {$via_y - 0.1}] [expr {$x + 0.1}] [expr {$via_y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$via_y - 0.15}] [expr {$x + 0.1}] [expr {$via_y + 0.15}]
    return $via_y
}

# Substrate or well contacts along a line, joining the ring's sides
proc tap_line {well x1 y x2} {
    box values [on_grid $x1] [on_grid $y] [on_grid $x2] [on_grid [expr {$y + 0.16}]]
    if {$well eq "nwell"} {
        paint nsc
        box grow c 0.07
        paint nsd
        box grow c -0.07
        box grow e 0.05
        box grow w 0.05
        paint m1
    } else {
        sg13g2::subconn_draw
    }
}

# Metal1 to Metal3 on a guard ring edge
proc ring_tie {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.1}] [expr {$x + 0.15}] [expr {$y2 + 0.1}]
    rect metal2 [expr {$x - 0.15}] [expr {$y1 - 0.05}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc shifted {strap y0} {
    lassign $strap net side y1 y2
    return [list $net $side [expr {$y1 + $y0}] [expr {$y2 + $y0}]]
}

proc find_strap {row net side} {
    foreach strap [dict get $row straps] {
        if {[lindex $strap 0] eq $net && [lindex $strap 1] eq $side} {return $strap}
    }
    error "no $side strap for $net"
}

# Devices, stubs, guard ring and straps of one placed row
proc draw_row {row trunk_x} {
    set y0 [dict get $row y]
    foreach unit [dict get $row units] {
        lassign $unit cell x
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x $y0
    }

    set span [dict create]
    foreach side {above below} {
        foreach pin [dict get $row $side] {
            lassign $pin x dy net kind half
            set strap [shifted [find_strap $row $net $side] $y0]
            set y [expr {$y0 + $dy}]
            switch $kind {
                stripe {stripe_tap $x $y $half $strap}
                gate {stub $x [gate_drop $x $y] $strap}
                pad {stub $x $y $strap}
            }
            dict lappend span "$net $side" $x
        }
    }

    lassign [dict get $row ring] rx1 ry1 rx2 ry2
    box values [on_grid $rx1] [on_grid [expr {$ry1 + $y0}]] [on_grid $rx2] [on_grid [expr {$ry2 + $y0}]]
    if {[dict get $row well] eq "nwell"} {
        sg13g2::nwell_draw
    } else {
        sg13g2::subconn_guard_draw
    }
    # Tap lines beside the devices where the ring lies far off, for the 20 um latch-up rule
    lassign [dict get $row band] band_bottom band_top
    if {$ry2 - $band_top > 12.0} {
        tap_line [dict get $row well] $rx1 [expr {$y0 + $band_top + 0.3}] $rx2
    }
    if {$band_bottom - $ry1 > 12.0} {
        tap_line [dict get $row well] $rx1 [expr {$y0 + $band_bottom - 0.46}] $rx2
    }

    set well_strap [find_strap $row [dict get $row well_net] above]
    ring_tie $rx1 [expr {[lindex $well_strap 2] + $y0}] [expr {[lindex $well_strap 3] + $y0}]
    dict lappend span "[dict get $row well_net] above" $rx1

    foreach strap [dict get $row straps] {
        lassign $strap net side y1 y2
        set xs [dict get $span "$net $side"]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[dict exists $trunk_x $net]} {
            lassign [dict get $trunk_x $net] t1 t2
            set x1 [expr {min($x1, $t1 - 0.3)}]
            set x2 [expr {max($x2, $t2 + 0.3)}]
        }
        rect metal3 $x1 [expr {$y1 + $y0}] $x2 [expr {$y2 + $y0}]
    }
}

# Capacitor column of the kit's generator, plates joined along the column
proc capacitor_column {side count} {
    return [device_cell cap_cmim w $side l $side nx 1 ny $count wmax 75 lmax 75]
}

# Metal5 to a Metal4 trunk. Via4 keeps 0.81 um from any MIM, so it stays 0.5 um
# inside the bar on the side of the plates.
proc bottom_plate_tie {trunk y1 y2} {
    lassign $trunk x1 x2
    rect metal5 [expr {$x1 - 0.5}] $y1 [expr {$x2 + 0.5}] $y2
    rect via4 $x1 [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]
}

# TopMetal1 down to a Metal4 trunk through a Metal5 island
proc top_plate_tie {trunk y1 y2} {
    lassign $trunk x1 x2
    rect metal5 [expr {$x1 - 0.5}] $y1 [expr {$x2 + 3.5}] $y2
    rect via4 $x1 $y1 $x2 $y2
    rect via5 [expr {$x2 + 0.8}] [expr {$y1 + 0.5}] [expr {$x2 + 2.8}] [expr {$y2 - 0.5}]
}

# Capacitor blocks stacked upwards from a height: the reference, then the boosters
proc plan_capacitors {bottom_y left} {
    global capacitors cap_columns
    set plan {}
    set y [expr {$bottom_y + 4.0}]
    foreach name {cref ccc cca} {
        lassign [dict get $capacitors $name] top_net bottom_net side count
        set columns [expr {min($count, $cap_columns)}]
        set per_column [expr {$count / $columns}]
        set pitch [expr {$side + 1.8}]
        set height [expr {$per_column * $pitch - 0.6}]
        lappend plan [dict create name $name top_net $top_net bottom_net $bottom_net \
            side $side columns $columns per_column $per_column pitch $pitch \
            x $left y [on_grid $y] width [expr {$columns * $pitch - 0.6}] height $height]
        set y [expr {$y + $height + 7.0}]
    }
    return $plan
}

# Bars that join a block's plates: TopMetal1 on one edge, Metal5 on the other.
# TopMetal1 keeps 1.64 um from the plate's own TopMetal1, reached by short tab extensions.
proc capacitor_bars {block} {
    set y1 [dict get $block y]
    set y2 [expr {$y1 + [dict get $block height]}]
    if {[dict get $block name] eq "cca"} {
        set top_bar [list [expr {$y2 + 0.9}] [expr {$y2 + 3.9}]]
        set tabs [list [expr {$y2 + 0.05}] [expr {$y2 + 1.0}]]
        set bottom_bar [list [expr {$y1 - 2.5}] $y1]
    } else {
        set top_bar [list [expr {$y1 - 3.9}] [expr {$y1 - 0.9}]]
        set tabs [list [expr {$y1 - 1.0}] [expr {$y1 - 0.05}]]
        set bottom_bar [list $y2 [expr {$y2 + 2.5}]]
    }
    return [list $top_bar $bottom_bar $tabs]
}

proc draw_capacitors {block trunk_x} {
    set side [dict get $block side]
    set count [dict get $block per_column]
    set pitch [dict get $block pitch]
    set cell [capacitor_column $side $count]
    set y_centre [expr {[dict get $block y] + [dict get $block height] / 2.0}]
    set centres {}
    for {set j 0} {$j < [dict get $block columns]} {incr j} {
        set x_centre [on_grid [expr {[dict get $block x] + ($pitch - 0.6) / 2.0 + $j * $pitch}]]
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x_centre [on_grid $y_centre]
        lappend centres $x_centre
    }

    # A single capacitor has no tabs, so its strip starts inside the plate
    lassign [capacitor_bars $block] top_bar bottom_bar tabs
    lassign $tabs t1 t2
    if {$count == 1} {
        set t2 [expr {[dict get $block y] + 2.6}]
    }
    foreach x $centres {
        rect metal6 [expr {$x - 0.82}] [expr {min($t1, [lindex $top_bar 0])}] \
            [expr {$x + 0.82}] [expr {max($t2, [lindex $top_bar 1])}]
    }
    set top_trunk [dict get $trunk_x [dict get $block top_net]]
    set bottom_trunk [dict get $trunk_x [dict get $block bottom_net]]
    set x1 [expr {min([lindex $centres 0] - 1.0, [lindex $top_trunk 0] - 0.5)}]
    set x2 [expr {max([lindex $centres end] + 1.0, [lindex $top_trunk 1] + 3.5)}]
    rect metal6 $x1 [lindex $top_bar 0] $x2 [lindex $top_bar 1]
    set x1 [expr {min([lindex $centres 0] - 1.0, [lindex $bottom_trunk 0] - 0.5)}]
    set x2 [expr {max([lindex $centres end] + 1.0, [lindex $bottom_trunk 1] + 0.5)}]
    rect metal5 $x1 [lindex $bottom_bar 0] $x2 [lindex $bottom_bar 1]
    top_plate_tie $top_trunk {*}$top_bar
    bottom_plate_tie $bottom_trunk {*}$bottom_bar
}

# Nets that need a trunk, each from its lowest strap or bar to its highest
proc trunk_ranges {planned caps nets} {
    set ranges [dict create]
    foreach row $planned {
        set y0 [dict get $row y]
        foreach strap [dict get $row straps] {
            lassign [shifted $strap $y0] net side y1 y2
            dict lappend ranges $net $y1 $y2
        }
    }
    foreach block $caps {
        lassign [capacitor_bars $block] top_bar bottom_bar tabs
        dict lappend ranges [dict get $block top_net] {*}$top_bar
        dict lappend ranges [dict get $block bottom_net] {*}$bottom_bar
    }
    set trunks [dict create]
    foreach net $nets {
        set ys [dict get $ranges $net]
        dict set trunks $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    return $trunks
}

# Trunk columns left of the rows. Short trunks are placed first so they take the columns
# next to the rows, and a column takes any trunk whose span keeps 2 um from its others.
proc place_trunks {trunks right_edge} {
    global trunk_gap
    set order [lsort -real -index 1 [lmap {net span} $trunks {
        list $net [expr {[lindex $span 1] - [lindex $span 0]}]
    }]]
    set columns {}
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [dict get $trunks $net] y1 y2
        set w [trunk_width $net]
        set chosen -1
        for {set i 0} {$i < [llength $columns] && $chosen < 0} {incr i} {
            lassign [lindex $columns $i] column_width spans members
            if {$column_width < $w} continue
            set free 1
            foreach {a b} $spans {
                if {$y2 + 2.0 > $a && $y1 < $b + 2.0} {set free 0}
            }
            if {$free} {set chosen $i}
        }
        if {$chosen < 0} {
            lappend columns [list $w [list $y1 $y2] [list $net]]
        } else {
            lassign [lindex $columns $chosen] column_width spans members
            lset columns $chosen [list $column_width [concat $spans $y1 $y2] [concat $members $net]]
        }
    }
    set trunk_x [dict create]
    set x $right_edge
    foreach column $columns {
        lassign $column column_width spans members
        foreach net $members {
            set w [trunk_width $net]
            dict set trunk_x $net [list [on_grid [expr {$x - $w}]] [on_grid $x]]
        }
        set x [expr {$x - $column_width - $trunk_gap}]
    }
    return $trunk_x
}

# Name of a net in the flat schematic, with its block's instance in front
proc flat_name {net} {
    global blocks
    dict for {block nets} $blocks {
        if {$net in $nets} {return ${block}_$net}
    }
    return $net
}

proc draw_trunks {trunks trunk_x planned} {
    global ports
    dict for {net span} $trunks {
        lassign $span y1 y2
        lassign [dict get $trunk_x $net] x1 x2
        rect metal4 $x1 [expr {$y1 - 0.5}] $x2 [expr {$y2 + 0.5}]
        foreach row $planned {
            set y0 [dict get $row y]
            foreach strap [dict get $row straps] {
                lassign [shifted $strap $y0] strap_net side s1 s2
                if {$strap_net eq $net} {rect via3 $x1 $s1 $x2 $s2}
            }
        }

        # Ports at the trunk's top end, inner nets named after the schematic
        box values $x1 [on_grid [expr {$y2 + 0.5 - 0.4}]] $x2 [on_grid [expr {$y2 + 0.5}]]
        label [flat_name $net] c metal4
        if {$net in $ports} {port make}
    }
}

# Names for the inner nets that have no trunk, on their one strap
proc label_straps {planned trunks} {
    foreach row $planned {
        set y0 [dict get $row y]
        foreach strap [dict get $row straps] {
            lassign [shifted $strap $y0] net side y1 y2
            if {[dict exists $trunks $net]} continue
            set pins [lsearch -all -inline -index 2 [dict get $row $side] $net]
            set x [lindex $pins 0 0]
            box values [on_grid [expr {$x - 0.1}]] [on_grid $y1] [on_grid [expr {$x + 0.1}]] [on_grid $y2]
            label [flat_name $net] c metal3
        }
    }
}

# Rows stacked from y = 0
proc stack_rows {planned} {
    global row_gap
    set y 0.0
    return [lmap row $planned {
        lassign [dict get $row ring] rx1 ry1 rx2 ry2
        set y0 [on_grid [expr {$y - $ry1}]]
        dict set row y $y0
        set y [expr {$y0 + $ry2 + $row_gap}]
        set row
    }]
}

# Build
proc build {} {
    global rows ring_margin top comparator_rows spine
    set top core
    cellname create $top
    load $top
    tech unlock *

    # Units, pins, trunks over the rows, then straps and rings
    set planned [align_rows [lmap spec $rows {plan_row $spec}]]
    set spans [pin_spans $planned]
    set nets [trunk_nets $spans]
    set trunk_x [place_local_trunks $spans $nets]
    set index -1
    set planned [stack_rows [lmap row $planned {place_straps $row [incr index] $spans $trunk_x}]]
    set index 0
    foreach row $planned {
        lassign [dict get $row ring] x1 y1 x2 y2
        puts [format "core: row %d (%s %s) %.1f x %.1f um at x = %.1f: %s" [incr index] [dict get $row well] \
            [dict get $row well_net] [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 [dict get $row order]]
    }

    # Capacitors stacked from just above the comparator, so none lies over it
    set last [lindex $planned [expr {$comparator_rows - 1}]]
    set caps [plan_capacitors [expr {[dict get $last y] + [lindex [dict get $last ring] 3] + 5.0}] 0]
    set trunks [trunk_ranges $planned $caps $nets]
    set spine_trunks [dict filter $trunks script {net span} {expr {$net in $spine}}]
    set left_edge [tcl::mathfunc::min 0 {*}[lmap row $planned {lindex [dict get $row ring] 0}]]
    set trunk_x [dict merge $trunk_x [place_trunks $spine_trunks [expr {$left_edge - 1.5}]]]

    # Capacitors start at the left edge of the trunks
    set left [tcl::mathfunc::min {*}[lmap {net span} $trunk_x {lindex $span 0}]]
    set caps [lmap block $caps {dict set block x [on_grid [expr {$left - 0.5}]]}]
    puts "core: [llength $planned] rows, [dict size $trunks] trunks ([dict size $spine_trunks] at the left),\
        [llength $caps] capacitor blocks"

    foreach row $planned {
        draw_row $row $trunk_x
    }
    draw_trunks $trunks $trunk_x $planned
    label_straps $planned $trunks
    foreach block $caps {
        draw_capacitors $block $trunk_x
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "core: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    gds write $top.gds
    puts "core: wrote [file normalize $top.gds]"
}

drc off
snap internal
units microns
if {[catch build message]} {
    puts stderr "core: $::errorInfo"
    exit 1
}
quit -noprompt
