# ==============================================================================
# comparator.tcl  --  Magic layout of the comparator
# ==============================================================================

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The comparator is drawn as two bands, each a PMOS row, a track channel and
# an NMOS row, stacked with the core above the periphery. The core band holds
# the input pair, the latch, its reset and disable devices and the output
# inverters, so its channel carries only the latch nets. The periphery band
# holds the detectors and decision gates under the core, with the SR latch,
# tails, clock drivers and enable latch to their left. Within a band PMOS
# ring bottoms sit on the vdd rail and NMOS ring tops on the vss rail, source
# and drain drop to Metal4 tracks on Metal3, and gates of one net in a cell
# share a Metal2 strap and one stack to Metal5. Nets of both bands are joined
# by Metal5 columns between their tracks.

set gap           0.3
set track_pitch   0.6
set channel_gap   0.7
set far_pitch     0.7
set band_spacing  1.0

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Rows are packed outward from the centre marker. Contacts run left to right,
# and gates are given once for the cell or once for each finger.
# name   type  w    l     nf  contacts                               gates
set core_devices {
    DIL    p  2.1  0.2   1  {vdd vdd}                                vdd
    MILA   p  2.1  0.2   2  {tail xn tail}                           inn
    MILB   p  2.1  0.2   4  {tail xp tail xp tail}                   inp
    MILC   p  2.1  0.2   2  {tail xn tail}                           inn
    MAPP   p  0.6  0.13  1  {vdd outp_b}                             outp
    MCPP   p  2    0.13  2  {xn outp xn}                             outn
    centre p  0    0     0  {}                                       {}
    MCPN   p  2    0.13  2  {xp outn xp}                             outp
    MAPN   p  0.6  0.13  1  {outn_b vdd}                             outn
    MIRC   p  2.1  0.2   2  {tail xp tail}                           inp
    MIRB   p  2.1  0.2   4  {tail xn tail xn tail}                   inn
    MIRA   p  2.1  0.2   2  {tail xp tail}                           inp
    DIR    p  2.1  0.2   1  {vdd vdd}                                vdd
    MRXN   n  0.6  0.13  1  {vss xn}                                 clk
    MANP   n  1.4  0.13  1  {vss outp_b}                             outp
    MDOP   n  0.6  0.52  1  {vss outp}                               en_b
    MROP   n  0.6  0.13  1  {vss outp}                               clk
    MCNP   n  1.4  0.25  2  {vss outp vss}                           outn
    centre n  0    0     0  {}                                       {}
    MCNN   n  1.4  0.25  2  {vss outn vss}                           outp
    MRON   n  0.6  0.13  1  {outn vss}                               clk
    MDON   n  0.6  0.52  1  {outn vss}                               en_b
    MANN   n  1.4  0.13  1  {outn_b vss}                             outn
    MRXP   n  0.6  0.13  1  {xp vss}                                 clk
}

set periphery_devices {
    MLPI   p  0.6  0.13  1  {en_m en}                                clk_i
    MLPA   p  0.6  0.13  1  {en_x vdd}                               en_m
    MLPB   p  0.6  0.13  1  {en_l vdd}                               en_x
    MLPF   p  0.6  0.13  1  {en_m en_l}                              clk
    MEP    p  3    0.13  2  {en_b vdd en_b}                          en_l
    MDP1   p  2    0.13  1  {clk_i vdd}                              clk
    MDP2   p  4    0.13  2  {clk_d vdd clk_d}                        clk_i
    MTE    p  5    0.13  8  {tail_m vdd tail_m vdd tail_m vdd tail_m vdd tail_m} en_b
    MTM    p  5    0.13  8  {tail tail_m tail tail_m tail tail_m tail tail_m tail} clk_d
    MTF    p  4    0.13  4  {tail tail_m tail tail_m tail}            clk
    MBQP   p  3    0.13  2  {vdd dp_s vdd}                           clk
    MBIP   p  3    0.13  2  {dp_s dp_t dp_s}                         outn_d
    MBPP   p  3    0.13  2  {dp_t dp dp_t}                           outp_b
    MHPP   p  1.4  0.13  1  {vdd outp_d}                             outp_b
    MZPP   p  1    0.13  1  {vdd outp_b}                             clk_i
    MSPA   p  2    0.13  1  {q_m vdd}                                qb
    MSPB   p  2    0.13  1  {q q_m}                                  dn
    centre p  0    0     0  {}                                       {}
    MSPD   p  2    0.13  1  {qb qb_m}                                dp
    MSPC   p  2    0.13  1  {qb_m vdd}                               q
    MZPN   p  1    0.13  1  {outn_b vdd}                             clk_i
    MHPN   p  1.4  0.13  1  {outn_d vdd}                             outn_b
    MBPN   p  3    0.13  2  {dn_t dn dn_t}                           outn_b
    MBIN   p  3    0.13  2  {dn_s dn_t dn_s}                         outp_d
    MBQN   p  3    0.13  2  {vdd dn_s vdd}                           clk
    MLNI   n  0.6  0.13  1  {en_m en}                                clk
    MLNA   n  0.6  0.13  1  {en_x vss}                               en_m
    MLNB   n  0.6  0.13  1  {en_l vss}                               en_x
    MLNF   n  0.6  0.13  1  {en_m en_l}                              clk_i
    MEN    n  1.5  0.13  2  {en_b vss en_b}                          en_l
    MDN1   n  1.5  0.13  2  {clk_i vss clk_i}                        clk
    MDN2   n  2    0.13  2  {clk_d vss clk_d}                        clk_i
    MBCP   n  1.5  0.13  2  {vss dp vss}                             clk
    MBJP   n  0.7  0.13  1  {vss dp}                                 outn_d
    MBNP   n  0.7  0.13  1  {vss dp}                                 outp_b
    MHNP   n  0.6  0.31  1  {vss outp_d}                             outp_b
    MSNB   n  0.6  0.13  1  {q vss}                                  qb
    MSNA   n  1.5  0.13  1  {q vss}                                  dn
    centre n  0    0     0  {}                                       {}
    MSNC   n  1.5  0.13  1  {qb vss}                                 dp
    MSND   n  0.6  0.13  1  {qb vss}                                 q
    MHNN   n  0.6  0.31  1  {outn_d vss}                             outn_b
    MBNN   n  0.7  0.13  1  {dn vss}                                 outn_b
    MBJN   n  0.7  0.13  1  {dn vss}                                 outp_d
    MBCN   n  1.5  0.13  2  {vss dn vss}                             clk
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# Channel tracks, top first. Nets on one track share it side by side. The
# latch nets are nested (xp outside outp, outn inside xn) between the vdd and
# vss tracks, so that each of them has the mirror image of its partner's
# neighbours. The SR latch sits between the detector halves, so dp and dn
# cross the centre with equal length.
set core_tracks {
    {tail}
    {vdd}
    {xp}
    {outp}
    {outn}
    {xn}
    {vss}
    {outp_b outn_b}
}

set periphery_tracks {
    {vdd}
    {tail}
    {tail_m dp_s dn_s}
    {en_l q_m qb_m}
    {en_x outp_b outn_b}
    {en_m q}
    {clk_i dp_t dn_t}
    {outp_d}
    {outn_d}
    {clk_d qb}
    {en_b dp}
    {en dn}
    {vss}
}

# Gate-only nets take tracks beyond the rows, nearest first. Empty slots (-)
# keep the clock tracks away from each other, from en_b and from the inputs.
# Coupled to the clk edge, clk_i and en_b slowed the main tail's opening, and
# the inputs took a differential kick.
set core_far_tracks {
    p {inp inn}
    n {clk - en_b}
}

set periphery_far_tracks {
    p {clk_i - clk}
    n {clk}
}

# Each pair sits on an upper and a lower track. The upper net's drops from the
# PMOS row run on down to the lower track, and the lower net's drops from the
# NMOS row run on up to the upper track, so both nets carry equal wire.
set core_pairs {
    xp     xn
    outp   outn
}

set periphery_pairs {
    outp_d outn_d
    dp     dn
}

# Trims lengthen a track at its outer end, in um. They balance the latch
# wiring, which sets the systematic offset: at the low common mode each um of
# outn track moves it by about 5 mV (extracted, tt).
set core_trims {
    outn  1.1
    xp    1.1
}

set periphery_trims {}

set bands [list \
    core      $core_devices      $core_tracks      $core_far_tracks      $core_pairs      $core_trims \
    periphery $periphery_devices $periphery_tracks $periphery_far_tracks $periphery_pairs $periphery_trims]

# Joins between the bands as net, core track and periphery track
set joins {
    vdd     vdd      vdd
    vss     vss      vss
    tail    tail     tail
    outp_b  outp_b   outp_b
    outn_b  outn_b   outn_b
    clk     clk/n    clk/p
    en_b    en_b/n   en_b
}

# Ports as net, band and track
set ports {
    vdd  core       vdd
    vss  periphery  vss
    clk  periphery  clk/p
    en   periphery  en
    inp  core       inp/p
    inn  core       inn/p
    dp   periphery  dp
    dn   periphery  dn
    q    periphery  q
    qb   periphery  qb
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
               [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Vertical wire with end caps, recorded for the overlap check
set verticals {}
proc vertical {layer net x y1 y2} {
    global verticals
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.145}] \
                [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.145}]
    lappend verticals [list $layer $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc label_at {name cell} {
    load $cell
    findlabel $name
    return [lrange [box values] 0 1]
}

# ------------------------------------------------------------------------------
# Generate one cell per device shape
# ------------------------------------------------------------------------------


array set cells {}
foreach {name type w l nf contacts gates} [concat $core_devices $periphery_devices] {
    if {$name eq "centre"} continue
    set key $type/$w/$l/$nf
    if {[info exists cells($key)]} continue
    set model [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf guard 1]
    if {$nf == 1} {
        set first  [lindex [label_at D $cell] 0]
        set second [lindex [label_at S $cell] 0]
        set gate_y [lindex [label_at G $cell] 1]
    } else {
        set first  [lindex [label_at D0 $cell] 0]
        set second [lindex [label_at S1 $cell] 0]
        set gate_y [lindex [label_at G0 $cell] 1]
    }
    load $cell
    set half_x [lindex [property FIXED_BBOX] 2]
    set ring_y [expr {-[lindex [label_at B $cell] 1]}]
    set cells($key) [list $cell $first [expr {$second - $first}] $gate_y $half_x $ring_y]
}

# ------------------------------------------------------------------------------
# Pack rows outward from the centre
# ------------------------------------------------------------------------------

proc halves {type} {
    global devices
    set left_half {}
    set right_half {}
    set seen_centre 0
    foreach {name t w l nf contacts gates} $devices {
        if {$t ne $type} continue
        if {$name eq "centre"} {
            set seen_centre 1
        } elseif {$seen_centre} {
            lappend right_half $name
        } else {
            set left_half [linsert $left_half 0 $name]
        }
    }
    return [list $right_half $left_half]
}

# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

foreach {band devices tracks far_tracks pairs trims} $bands {
    foreach table {track_y track_low track_high track_nets far reach_to} {
        array unset $table
    }
    set verticals {}

    foreach {name type w l nf contacts gates} $devices {
        if {$name eq "centre"} continue
        set shape($name) [list $type $w $l $nf $contacts $gates]
        set half_width($name) [lindex $cells($type/$w/$l/$nf) 4]
    }

    lassign [halves p] right_half left_half
    foreach half [list $right_half $left_half] sign {1 -1} {
        set edge [expr {$gap / 2.0}]
        foreach name $half {
            set place_x($name) [expr {$sign * ($edge + 0.15 + $half_width($name))}]
            set edge [expr {$edge + 0.3 + 2 * $half_width($name) + $gap}]
        }
    }

    # ------------------------------------------------------------------------------
    # Tracks in the channel and beyond the rows
    # ------------------------------------------------------------------------------

    load comparator_$band
    set rail_p 0.0
    set index 0
    foreach row $tracks {
        foreach net $row {
            set track_y($net) [expr {$rail_p - $channel_gap - $index * $track_pitch}]
            set track_low($net) 1e9
            set track_high($net) -1e9
            set track_nets($net) 1
        }
        incr index
    }
    set rail_n [expr {$rail_p - 2 * $channel_gap - ($index - 1) * $track_pitch}]

    array set reach_to {}
    foreach {upper lower} $pairs {
        set reach_to($upper,p) $track_y($lower)
        set reach_to($lower,n) $track_y($upper)
    }

    proc drop_end {net type} {
        global track_y reach_to
        if {[info exists reach_to($net,$type)]} {
            return $reach_to($net,$type)
        }
        return $track_y($net)
    }

    proc reach {net x} {
        global track_low track_high
        set track_low($net)  [expr {min($track_low($net), $x)}]
        set track_high($net) [expr {max($track_high($net), $x)}]
    }

    # Rows and the stacks beyond them
    set highest_stack $rail_p
    set lowest_stack  $rail_n
    foreach {name type w l nf contacts gates} $devices {
        if {$name eq "centre"} continue
        lassign $cells($type/$w/$l/$nf) cell first pitch gate_y half_x ring_y
        if {$type eq "p"} {
            set place_y($name) [expr {$rail_p + $ring_y}]
            set highest_stack [expr {max($highest_stack, $place_y($name) + $gate_y + 0.45)}]
        } else {
            set place_y($name) [expr {$rail_n - $ring_y}]
            set lowest_stack [expr {min($lowest_stack, $place_y($name) - $gate_y - 0.45)}]
        }
    }
    foreach {type nets} $far_tracks {
        set index 0
        foreach net $nets {
            if {$net eq "-"} {
                incr index
                continue
            }
            if {$type eq "p"} {
                set y [expr {$highest_stack + 0.8 + $index * $far_pitch}]
            } else {
                set y [expr {$lowest_stack - 0.8 - $index * $far_pitch}]
            }
            set far($net,$type) $net/$type
            set track_y($net/$type) $y
            set track_low($net/$type) 1e9
            set track_high($net/$type) -1e9
            incr index
        }
    }

    # ------------------------------------------------------------------------------
    # Terminal geometry
    # ------------------------------------------------------------------------------

    # Contacts as {net x}, gate groups as {net first_x last_x}, and the drops
    # that a cell centred at x sends to the channel as {layer net x y1 y2}
    proc contacts_of {name x} {
        global shape cells
        lassign $shape($name) type w l nf contacts gates
        lassign $cells($type/$w/$l/$nf) cell first pitch
        set result {}
        set index 0
        foreach net $contacts {
            lappend result $net [expr {$x + $first + $index * $pitch}]
            incr index
        }
        return $result
    }

    proc groups_of {name x} {
        global shape cells
        lassign $shape($name) type w l nf contacts gates
        lassign $cells($type/$w/$l/$nf) cell first pitch
        if {[llength $gates] == 1} {
            set gates [lrepeat $nf $gates]
        }
        set result {}
        set start 0
        for {set finger 1} {$finger <= $nf} {incr finger} {
            if {$finger == $nf || [lindex $gates $finger] ne [lindex $gates $start]} {
                lappend result [lindex $gates $start] \
                    [expr {$x + $first + ($start + 0.5) * $pitch}] \
                    [expr {$x + $first + ($finger - 0.5) * $pitch}]
                set start $finger
            }
        }
        return $result
    }

    proc gate_target {net type} {
        global far
        if {[info exists far($net,$type)]} {
            return $far($net,$type)
        }
        return $net
    }

    # Via2 of a contact at the channel end of its Metal2 stripe, which ends
    # 0.135 um inside the diffusion
    proc contact_y {name} {
        global shape place_y
        lassign $shape($name) type w
        set away [expr {$type eq "p" ? 1.0 : -1.0}]
        set inset [expr {max(0.0, $w / 2.0 - 0.285)}]
        return [expr {round(($place_y($name) - $away * $inset) / 0.005) * 0.005}]
    }

    proc drops_of {name x} {
        global shape cells place_y track_y
        lassign $shape($name) type w l nf
        lassign $cells($type/$w/$l/$nf) cell first pitch gate_y
        set y $place_y($name)
        set away [expr {$type eq "p" ? 1.0 : -1.0}]
        set result {}
        foreach {net xs} [contacts_of $name $x] {
            lappend result [list metal3 $net $xs [contact_y $name] [drop_end $net $type]]
        }
        foreach {net x1 x2} [groups_of $name $x] {
            if {[gate_target $net $type] eq $net} {
                lappend result [list metal5 $net [expr {($x1 + $x2) / 2}] \
                    [expr {$y + $away * ($gate_y + 0.45)}] [drop_end $net $type]]
            }
        }
        return $result
    }

    proc clash {drops others} {
        foreach a $drops {
            lassign $a layer net x y1 y2
            foreach b $others {
                lassign $b layer_b net_b x_b y1_b y2_b
                set apart [expr {abs($x - $x_b)}]
                if {$layer ne $layer_b || $apart >= 0.41 || ($net eq $net_b && $apart < 0.01)} continue
                if {min($y1, $y2) < max($y1_b, $y2_b) + 0.5 && min($y1_b, $y2_b) < max($y1, $y2) + 0.5} {
                    return 1
                }
            }
        }
        return 0
    }

    # ------------------------------------------------------------------------------
    # Pack the NMOS row clear of the PMOS drops
    # ------------------------------------------------------------------------------

    # NMOS drops must not share a column with PMOS drops of another net over the
    # channel. Mirrored cells move outward together, in 50 nm steps, so the core
    # stays symmetric.
    set upper_drops {}
    foreach name [concat {*}[halves p]] {
        lappend upper_drops {*}[drops_of $name $place_x($name)]
    }
    lassign [halves n] right_half left_half
    set edge_right [expr {$gap / 2.0}]
    set edge_left  [expr {$gap / 2.0}]
    for {set index 0} {$index < max([llength $right_half], [llength $left_half])} {incr index} {
        set pair {}
        foreach name [list [lindex $right_half $index] [lindex $left_half $index]] \
                edge [list $edge_right $edge_left] sign {1 -1} {
            if {$name ne ""} {
                lappend pair $name $edge $sign
            }
        }
        set shift 0.0
        while {$shift < 3.0} {
            set clear 1
            foreach {name edge sign} $pair {
                set x [expr {$sign * ($edge + $shift + 0.15 + $half_width($name))}]
                if {[clash [drops_of $name $x] $upper_drops]} {
                    set clear 0
                }
            }
            if {$clear} break
            set shift [expr {$shift + 0.05}]
        }
        foreach {name edge sign} $pair {
            set place_x($name) [expr {$sign * ($edge + $shift + 0.15 + $half_width($name))}]
            set next [expr {$edge + $shift + 0.3 + 2 * $half_width($name) + $gap}]
            if {$sign > 0} {
                set edge_right $next
            } else {
                set edge_left $next
            }
        }
    }

    # ------------------------------------------------------------------------------
    # Place devices and drop their terminals
    # ------------------------------------------------------------------------------

    set left  1e9
    set right -1e9
    set highest_p $rail_p
    foreach {name type w l nf contacts gates} $devices {
        if {$name eq "centre"} continue
        lassign $cells($type/$w/$l/$nf) cell first pitch gate_y half_x ring_y
        set x $place_x($name)
        set y $place_y($name)
        set away [expr {$type eq "p" ? 1.0 : -1.0}]
        if {$type eq "p"} {
            set highest_p [expr {max($highest_p, $y + $ring_y)}]
        }
        set left  [expr {min($left, $x - $half_x - 0.6)}]
        set right [expr {max($right, $x + $half_x + 0.6)}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
        identify $name

        # Source and drain drop to their tracks on Metal3 from the channel end
        # of the kit's Metal2 stripes. A single finger's Metal2 pads are widened
        # outward to meet the Metal2 area rule.
        set index 0
        foreach {net xs} [contacts_of $name $x] {
            if {$nf == 1} {
                set outward [expr {$index == 0 ? -0.45 : 0.45}]
                rect metal2 [expr {min($xs - 0.1, $xs + $outward)}] [expr {$y - 0.145}] \
                            [expr {max($xs + 0.1, $xs + $outward)}] [expr {$y + 0.145}]
            }
            cut via2 $xs [contact_y $name]
            vertical metal3 $net $xs [contact_y $name] [drop_end $net $type]
            cut via3 $xs $track_y($net)
            reach $net $xs
            incr index
        }

        # Gates of one net side by side form a group on Metal2 straps. The group
        # is taken from the far pads, lifted to Metal5 beyond the ring and
        # dropped to its track. The near pads are strapped or lengthened only
        # for the Metal2 area rule, and Metal1 joins the pads of a group, whose
        # generated pads lie closer than the Metal1 spacing.
        set near  [expr {$y - $away * $gate_y}]
        set far_y [expr {$y + $away * $gate_y}]
        set stack [expr {$far_y + $away * 0.45}]
        foreach {net x1 x2} [groups_of $name $x] {
            set xg [expr {($x1 + $x2) / 2}]
            rect metal2 [expr {$x1 - 0.1}] [expr {$far_y - 0.145}] [expr {$x2 + 0.1}] [expr {$far_y + 0.145}]
            foreach row [list $near $far_y] {
                rect metal1 [expr {$x1 - 0.215}] [expr {$row - 0.105}] [expr {$x2 + 0.215}] [expr {$row + 0.105}]
            }
            if {$x1 == $x2} {
                rect metal2 [expr {$x1 - 0.1}] [expr {$near + $away * 0.145}] \
                            [expr {$x1 + 0.1}] [expr {$near - $away * 0.725}]
            } else {
                rect metal2 [expr {$x1 - 0.1}] [expr {$near - 0.145}] [expr {$x2 + 0.1}] [expr {$near + 0.145}]
            }
            rect metal2 [expr {$xg - 0.1}] [expr {$far_y - $away * 0.145}] \
                        [expr {$xg + 0.1}] [expr {$stack + $away * 0.145}]
            cut via2 $xg $stack
            pad metal3 $xg $stack
            cut via3 $xg $stack
            pad metal4 $xg $stack
            cut via4 $xg $stack
            set target [gate_target $net $type]
            if {$target eq $net} {
                set ye [drop_end $net $type]
            } else {
                set ye $track_y($target)
            }
            vertical metal5 $net $xg $stack $ye
            cut via4 $xg $track_y($target)
            reach $target $xg
        }
    }

    # ------------------------------------------------------------------------------
    # Wells and rails
    # ------------------------------------------------------------------------------

    rect nwell $left [expr {$rail_p - 0.5}] $right [expr {$highest_p + 0.6}]
    rect metal1 [expr {$left - 2.5}] [expr {$rail_p - 0.2}] $right [expr {$rail_p + 0.08}]
    rect metal1 [expr {$left - 3.5}] [expr {$rail_n - 0.08}] $right [expr {$rail_n + 0.2}]

    # Rails reach their tracks on Metal3 left of the rows
    foreach net {vdd vss} x [list [expr {$left - 2.2}] [expr {$left - 3.2}]] \
            rail [list [expr {$rail_p - 0.06}] [expr {$rail_n + 0.06}]] {
        cut via1 $x $rail
        pad metal2 $x $rail
        cut via2 $x $rail
        vertical metal3 $net $x $rail $track_y($net)
        cut via3 $x $track_y($net)
        reach $net $x
    }

    # Far tracks join their channel track, or the far track of the other row,
    # on Metal5 left of the rows
    set x [expr {$left - 1.0}]
    foreach {type nets} $far_tracks {
        foreach net $nets {
            if {$net eq "-"} continue
            if {[info exists track_nets($net)]} {
                set other $net
            } elseif {$type eq "p" && [info exists far($net,n)]} {
                set other $far($net,n)
            } else {
                continue
            }
            vertical metal5 $net $x $track_y($net/$type) $track_y($other)
            cut via4 $x $track_y($net/$type)
            cut via4 $x $track_y($other)
            reach $net/$type $x
            reach $other $x
            set x [expr {$x - 0.6}]
        }
    }

    # ------------------------------------------------------------------------------
    # Tracks and ports
    # ------------------------------------------------------------------------------

    set drawn {}
    foreach row $tracks {
        foreach net $row {
            lappend drawn $net
        }
    }
    foreach {type nets} $far_tracks {
        foreach net $nets {
            if {$net eq "-"} continue
            lappend drawn $net/$type
        }
    }

    # Trims lengthen a track at its outer end
    foreach {net length} $trims {
        if {$track_low($net) + $track_high($net) < 0} {
            set track_low($net) [expr {$track_low($net) - $length}]
        } else {
            set track_high($net) [expr {$track_high($net) + $length}]
        }
    }

    foreach net $drawn {
        if {$track_low($net) > $track_high($net)} continue
        rect metal4 [expr {$track_low($net) - 0.25}] [expr {$track_y($net) - 0.13}] \
                    [expr {$track_high($net) + 0.25}] [expr {$track_y($net) + 0.13}]
        puts [format "track %-10s y %7.2f  x %7.2f .. %7.2f" $net $track_y($net) $track_low($net) $track_high($net)]
    }

    # Nets sharing a track keep 1 um apart
    foreach row $tracks {
        foreach a $row {
            foreach b $row {
                if {$a ne $b && $track_low($a) <= $track_low($b) && $track_high($a) + 1.0 > $track_low($b)} {
                    puts "comparator: $a and $b overlap on their track"
                }
            }
        }
    }

    # Drops of different nets on one layer must not meet
    foreach a $verticals {
        lassign $a layer net x y1 y2
        foreach b $verticals {
            lassign $b layer_b net_b x_b y1_b y2_b
            if {$layer ne $layer_b || $net eq $net_b || $x > $x_b} continue
            if {abs($x - $x_b) < 0.41 && $y1 < $y2_b + 0.5 && $y1_b < $y2 + 0.5} {
                puts "comparator: $layer drops of $net and $net_b meet at x $x"
            }
        }
    }

    # Band record for the joins
    select top cell
    set extent($band) [box values]
    set index 0
    foreach row $tracks {
        foreach net $row {
            set row_of($band,$net) $index
        }
        incr index
    }
    foreach {type nets} $far_tracks {
        foreach net $nets {
            if {$net ne "-"} {
                set row_of($band,$net/$type) $net/$type
            }
        }
    }
    foreach net $drawn {
        set band_track($band,$net) [list $track_y($net) $track_low($net) $track_high($net)]
    }
    set band_verticals($band) $verticals
}


# ------------------------------------------------------------------------------
# Stack the bands
# ------------------------------------------------------------------------------

load comparator
set offset(core) 0.0
set offset(periphery) [expr {[lindex $extent(core) 1] - $band_spacing - [lindex $extent(periphery) 3]}]
foreach band {core periphery} {
    box values 0 0 0 0
    getcell comparator_$band child 0 0 parent 0 [format %.3f $offset($band)]
}

# Metal5 columns of both bands in top coordinates
set columns {}
foreach band {core periphery} {
    foreach item $band_verticals($band) {
        lassign $item layer net x y1 y2
        if {$layer eq "metal5"} {
            lappend columns [list $x [expr {$y1 + $offset($band)}] [expr {$y2 + $offset($band)}]]
        }
    }
}

proc column_free {x y1 y2} {
    global columns
    foreach item $columns {
        lassign $item xc low high
        if {abs($x - $xc) < 0.61 && $y1 < $high + 0.5 && $low < $y2 + 0.5} {
            return 0
        }
    }
    return 1
}

# A track may be lengthened to its join only clear of the other nets on its row
proc row_free {band key x} {
    global row_of band_track
    lassign $band_track($band,$key) y low high
    set low  [expr {min($low, $x)}]
    set high [expr {max($high, $x)}]
    foreach name [array names band_track $band,*] {
        set other [lindex [split $name ,] 1]
        if {$other eq $key || $row_of($band,$other) ne $row_of($band,$key)} continue
        lassign $band_track($name) other_y other_low other_high
        if {$low < $other_high + 1.0 && $other_low < $high + 1.0} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Join the bands
# ------------------------------------------------------------------------------

# Each join is a Metal5 column between the two tracks, as near the middle of
# their common span as the gate columns of both bands allow.
foreach {net core_key periphery_key} $joins {
    lassign $band_track(core,$core_key) y_core low_core high_core
    lassign $band_track(periphery,$periphery_key) y_periphery low_periphery high_periphery
    set y_periphery [expr {$y_periphery + $offset(periphery)}]
    set start [expr {(max($low_core, $low_periphery) + min($high_core, $high_periphery)) / 2}]
    set found 0
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {$start + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 0.05}]
        set x [expr {round($x / 0.005) * 0.005}]
        if {[column_free $x $y_periphery $y_core] && [row_free core $core_key $x] \
                && [row_free periphery $periphery_key $x]} {
            set found 1
            break
        }
    }
    if {!$found} {
        puts "comparator: no column for the $net join"
        continue
    }
    lappend columns [list $x $y_periphery $y_core]
    rect metal5 [expr {$x - 0.1}] [expr {$y_periphery - 0.145}] [expr {$x + 0.1}] [expr {$y_core + 0.145}]
    foreach y [list $y_core $y_periphery] low [list $low_core $low_periphery] high [list $high_core $high_periphery] {
        cut via4 $x $y
        rect metal4 [expr {min($x, $low) - 0.25}] [expr {$y - 0.13}] [expr {max($x, $high) + 0.25}] [expr {$y + 0.13}]
    }
    puts [format "join  %-10s x %7.2f  y %7.2f .. %7.2f" $net $x $y_periphery $y_core]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set number 1
foreach {net band key} $ports {
    lassign $band_track($band,$key) y low high
    set y [expr {$y + $offset($band)}]
    box values [format %.3f [expr {$low - 0.25}]] [format %.3f [expr {$y - 0.13}]] \
               [format %.3f [expr {$low + 0.15}]] [format %.3f [expr {$y + 0.13}]]
    paint metal4
    label $net c metal4
    port make $number
    incr number
}

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

select top cell
puts "comparator: area [box values]"
drc check
drc catchup
puts "comparator: Magic DRC count [drc list count total]"
file mkdir build/layout
cd build/layout
writeall force
gds write comparator.gds
quit -noprompt
