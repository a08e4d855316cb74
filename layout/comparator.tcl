# ==============================================================================
# comparator.tcl  --  Magic layout of the comparator
# ==============================================================================

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Every device is one finger with its own guard ring. PMOS sit in the upper row
# with their ring bottoms on the vdd rail, NMOS in the lower row with their ring
# tops on the vss rail, and the nets run on Metal4 tracks in the channel
# between the two rails. Source and drain drop to their tracks on Metal3 and
# gates on Metal5. NMOS slots are offset by half a pitch from PMOS slots, so
# the drops of the two rows never share a column.

set pitch        3.0
set track_pitch  0.7
set channel_gap  0.7

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# name  type  w  l  slot  drain  gate  source
set devices {
    MLPI   p  0.6   0.13  0   en_m    clk_i   en
    MLPA   p  0.6   0.13  1   en_x    en_m    vdd
    MLPB   p  0.6   0.13  2   en_l    en_x    vdd
    MLPF   p  0.6   0.13  3   en_m    clk     en_l
    MEP    p  6     0.13  4   en_b    en_l    vdd
    MDP1   p  2     0.13  5   clk_i   clk     vdd
    MTE1   p  5     0.13  6   tail_m  en_b    vdd
    MTE2   p  5     0.13  7   tail_m  en_b    vdd
    MTE3   p  5     0.13  8   tail_m  en_b    vdd
    MTE4   p  5     0.13  9   tail_m  en_b    vdd
    MTE5   p  5     0.13  10  tail_m  en_b    vdd
    MTE6   p  5     0.13  11  tail_m  en_b    vdd
    MTE7   p  5     0.13  12  tail_m  en_b    vdd
    MTE8   p  5     0.13  13  tail_m  en_b    vdd
    MTM1   p  5     0.13  14  tail    clk_d   tail_m
    MTM2   p  5     0.13  15  tail    clk_d   tail_m
    MTM3   p  5     0.13  16  tail    clk_d   tail_m
    MTM4   p  5     0.13  17  tail    clk_d   tail_m
    MTM5   p  5     0.13  18  tail    clk_d   tail_m
    MTM6   p  5     0.13  19  tail    clk_d   tail_m
    MTM7   p  5     0.13  20  tail    clk_d   tail_m
    MTM8   p  5     0.13  21  tail    clk_d   tail_m
    MTF1   p  8     0.13  22  tail    clk     tail_m
    MTF2   p  8     0.13  23  tail    clk     tail_m
    MDP2   p  8     0.13  24  clk_d   clk_i   vdd
    MSPC   p  2     0.13  25  qb_m    q       vdd
    MSPD   p  2     0.13  26  qb      dp      qb_m
    MBPP   p  6     0.13  27  dp      outp_b  dp_t
    MBIP   p  6     0.13  28  dp_t    outn_d  dp_s
    MBQP   p  6     0.13  29  dp_s    clk     vdd
    MHPP   p  1.4   0.13  30  outp_d  outp_b  vdd
    MZPP   p  1     0.13  31  outp_b  clk_i   vdd
    MAPP   p  0.6   0.13  32  outp_b  outp    vdd
    DIL    p  4.2   0.2   33  vdd     vdd     vdd
    MIP1   p  4.2   0.2   34  tail    inp     xp
    MIN1   p  4.2   0.2   35  xn      inn     tail
    MIN2   p  4.2   0.2   36  tail    inn     xn
    MIP2   p  4.2   0.2   37  xp      inp     tail
    DLL    p  2     0.13  38  vdd     vdd     vdd
    MCPN1  p  2     0.13  39  outn    outp    xp
    MCPP1  p  2     0.13  40  xn      outn    outp
    DLC    p  2     0.13  41  vdd     vdd     vdd
    MCPP2  p  2     0.13  42  outp    outn    xn
    MCPN2  p  2     0.13  43  xp      outp    outn
    DLR    p  2     0.13  44  vdd     vdd     vdd
    MIP3   p  4.2   0.2   45  tail    inp     xp
    MIN3   p  4.2   0.2   46  xn      inn     tail
    MIN4   p  4.2   0.2   47  tail    inn     xn
    MIP4   p  4.2   0.2   48  xp      inp     tail
    DIR    p  4.2   0.2   49  vdd     vdd     vdd
    MAPN   p  0.6   0.13  50  vdd     outn    outn_b
    MZPN   p  1     0.13  51  vdd     clk_i   outn_b
    MHPN   p  1.4   0.13  52  vdd     outn_b  outn_d
    MBQN   p  6     0.13  53  vdd     clk     dn_s
    MBIN   p  6     0.13  54  dn_s    outp_d  dn_t
    MBPN   p  6     0.13  55  dn_t    outn_b  dn
    MSPB   p  2     0.13  56  q_m     dn      q
    MSPA   p  2     0.13  57  vdd     qb      q_m
    MLNI   n  0.6   0.13  0   en_m    clk     en
    MLNA   n  0.6   0.13  1   en_x    en_m    vss
    MLNB   n  0.6   0.13  2   en_l    en_x    vss
    MLNF   n  0.6   0.13  3   en_m    clk_i   en_l
    MEN    n  3     0.13  4   en_b    en_l    vss
    MDN1   n  3     0.13  5   clk_i   clk     vss
    MDN2   n  4     0.13  6   clk_d   clk_i   vss
    MSND   n  0.6   0.13  29  qb      q       vss
    MSNC   n  1.5   0.13  30  qb      dp      vss
    MBCP   n  3     0.13  31  dp      clk     vss
    MBNP   n  0.7   0.13  32  dp      outp_b  vss
    MBJP   n  0.7   0.13  33  dp      outn_d  vss
    MHNP   n  0.6   0.31  34  outp_d  outp_b  vss
    MANP   n  1.4   0.13  35  outp_b  outp    vss
    MRXP   n  0.6   0.13  36  xp      clk     vss
    MDOP   n  0.6   0.52  37  outp    en_b    vss
    MROP   n  0.6   0.13  38  vss     clk     outp
    MCNN1  n  1.4   0.25  39  vss     outp    outn
    MCNP1  n  1.4   0.25  40  outp    outn    vss
    MCNP2  n  1.4   0.25  41  vss     outn    outp
    MCNN2  n  1.4   0.25  42  outn    outp    vss
    MRON   n  0.6   0.13  43  outn    clk     vss
    MDON   n  0.6   0.52  44  vss     en_b    outn
    MRXN   n  0.6   0.13  45  vss     clk     xn
    MANN   n  1.4   0.13  46  vss     outn    outn_b
    MHNN   n  0.6   0.31  47  vss     outn_b  outn_d
    MBJN   n  0.7   0.13  48  vss     outp_d  dn
    MBNN   n  0.7   0.13  49  vss     outn_b  dn
    MBCN   n  3     0.13  50  vss     clk     dn
    MSNA   n  1.5   0.13  51  vss     dn      q
    MSNB   n  0.6   0.13  52  vss     qb      q
}

# ------------------------------------------------------------------------------
# Tracks, top of the channel first
# ------------------------------------------------------------------------------

# Nets on one track share it side by side; their spans are at least 1 um apart.
# Each mirrored pair has mirrored or quiet neighbours, and en_l, en_x and en_b,
# which hold still while the comparator evaluates, are drawn long enough to
# shield the input and latch nets over their whole span.
set tracks {
    {vdd}
    {clk}
    {en_m tail_m qb_m q_m}
    {en tail}
    {en_l}
    {inp}
    {clk_d dp_s xp dn_s}
    {dp_t xn dn_t}
    {inn}
    {en_x}
    {outp}
    {outn}
    {en_b}
    {outp_b outn_b}
    {outp_d}
    {outn_d}
    {dp dn}
    {q}
    {qb}
    {clk_i}
    {vss}
}

# Slots to which tracks are drawn beyond their own drops: the shields, and
# the B half of the input pair, which spans one slot less than the A half.
# outn runs 4 um past its last drop to balance the wire beside the outp drops
# in the latch, which took the extracted offset at tt from 3.0 to 0.23 mV.
set extents {
    en_l 48.5
    en_x 50.3
    en_b 50.3
    inn  34
    inn  48
    xn   34.097
    xn   47.903
    outn 51.5
}

# Each pair sits on an upper and a lower track. The upper net's drops from the
# PMOS row run on down to the lower track, and the lower net's drops from the
# NMOS row run on up to the upper track, so both nets carry equal wire.
set pairs {
    xp     xn
    inp    inn
    outp   outn
    outp_d outn_d
    q      qb
}

set ports {vdd vss clk en inp inn dp dn q qb}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc label_at {name cell} {
    load $cell
    findlabel $name
    set b [box values]
    return [lrange $b 0 1]
}

# ------------------------------------------------------------------------------
# Generate one cell per device size
# ------------------------------------------------------------------------------

array set cells {}
foreach {name type w l slot drain gate source} $devices {
    set key $type/$w/$l
    if {[info exists cells($key)]} continue
    set model [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 guard 1]
    set offset_d [lindex [label_at D $cell] 0]
    set offset_s [lindex [label_at S $cell] 0]
    set gate_y   [lindex [label_at G $cell] 1]
    set ring_y   [expr {-[lindex [label_at B $cell] 1]}]
    set cells($key) [list $cell $offset_d $offset_s $gate_y $ring_y]
}

# ------------------------------------------------------------------------------
# Place rows
# ------------------------------------------------------------------------------

load comparator
set rail_p 0.0
set index 0
foreach row $tracks {
    foreach net $row {
        set track_y($net) [expr {$rail_p - $channel_gap - $index * $track_pitch}]
        set track_low($net) 1e9
        set track_high($net) -1e9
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

# NMOS gates on clk take a track of their own under the NMOS row, fed from
# the left end. Run through the channel, they coupled the clock edge into
# outp and outn unequally.
set lowest_stack $rail_n
foreach {name type w l slot drain gate source} $devices {
    lassign $cells($type/$w/$l) cell offset_d offset_s gate_y ring_y
    if {$type eq "n"} {
        set lowest_stack [expr {min($lowest_stack, $rail_n - 2 * $ring_y - $gate_y - 0.45)}]
    }
}
set track_y(clk_low) [expr {$lowest_stack - 0.8}]
set track_low(clk_low) 1e9
set track_high(clk_low) -1e9

set left  1e9
set right -1e9
set highest_p $rail_p
foreach {name type w l slot drain gate source} $devices {
    lassign $cells($type/$w/$l) cell offset_d offset_s gate_y ring_y
    if {$type eq "p"} {
        set x [expr {$slot * $pitch}]
        set y [expr {$rail_p + $ring_y}]
        set away 1.0
        set highest_p [expr {max($highest_p, $y + $ring_y)}]
    } else {
        set x [expr {($slot + 0.5) * $pitch}]
        set y [expr {$rail_n - $ring_y}]
        set away -1.0
    }
    set left  [expr {min($left, $x - 1.4)}]
    set right [expr {max($right, $x + 1.4)}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    identify $name

    # Source and drain drop to their tracks on Metal3. The Metal2 pads are
    # widened outward, away from the gate pads, to meet the Metal2 area rule.
    foreach net [list $drain $source] offset [list $offset_d $offset_s] {
        set xs [expr {$x + $offset}]
        set outward [expr {$offset < 0 ? -0.45 : 0.45}]
        rect metal2 [expr {min($xs - 0.1, $xs + $outward)}] [expr {$y - 0.145}] \
                    [expr {max($xs + 0.1, $xs + $outward)}] [expr {$y + 0.145}]
        cut via2 $xs $y
        set yt $track_y($net)
        set ye [drop_end $net $type]
        rect metal3 [expr {$xs - 0.1}] [expr {min($y, $ye) - 0.145}] \
                    [expr {$xs + 0.1}] [expr {max($y, $ye) + 0.145}]
        cut via3 $xs $yt
        reach $net $xs
    }

    # The gate is taken from the pad away from the channel, lifted to Metal5
    # beyond the ring and dropped to its track. The other pad is only
    # lengthened for the Metal2 area rule.
    set near [expr {$y - $away * $gate_y}]
    set far  [expr {$y + $away * $gate_y}]
    set stack [expr {$far + $away * 0.45}]
    rect metal2 [expr {$x - 0.1}] [expr {min($far, $stack) - 0.145}] \
                [expr {$x + 0.1}] [expr {max($far, $stack) + 0.145}]
    rect metal2 [expr {$x - 0.1}] [expr {min($near, $near - $away * 0.58) - 0.145}] \
                [expr {$x + 0.1}] [expr {max($near, $near - $away * 0.58) + 0.145}]
    cut via2 $x $stack
    pad metal3 $x $stack
    cut via3 $x $stack
    pad metal4 $x $stack
    cut via4 $x $stack
    if {$type eq "n" && $gate eq "clk"} {
        set gate clk_low
    }
    set yt $track_y($gate)
    set ye [drop_end $gate $type]
    rect metal5 [expr {$x - 0.1}] [expr {min($stack, $ye) - 0.145}] \
                [expr {$x + 0.1}] [expr {max($stack, $ye) + 0.145}]
    cut via4 $x $yt
    reach $gate $x
}

foreach {net slot} $extents {
    reach $net [expr {$slot * $pitch}]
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
    set yt $track_y($net)
    rect metal3 [expr {$x - 0.1}] [expr {min($rail, $yt) - 0.145}] \
                [expr {$x + 0.1}] [expr {max($rail, $yt) + 0.145}]
    cut via3 $x $yt
    reach $net $x
}

set x [expr {$left - 1.2}]
cut via4 $x $track_y(clk_low)
rect metal5 [expr {$x - 0.1}] [expr {$track_y(clk_low) - 0.145}] \
            [expr {$x + 0.1}] [expr {$track_y(clk) + 0.145}]
cut via4 $x $track_y(clk)
reach clk $x
reach clk_low $x

# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------

foreach net [concat {*}$tracks clk_low] {
    rect metal4 [expr {$track_low($net) - 0.25}] [expr {$track_y($net) - 0.13}] \
                [expr {$track_high($net) + 0.25}] [expr {$track_y($net) + 0.13}]
}

set number 1
foreach net $ports {
    set x [expr {$track_low($net) - 0.25}]
    box values [format %.3f $x] [format %.3f [expr {$track_y($net) - 0.13}]] \
               [format %.3f [expr {$x + 0.4}]] [format %.3f [expr {$track_y($net) + 0.13}]]
    label $net c metal4
    port make $number
    incr number
}

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "comparator: Magic DRC count [drc list count total]"
file mkdir build/layout
cd build/layout
writeall force
gds write comparator.gds
quit -noprompt
