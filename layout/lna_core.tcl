# ==============================================================================
# lna_core.tcl: Magic drawing of the LNA core
# ==============================================================================
# Run from build/layout with the kit's magicrc; writes lna_core_magic.gds and
# lna_core_terminals.txt, the terminal boxes that the current check reads.

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# One line a device: name, kind, sizes, then terminal and net pairs. MOS widths
# are totals as in the schematic; a MOS with split = 1 is drawn finger by
# finger so that it can be interleaved with its partner. A MOS with raised = 1
# gets its gate contact lifted clear of the diffusion, because the generator
# puts it too close to the contacts of a 0.15 um finger. A MOS with bare = 1
# keeps its source and drain on Metal1 alone; foot = 1 gives its sources on a
# supply cuts down the column and a wide drop, for a foot that carries a
# reference current. A resistor with flip = 1 is drawn with its ends swapped.
# RL is drawn as two parallel halves, one over each half of Q1, which LVS
# merges. A MIM's first terminal is its top plate.

set devices {
    Q1a        npn   {nx 10}                               {c col      b base     e vss}
    Q1b        npn   {nx 10}                               {c col      b base     e vss}
    Qref       npn   {nx 1}                                {c refcol   b refbase  e vss}
    Q2a        npn   {nx 10}                               {c vdd      b col      e emitter}
    Q2b        npn   {nx 10}                               {c vdd      b col      e emitter}
    Q2c        npn   {nx 10}                               {c vdd      b col      e emitter}

    RLa        rppd  {w 10   l 4.2}                        {p vdd      m col}
    RLb        rppd  {w 10   l 4.2}                        {p vdd      m col}
    RF         rppd  {w 2    l 12.2   h 1 flip 1}          {p fbmid    m base}
    RB         rppd  {w 1    l 3.62   h 1}                 {p bias     m base}
    Rreplica   rppd  {w 1    l 93.1   h 1}                 {p drive    m refbase}
    Rtail      rppd  {w 1    l 30     h 1}                 {p tail     m tailfoot}
    Rfilter    rppd  {w 1    l 0.5}                        {p drive    m bias}
    Rlink      rppd  {w 2    l 0.5}                        {p iref     m nsink}
    Rout       rppd  {w 1    l 3.6}                        {p rfout    m vss}
    RFB        rppd  {w 4    l 2.9    flip 1}              {p fbsw     m fbcol}
    RBB        rppd  {w 0.5  l 38.6   h 1 flip 1}          {p fbbase   m vss}
    RBC        rppd  {w 0.5  l 9.46   h 1 flip 1}          {p fbcol    m vss}
    RBL        rppd  {w 0.5  l 38.6   h 1 flip 1}          {p loadsw   m vss}
    RLS        rppd  {w 20   l 1.6    flip 1}              {p col      m loadmid}
    Rdelay     rppd  {w 0.5  l 96     h 1}                 {p en_n     m offhold}

    C1         cmim  {w 18.4 l 18.4}                       {t rfin     b vss}
    Cb         cmim  {w 40   l 40}                         {t base     b rfb}
    CF         cmim  {w 11   l 11}                         {t col      b fbmid}
    CSB        cmim  {w 18.2 l 18.2}                       {t base     b fbbase}
    CSC        cmim  {w 33.5 l 33.5}                       {t col      b fbcol}
    CLS        cmim  {w 40   l 40}                         {t loadmid  b loadsw}
    CSW        cmim  {w 20   l 20}                         {t switch   b vss}
    Cout       cmim  {w 60   l 60}                         {t emitter  b rfout}
    Clead      cmim  {w 6.1  l 6.1}                        {t drive    b refbase}
    Cfilter    cmim  {w 36   l 36}                         {t bias     b vss}
    CFG        cmim  {w 14   l 14}                         {t fbgate   b vss}
    Cdelay     cmim  {w 11.5 l 11.5}                       {t offhold  b vss}
    Cpgate     cmim  {w 14.1 l 14.1}                       {t pgate    b vdd}

    Msink1     nmos  {w 150  l 0.5   ng 30 bare 1}         {d emitter  g nsink    s sinkfoot}
    Msink2     nmos  {w 150  l 0.5   ng 30 bare 1}         {d emitter  g nsink    s sinkfoot}
    Msink3     nmos  {w 150  l 0.5   ng 30 bare 1}         {d emitter  g nsink    s sinkfoot}
    Msink4     nmos  {w 150  l 0.5   ng 30 bare 1}         {d emitter  g nsink    s sinkfoot}
    Msw        nmos  {w 240  l 0.13  ng 48 bare 1}         {d sinkfoot g en       s vss}
    Mref       nmos  {w 10   l 0.5   ng 2 split 1 bare 1}  {d nsink    g nsink    s reffoot}

    MFB        nmos  {w 20   l 0.13  ng 4 bare 1}          {d fbsw     g fbgate   s fbbase}
    MLS        nmos  {w 72   l 0.13  ng 12 bare 1}         {d loadsw   g switch   s vss}
    MN1        nmos  {w 1    l 0.13  ng 1}                 {d lowgainb g lowgain  s vss}
    MN2        nmos  {w 2    l 0.13  ng 1}                 {d switch   g lowgainb s vss}
    MFD        nmos  {w 8    l 0.13  ng 2}                 {d vdd      g switch   s fbgate}
    MFP        nmos  {w 4    l 0.13  ng 1}                 {d fbgate   g lowgainb s vss}
    MFG        nmos  {w 1    l 1     ng 1}                 {d fbgate   g nsink    s vss}
    MCLB       nmos  {w 8    l 1.5   ng 2}                 {d vss      g lowgainb s vss}
    MP1        pmos  {w 2    l 0.13  ng 1}                 {d lowgainb g lowgain  s vdd}
    MP2        pmos  {w 1    l 1     ng 1}                 {d switch   g lowgainb s vdd}

    M1         nmos  {w 1    l 0.5   ng 1}                 {d mirror   g refcol   s tail}
    M2         nmos  {w 4    l 0.5   ng 2 split 1}         {d drive    g drive    s tail}
    M3         pmos  {w 2    l 0.5   ng 1}                 {d mirror   g mirror   s vdd}
    M4         pmos  {w 8    l 0.5   ng 4 split 1}         {d drive    g mirror   s vdd}
    Mtail      nmos  {w 2    l 0.13  ng 1}                 {d tailfoot g en       s vss}
    Mclamp     nmos  {w 4    l 0.13  ng 1}                 {d refcol   g refcol   s drive}
    Mcopy      nmos  {w 20   l 0.5   ng 4}                 {d copydrain g nsink   s reffoot}
    Mrefsw     nmos  {w 12   l 0.13  ng 4 foot 1}          {d reffoot  g en       s vss}
    Mcascode   nmos  {w 20   l 0.5   ng 4}                 {d pgate    g cbias    s copydrain}
    Mpdiode    pmos  {w 40   l 0.5   ng 8}                 {d pgate    g pgate    s vdd}
    Mpcopy     pmos  {w 56.6 l 0.5   ng 8}                 {d refcol   g pgate    s vdd}
    Mpstack    pmos  {w 10   l 0.5   ng 2}                 {d cbias    g pgate    s vdd}
    Mstart     pmos  {w 0.15 l 1     ng 1 raised 1}        {d cbias    g en_n     s vdd}
    Mstacktop  nmos  {w 5    l 0.5   ng 1}                 {d cbias    g cbias    s stackmid}
    Mstackfoot nmos  {w 5    l 0.5   ng 1}                 {d stackmid g stackmid s vss}
    Minvp      pmos  {w 1    l 0.13  ng 1}                 {d en_n     g en       s vdd}
    Minvn      nmos  {w 0.5  l 0.13  ng 1}                 {d en_n     g en       s vss}
    Moffbias   nmos  {w 2    l 0.13  ng 1}                 {d bias     g en_n     s vss}
    Moffdrive  nmos  {w 1    l 0.13  ng 1}                 {d drive    g en_n     s vss}
    Moffsink   nmos  {w 2    l 0.13  ng 1}                 {d nsink    g en_n     s vss}
    Moffref    nmos  {w 1    l 0.13  ng 1}                 {d refcol   g offhold  s vss}
    Moffpgate  pmos  {w 1    l 0.13  ng 1}                 {d pgate    g en       s vdd}
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The signal runs west to east along y = 0, the emitter line of the HBT row:
# rfb and Cb, Q1 in two halves with Qref between them, RL over each half, the
# collector to Q2, the sink rows under Q2, Cout and rfout. The feedback branch
# (CSB, MFB, RFB, CSC) and CF with RF stand above Cb in the west column, the
# load branch (RLS, CLS, MLS) above Q1, each strapped by hand with via arrays.
# The step decode lies in the north block and the bias in the south block,
# rows of kit cells with short local straps. x positions are HBT origins (the
# first emitter's centre).

set q1a_x        0.0
set qref_x      24.95
set q1b_x       33.25
set q2_x        {58.0 82.95 107.9}
set cb_x       -51.0
set cout_x     132.0

set sink_rows   {-10.5 -21.0}
set sink_x      {55.0 83.3 86.08}
set msw_x       70.9
set msw_y      -32.0
set foot_bars   {{-14.9 -11.1} {-25.4 -21.6}}

# north block, the step decode: origin of row A
set north_x     62.0
set north_y     30.5
# south block
set south_x     -2.0
set south_y    -98.0

# ------------------------------------------------------------------------------
# Local blocks
# ------------------------------------------------------------------------------
# Each block has row A (MOS and short resistors, one well a group, a tap
# strip under each group), Metal4 straps above it, then a strip of long
# resistors (name, x, level) and the MIMs (name, x) on top. Supply pins end on
# their group's tap strip, which joins the block's rails below it.

set north_groups {
    step_p  p {MP1 MP2}
    step_n  n {MN1 MN2 MCLB MFD MFP MFG}
}
set north_strip {}
set north_caps {
    CFG   10.0
    CSW   27.0
}
set north_tracks {
    vss                 0.8
    fbgate              0.4
    lowgain             0.4
    lowgainb            0.4
    nsink               0.4
    switch              0.4
    vdd                 0.8
}
# hand straps that join the block: net, x, y and level of the strap's end,
# width of its drop
set north_exits {
    nsink   53.8  -5.1   1  0.3
    fbgate  58.3  15.45  1  0.3
    switch  59.0  38.4   1  0.3
    lowgain 59.6  {}     0  0
}

set south_groups {
    bias_p  p {Mpdiode Mpcopy Mpstack Mstart M4.0 M4.1 M3 M4.2 M4.3 Moffpgate Minvp}
    bias_n  n {M2.0 M1 M2.1 Mclamp Mcascode Mcopy Mrefsw Mstacktop Mstackfoot Mtail
               Minvn Moffbias Moffdrive Moffsink Moffref Rfilter Rlink}
}
set south_strip {
    Rdelay    4    0
    Rreplica  2    1
    Rtail     98   1
}
set south_caps {
    Clead     56
    Cdelay    66
    Cpgate    80
}
set south_tracks {
    refcol              0.8
    refbase             0.4
    bias                0.4
    drive               0.4
    mirror              0.4
    tail                0.4
    tailfoot            0.4
    pgate               0.4
    stackmid            0.4
    cbias               0.4
    copydrain           0.4
    reffoot             0.4
    nsink               0.4
    en_n                0.4
    offhold             0.4
    en                  0.4
    iref                0.4
    vdd                 0.8
    vss                 0.8
}
set south_exits {
    refcol  27.0
    refbase 23.0
    bias     1.5
    reffoot 119.0
    nsink   121.0
    en      123.0
    iref    -6.0
}

# x positions where the block rails take no via stack, because a hand
# strap crosses them
set rail_keepout {}

set gap_device   1.6
set gap_group    5.0
set track_space  0.5
set drop_mos     0.2
set drop_wide    0.4

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc bbox {inst} {
    select cell $inst
    return [box values]
}

set metal_names {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5 6 metal6}
set via_names   {1 via1 2 via2 3 via3 4 via4 5 via5}

# vias from metal level "from" up to "to" on one small footprint
proc stack {x y w h from to} {
    global via_names
    for {set level $from} {$level < $to} {incr level} {
        rect [dict get $via_names $level] [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
            [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
}

# metal on every level from "from" to "to" over a rectangle, with via arrays
# between them; TopVia1 sits 0.5 um inside so that TopMetal1 encloses it
proc plate {from to x1 y1 x2 y2} {
    global metal_names via_names
    for {set level $from} {$level <= $to} {incr level} {
        rect [dict get $metal_names $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.5 : 0.06}]
        rect [dict get $via_names $level] [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

proc mim_terminals {inst b} {
    lassign $b x1 y1 x2 y2
    terminal $inst.t TopMetal1 [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]
    terminal $inst.b Metal5 [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]
}

# findlabel leaves the box where it was when the label is missing
proc label_at {inst name} {
    box -9000 -9000 -9000 -9000
    if {[catch {findlabel $inst/$name}]} {
        return {}
    }
    set b [box values]
    if {[lindex $b 0] == -9000} {
        return {}
    }
    return [list [lindex $b 0] [lindex $b 1]]
}

# terminal boxes for the current check
set terminals {}
proc terminal {name layer x1 y1 x2 y2} {
    global terminals
    lappend terminals [format "%-12s %-9s %9.3f %9.3f %9.3f %9.3f" $name $layer \
        [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

array set kind {}
array set size {}
array set nets {}
foreach {name type params terminals_of} $devices {
    set kind($name) $type
    set size($name) $params
    set nets($name) $terminals_of
}

set npn_cells {}
proc npn_cell {emitters} {
    global npn_cells env
    set cell npn13G2_x$emitters
    if {[lsearch $npn_cells $cell] < 0} {
        # the whole of Python's report goes to the log; Magic keeps only its first line
        if {[catch {exec $env(PYTHON_EXE) [file join $::script_dir npn_pcell.py] \
                        $cell $emitters $cell.gds} message]} {
            puts "npn_pcell.py failed for $cell:\n$message"
            quit -noprompt
        }
        gds read $cell.gds
        lappend npn_cells $cell
    }
    return $cell
}

# draws one device with its lower-left corner at (x, y) and returns its box
proc draw {inst x y} {
    global kind size
    set base [lindex [split $inst .] 0]
    set type $kind($base)
    set p $size($base)
    box $x $y $x $y
    set cell [string map {. _f} $inst]
    switch $type {
        nmos - pmos {
            set ng [dict get $p ng]
            set fingers $ng
            if {[dict exists $p split] && [dict get $p split]} {
                set fingers 1
            }
            set finger [expr {[dict get $p w] / $ng}]
            set contacts {topc 1}
            if {[dict exists $p raised]} {
                set contacts {topc 0}
            }
            if {[dict exists $p bare]} {
                lappend contacts viasrc 0 viadrn 0
            }
            magic::gencell sg13g2::sg13_lv_$type $cell w $finger l [dict get $p l] \
                nf $fingers conn_gates 1 viagate 0 botc 0 {*}$contacts
        }
        rppd {
            magic::gencell sg13g2::rppd $inst w [dict get $p w] l [dict get $p l] \
                bar 0 guard 0
            if {[dict exists $p h]} {
                select cell $inst
                rotate 90
            }
            # flip = 1 swaps the ends, so that p faces west or south
            if {[dict exists $p flip]} {
                select cell $inst
                if {[dict exists $p h]} {
                    sideways
                } else {
                    upsidedown
                }
            }
        }
        cmim {
            # the generator's 30 um limit is its own; the kit's rules set none
            magic::gencell sg13g2::cap_cmim $inst w [dict get $p w] l [dict get $p l] \
                wmax 100 lmax 100
        }
        npn {
            getcell [npn_cell [dict get $p nx]]
            identify $inst
        }
    }
    select cell $cell
    move to $x $y
    return [bbox $cell]
}

# source and drain columns of a MOS: list of {x net} and the column's y span
proc mos_columns {inst b} {
    global nets size
    set base [lindex [split $inst .] 0]
    set cell [string map {. _f} $inst]
    set terms $nets($base)
    set columns {}
    foreach name {D S D0 S0 D1 S1 D2 S2} {
        set at [label_at $cell $name]
        if {$at ne {}} {
            lappend columns [lindex $at 0]
        }
    }
    set columns [lsort -real -unique $columns]
    set p $size($base)
    set fingers [dict get $p ng]
    if {[dict exists $p split] && [dict get $p split]} {
        set fingers 1
    }
    set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
    set x0 [lindex $columns 0]
    set result {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend result [list [expr {$x0 + $k * $pitch}] [dict get $terms [expr {$k % 2 ? "s" : "d"}]]]
    }
    return [list $result [expr {[lindex $b 1] + 0.25}] [expr {[lindex $b 3] - 0.44}]]
}

# ------------------------------------------------------------------------------
# Pins of each kind for the local blocks
# ------------------------------------------------------------------------------
# pins: list of {net level x y width low}; level 1 Metal1, 2 Metal2, 5
# Metal5; low is the foot of a MOS column, or empty

set pins {}
proc pin {net level x y width {low {}}} {
    global pins
    lappend pins [list $net $level $x $y $width $low]
}

proc mos_pins {name b} {
    global nets size drop_mos feet
    set base [lindex [split $name .] 0]
    set inst [string map {. _f} $name]
    set terms $nets($base)
    set p $size($base)
    lassign [mos_columns $name $b] columns low high
    set y [lindex [label_at $inst [expr {[label_at $inst D] ne {} ? "D" : "D0"}]] 1]
    # terminal boxes around each column's label, on Metal1 in every kind of cell
    foreach column $columns {
        lassign $column x net
        set side [expr {$net eq [dict get $terms d] ? "d" : "s"}]
        if {[dict exists $p foot] && $side eq "s"} {
            # the foot's sources take their current along the whole finger
            terminal $base.$side Metal1 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        } else {
            terminal $base.$side Metal1 [expr {$x - 0.1}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.3}]
        }
    }
    foreach column $columns {
        lassign $column x net
        # Metal2 stub below each column keeps short columns above the M2 area rule
        if {![dict exists $p bare]} {
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.62}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
        }
        rect metal1 [expr {$x - 0.1}] [expr {$y - 0.62}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        pin $net [expr {[dict exists $p bare] ? 1 : 2}] $x $y $drop_mos \
            [expr {[dict exists $p foot] ? $low : {}}]
    }
    if {[dict exists $p raised]} {
        set gx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
        set half [expr {[dict get $p l] / 2.0}]
        set gy [expr {$y + [dict get $p w] / 2.0 + 0.5}]
        rect poly [expr {$gx - $half}] $y [expr {$gx + $half}] [expr {$gy + 0.25}]
        rect pc [expr {$gx - 0.18}] [expr {$gy - 0.18}] [expr {$gx + 0.18}] [expr {$gy + 0.18}]
        rect metal1 [expr {$gx - 0.25}] [expr {$gy - 0.25}] [expr {$gx + 0.25}] [expr {$gy + 0.25}]
        pin [dict get $terms g] 1 $gx $gy 0.3
        return
    }
    # gate bar carried out to the left, clear of the first column
    set gate [label_at $inst G]
    set gx [lindex $gate 0]
    set gy [lindex $gate 1]
    set px [expr {[lindex $b 0] - 0.55}]
    rect metal1 $px [expr {$gy - 0.105}] $gx [expr {$gy + 0.105}]
    rect metal1 [expr {$px - 0.15}] [expr {$gy - 0.15}] [expr {$px + 0.15}] [expr {$gy + 0.15}]
    pin [dict get $terms g] 1 $px $gy 0.3
}

proc res_pins {inst b} {
    global nets size drop_mos
    set terms $nets($inst)
    # both ends of an upright resistor share one x, so their drops are split
    set shift 0.0
    if {![dict exists $size($inst) h]} {
        set shift 0.25
    }
    foreach {label term sign} {R1 p 1 R2 m -1} {
        set at [label_at $inst $label]
        lassign $at x y
        # the end pads of a 0.5 um resistor are under the Metal2 area rule
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        pin [dict get $terms $term] 2 [expr {$x + $sign * $shift}] $y $drop_mos
    }
}

# MIM: Metal5 tab from the bottom plate and a TopMetal1 tab with a TopVia1
# landing, both hanging below the plate towards the straps
proc cmim_pins {inst b} {
    global nets
    set terms $nets($inst)
    lassign $b x1 y1 x2
    set width [expr {$x2 - $x1}]
    set xb [expr {$x1 + 0.25 * $width}]
    set xt [expr {$x1 + 0.75 * $width}]
    if {$width < 8} {
        set xb [expr {$x1 + 1.0}]
        set xt [expr {$x2 - 1.8}]
    }
    rect metal5 [expr {$xb - 0.5}] [expr {$y1 + 0.7}] [expr {$xb + 0.5}] [expr {$y1 - 1.5}]
    pin [dict get $terms b] 5 $xb [expr {$y1 - 1.0}] 0.4
    rect metal6 [expr {$xt - 1.0}] [expr {$y1 + 1.6}] [expr {$xt + 1.0}] [expr {$y1 - 3.6}]
    rect via5 [expr {$xt - 0.5}] [expr {$y1 - 2.2}] [expr {$xt + 0.5}] [expr {$y1 - 3.2}]
    pin [dict get $terms t] 5 $xt [expr {$y1 - 2.7}] 0.4
}

# drops of different nets must keep the metal space apart where they overlap
proc check_drops {pins layer space} {
    global track
    set drops {}
    foreach p $pins {
        lassign $p net level x y w local ty
        if {$layer eq "metal5"} {
            set w 0.4
        }
        if {$net ne $local} {
            set ty [lindex $track($net) 0]
        }
        lappend drops [list $net $x $w [expr {min($y, $ty) - 0.4}] [expr {max($y, $ty) + 0.4}]]
    }
    set drops [lsort -real -index 1 $drops]
    set count [llength $drops]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $drops $i] net x w lo hi
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $drops $j] other xo wo loo hio
            if {$xo - $x >= ($w + $wo) / 2.0 + $space} {
                break
            }
            if {$net ne $other && $lo < $hio && $loo < $hi} {
                error "$layer drops of $net and $other collide at x = $x and $xo"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Local block
# ------------------------------------------------------------------------------
# Returns a dict: exits (net -> {x y}), rails (vdd and vss -> {x1 y1 x2 y2}).
# The rails are TopMetal1 under the tap strips; a vdd strip reaches its rail
# on Metal2 under the vss rail.

proc block {name x0 y0 groups strip caps tracks exits} {
    global pins track kind gap_device gap_group track_space
    array unset track
    set pins {}

    # row A
    set x $x0
    set top_a $y0
    set wells {}
    foreach {group type members} $groups {
        set start $x
        foreach inst $members {
            set b [draw $inst $x $y0]
            set placed($inst) $b
            set x [expr {[lindex $b 2] + $gap_device}]
            set top_a [expr {max($top_a, [lindex $b 3])}]
        }
        lappend wells [list $group $type [expr {$start - 2.5}] [expr {$x - $gap_device + 1.0}]]
        set x [expr {$x - $gap_device + $gap_group}]
    }

    # tap strips under the row, rails under the strips
    set strip_y [expr {$y0 - 2.6}]
    set rail(vss) [list [expr {$strip_y - 5.6}] [expr {$strip_y - 2.2}]]
    set rail(vdd) [list [expr {$strip_y - 11.0}] [expr {$strip_y - 7.4}]]
    set left [lindex [lindex $wells 0] 2]
    set right [lindex [lindex $wells end] 3]
    foreach net {vss vdd} {
        lassign $rail($net) lo hi
        rect metal6 $left $lo $right $hi
    }
    foreach well $wells {
        lassign $well group type x1 x2
        if {$type eq "p"} {
            rect nwell $x1 [expr {$strip_y - 0.5}] $x2 [expr {$top_a + 1.0}]
            rect nsd [expr {$x1 + 0.5}] $strip_y [expr {$x2 - 0.5}] [expr {$strip_y + 1.0}]
            rect nsc [expr {$x1 + 0.7}] [expr {$strip_y + 0.3}] [expr {$x2 - 0.7}] [expr {$strip_y + 0.7}]
            set net vdd
        } else {
            rect psd [expr {$x1 + 0.5}] $strip_y [expr {$x2 - 0.5}] [expr {$strip_y + 1.0}]
            rect psc [expr {$x1 + 0.7}] [expr {$strip_y + 0.3}] [expr {$x2 - 0.7}] [expr {$strip_y + 0.7}]
            set net vss
        }
        set tap($group) $net
        rect metal1 [expr {$x1 + 0.6}] [expr {$strip_y + 0.2}] [expr {$x2 - 0.6}] [expr {$strip_y + 0.8}]
        rect via1 [expr {$x1 + 0.8}] [expr {$strip_y + 0.25}] [expr {$x2 - 0.8}] [expr {$strip_y + 0.75}]
        # Metal2 tabs from the strip to the rail every 10 um
        lassign $rail($net) lo hi
        set length [expr {$x2 - $x1 - 2.0}]
        set count [expr {max(1, int($length / 10.0))}]
        for {set k 0} {$k <= $count} {incr k} {
            set tx [expr {$x1 + 1.0 + $k * $length / $count}]
            set tx [expr {min(max($tx, $x1 + 1.8), $x2 - 1.8)}]
            set clear 1
            foreach {net_exit x_exit y_exit level_exit width_exit} $exits {
                if {abs($tx - $x_exit) < 1.6} {
                    set clear 0
                }
            }
            foreach x_avoid $::rail_keepout {
                if {abs($tx - $x_avoid) < 3.5} {
                    set clear 0
                }
            }
            if {!$clear} {
                continue
            }
            rect metal2 [expr {$tx - 0.9}] [expr {$strip_y + 0.8}] [expr {$tx + 0.9}] [expr {$lo + 0.2}]
            plate 2 6 [expr {$tx - 0.9}] [expr {$lo + 0.2}] [expr {$tx + 0.9}] [expr {$hi - 0.2}]
        }
    }

    # pins of row A, supply pins end on their strip
    set pins_a {}
    foreach {group type members} $groups {
        set pins {}
        foreach inst $members {
            set base [lindex [split $inst .] 0]
            switch $kind($base) {
                nmos - pmos { mos_pins $inst $placed($inst) }
                rppd        { res_pins $inst $placed($inst) }
            }
        }
        foreach p $pins {
            lassign $p net level x y w low
            lappend pins_a [list $net $level $x $y $w $tap($group) [expr {$strip_y + 0.5}] $low]
        }
    }

    # straps above row A, bottom up
    set y [expr {$top_a + 2.0}]
    foreach {names width} $tracks {
        foreach net $names {
            set track($net) [list [expr {$y + $width / 2.0}] $width]
        }
        set y [expr {$y + $width + $track_space}]
    }
    set top_tracks [expr {$y + 1.0}]

    # row B: the resistor strip 4 um above the straps, the MIMs on top of it
    set pins {}
    set base_b [expr {$top_tracks + 4.0}]
    foreach {inst x level} $strip {
        set b [draw $inst [expr {$x0 + $x}] [expr {$base_b + $level * 2.5}]]
        res_pins $inst $b
    }
    set base_caps [expr {$base_b + 2 * 2.5 + 4.5}]
    foreach {inst x} $caps {
        cmim_pins $inst [draw $inst [expr {$x0 + $x}] $base_caps]
    }
    set pins_b {}
    foreach p $pins {
        lappend pins_b [concat [lrange $p 0 4] [list none 0]]
    }

    # a hand strap that ends at (x, y) on its level joins the block as a pin:
    # from below on Metal3 like row A, from above on Metal5 like row B
    foreach {net x y level width} $exits {
        if {$y eq {}} {
            continue
        }
        if {$level == 5 || ($level >= 2 && $y > $y0)} {
            lappend pins_b [list $net $level $x $y $width none 0]
        } else {
            lappend pins_a [list $net $level $x $y $width none 0]
        }
    }

    # spans of each strap
    array set span {}
    foreach p [concat $pins_a $pins_b] {
        lassign $p net level x y w local
        if {$net eq $local} {
            continue
        }
        if {![info exists track($net)]} {
            error "$name: net $net has no strap"
        }
        if {[info exists span($net)]} {
            lassign $span($net) lo hi
            set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            set span($net) [list $x $x]
        }
    }
    foreach {net x y level width} $exits {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
    # supply straps for pins off their group's tap, tied to the rails east
    # of the row
    foreach net {vss vdd} offset {2.0 4.0} {
        if {[info exists track($net)]} {
            set xr [expr {$right + $offset}]
            lassign $span($net) lo hi
            set span($net) [list [expr {min($lo, $xr)}] [expr {max($hi, $xr)}]]
            lassign $rail($net) lo hi
            set ty [lindex $track($net) 0]
            rect metal3 [expr {$xr - 0.3}] [expr {$lo + 1.0}] [expr {$xr + 0.3}] $ty
            stack $xr $ty 0.6 0.4 3 4
            plate 3 6 [expr {$xr - 0.9}] [expr {$lo + 0.2}] [expr {$xr + 0.9}] [expr {$hi - 0.2}]
            rect metal6 $right $lo [expr {$xr + 0.9}] $hi
        }
    }
    check_drops $pins_a metal3 0.21
    check_drops $pins_b metal5 0.21
    foreach {names width} $tracks {
        foreach a $names {
            if {![info exists span($a)]} {
                error "$name: net $a has a strap but no pin"
            }
            foreach b $names {
                if {$a ne $b && [lindex $span($a) 0] <= [lindex $span($b) 1] + 1.0
                    && [lindex $span($b) 0] <= [lindex $span($a) 1] + 1.0} {
                    error "$name: nets $a and $b overlap on their shared strap"
                }
            }
        }
    }
    foreach net [array names span] {
        lassign $span($net) lo hi
        lassign $track($net) ty tw
        rect metal4 [expr {$lo - 0.3}] [expr {$ty - $tw / 2.0}] [expr {$hi + 0.3}] [expr {$ty + $tw / 2.0}]
    }

    # drops: row A on Metal3, row B on Metal5, onto the straps with a via
    foreach p $pins_a {
        lassign $p net level x y w local ty low
        if {$net ne $local} {
            set ty [lindex $track($net) 0]
        }
        if {$net eq $local && $low ne {}} {
            # a foot that carries a reference current (size key foot): one
            # cut a level every 0.5 um down the column below the pin, a
            # 0.6 um drop from there and four cuts a level onto the strip;
            # other nets' drops start 0.16 um below their pins
            set top [expr {$y - 0.45}]
            rect metal3 [expr {$x - 0.3}] $ty [expr {$x + 0.3}] $top
            for {set yc [expr {$top - 0.16}]} {$yc >= $low + 0.45} {set yc [expr {$yc - 0.5}]} {
                stack $x $yc 0.2 0.32 $level 3
            }
            stack $x $ty 1.8 0.32 1 3
        }
        stack $x $y $w 0.32 $level 3
        if {$level == 1 && $w >= 0.3} {
            rect metal2 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
        }
        rect metal3 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] $ty
        if {$net eq $local} {
            stack $x $ty $w 0.32 1 3
            rect metal2 [expr {$x - 0.3}] [expr {$ty - 0.16}] [expr {$x + 0.3}] [expr {$ty + 0.16}]
        } else {
            stack $x $ty $w 0.32 3 4
        }
    }
    foreach p $pins_b {
        lassign $p net level x y w
        set ty [lindex $track($net) 0]
        # three cuts a level where the strap carries current
        set h [expr {$w >= 0.6 ? 1.3 : 0.4}]
        set w [expr {max($w, 0.4)}]
        if {$level < 5} {
            stack $x $y 0.4 $h $level 5
        }
        rect metal5 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] $ty
        stack $x $ty 0.4 $h 4 5
    }

    set result [dict create]
    foreach net [array names span] {
        dict set result ends $net [list [expr {[lindex $span($net) 0] - 0.2}] [lindex $track($net) 0]]
    }
    foreach net {vss vdd} {
        lassign $rail($net) lo hi
        dict set result rail $net [list $left $lo $right $hi]
    }
    dict set result top [expr {$base_caps}]
    puts "block $name: x $left $right, y [lindex $rail(vdd) 0] $base_caps"
    return $result
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

set script_dir [file dirname [file normalize [info script]]]

drc off
gds readonly true
gds rescale false
load lna_core

# ------------------------------------------------------------------------------
# HBT row
# ------------------------------------------------------------------------------
# npn13G2 cell: emitter k at 1.85 k from the origin, each with its own Metal1
# and the cell's Metal2 bar over all of them; collector bar above, base bar
# below, both Metal1.

# Magic's box of the kit cell lies 0.07 um inside the cell's outline on every
# side, so the cell is placed by that box
proc place_npn {inst ox} {
    global size
    set b [draw $inst [expr {$ox - 3.28}] -3.26]
    set emitters [dict get $size($inst) nx]
    set last [expr {1.85 * ($emitters - 1)}]
    # the cell's emitter pin is its Metal2 bar
    terminal $inst.e Metal2 [expr {$ox - 0.745}] -0.785 [expr {$ox + $last + 0.745}] 0.77
    if {$emitters == 1} {
        terminal $inst.c Metal1 [expr {$ox - 0.925}] 1.01 [expr {$ox + 0.925}] 1.25
    } else {
        terminal $inst.c Metal1 [expr {$ox - 0.925}] 1.02 [expr {$ox + $last + 0.925}] 1.46
    }
    return $b
}

foreach inst {Q1a Qref Q1b} ox [list $q1a_x $qref_x $q1b_x] {
    place_npn $inst $ox
}
foreach inst {Q2a Q2b Q2c} ox $q2_x {
    place_npn $inst $ox
}

# Q1 emitters straight up to the vss plate: Via2 over each emitter bar, then
# Metal3 to TopMetal1 with arrays south of the row
# Q1's Metal2 bars are carried down over the base bars, so that Via2 has
# room for the cuts that the emitter budget needs
foreach ox [list $q1a_x $q1b_x] {
    rect metal2 [expr {$ox - 0.925}] -4.5 [expr {$ox + 17.575}] 0.77
    rect via2 [expr {$ox - 0.865}] -4.44 [expr {$ox + 17.515}] 0.71
}
rect via2 [expr {$qref_x - 0.865}] -0.725 [expr {$qref_x + 0.865}] 0.71
rect metal3 -3.35 -9.0 53.25 0.77
plate 3 6 -3.35 -9.0 53.25 0.77

# Q1 base: both ends of each bar down a wide Metal1 column under the vss
# plate into the base strap south of it, Metal1 to Metal4, fed from Cb's top
# plate by the tower at its west end. Metal2 breaks for Qref's two lines,
# which the other levels bridge. The strap keeps 0.6 um from the vss plate
# and stays off Metal5, under the vss plane, to hold the base capacitance.
set base_strap {-9.5 -13.0 52.8 -9.6}
set qref_gap   [list [expr {$qref_x - 2.29}] [expr {$qref_x + 2.29}]]
lassign $base_strap bx1 by1 bx2 by2
foreach {x1 x2} [list -5.2 -0.675  17.325 20.6  29.4 32.575  50.575 52.8] {
    rect metal1 $x1 $by2 $x2 -1.02
}
foreach metal {metal1 metal3 metal4} {
    rect $metal $bx1 $by1 $bx2 $by2
}
# Metal2 stops short of the sink's foot bar in the east
foreach {x1 x2} [list $bx1 [lindex $qref_gap 0]  [lindex $qref_gap 1] 50.25] {
    rect metal2 $x1 $by1 $x2 $by2
    rect via1 [expr {$x1 + 0.06}] [expr {$by1 + 0.06}] [expr {$x2 - 0.06}] [expr {$by2 - 0.06}]
    rect via2 [expr {$x1 + 0.06}] [expr {$by1 + 0.06}] [expr {$x2 - 0.06}] [expr {$by2 - 0.06}]
}
rect via3 [expr {$bx1 + 0.06}] [expr {$by1 + 0.06}] [expr {$bx2 - 0.06}] [expr {$by2 - 0.06}]
foreach inst {Q1a Q1b} ox [list $q1a_x $q1b_x] {
    terminal $inst.b Metal1 [expr {$ox - 0.975}] -1.26 [expr {$ox + 17.625}] -1.02
}

# Q1 collectors: Via1 along each bar, a Metal2 plate north to RL's lower end,
# and a bridge over Qref that carries col to the follower
foreach inst {Q1a Q1b} ox [list $q1a_x $q1b_x] rl {RLa RLb} {
    rect via1 [expr {$ox - 0.865}] 1.02 [expr {$ox + 17.515}] 1.46
    set b [draw $rl [expr {$ox + 8.325 - 5.2}] 5.0]
    rect metal2 [expr {$ox - 0.925}] 1.02 [expr {$ox + 17.575}] [expr {[lindex $b 1] + 0.6}]
    # the cell's Via1 row on each end is joined by two more rows beyond the
    # body, on Metal1 widened there
    lassign [label_at $rl R2] x y
    terminal $rl.m Metal1 [expr {$x - 4.98}] [expr {$y - 0.145}] [expr {$x + 4.98}] [expr {$y + 0.145}]
    rect metal1 [expr {$x - 4.98}] [expr {$y - 1.4}] [expr {$x + 4.98}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 4.88}] [expr {$y - 1.34}] [expr {$x + 4.88}] [expr {$y - 0.395}]
    # upper end to the vdd rail
    # upper end to the vdd rail
    lassign [label_at $rl R1] x y
    terminal $rl.p Metal1 [expr {$x - 4.98}] [expr {$y - 0.145}] [expr {$x + 4.98}] [expr {$y + 0.145}]
    rect metal1 [expr {$x - 4.98}] [expr {$y - 0.145}] [expr {$x + 4.98}] [expr {$y + 1.4}]
    rect via1 [expr {$x - 4.88}] [expr {$y + 0.395}] [expr {$x + 4.88}] [expr {$y + 1.34}]
    rect metal2 [expr {$x - 5.0}] [expr {$y - 0.3}] [expr {$x + 5.0}] [expr {$y + 3.6}]
    plate 2 6 [expr {$x - 5.0}] [expr {$y + 0.4}] [expr {$x + 5.0}] [expr {$y + 3.6}]
}
rect metal2 -0.925 3.0 55.0 3.6

# col down to the follower's bases, which one Metal1 line joins
rect metal2 53.5 -1.45 55.0 3.6
rect via1 53.6 -1.39 54.9 -1.08
rect metal1 53.5 -1.45 56.8 -1.02
rect metal1 56.8 -1.26 [expr {[lindex $q2_x end] + 17.625}] -1.02

# Q2 collectors: Via1 along each bar and a plate up to the vdd rail
foreach ox $q2_x {
    rect via1 [expr {$ox - 0.865}] 1.02 [expr {$ox + 17.515}] 1.46
    rect metal2 [expr {$ox - 0.925}] 1.02 [expr {$ox + 17.575}] 9.0
    plate 2 6 [expr {$ox - 0.925}] 6.0 [expr {$ox + 17.575}] 9.0
}

# vdd rail, TopMetal1 over the RL stacks and the Q2 collectors
rect metal6 -3.35 11.6 128.0 17.6
rect metal6 54.65 6.0 128.0 17.6

# Q2 emitters: Via2 over each bar onto the emitter plate, which covers the
# sink rows
foreach ox $q2_x {
    rect via2 [expr {$ox - 0.865}] -0.725 [expr {$ox + 17.515}] 0.71
}
# the plate covers the sink rows but not their foot bars
rect metal3 54.65 -3.4 127.9 0.77
rect metal3 54.65 -10.7 117.9 -3.4
rect metal3 54.65 -20.5 112.9 -15.3
# two links over the upper foot bar carry the lower row's half of the
# current, 1.8 mA each: 3.5 um keeps Metal3 under a third of its rating
rect metal3 56.0 -15.3 59.5 -10.7
rect metal3 107.5 -15.3 111.0 -10.7

# ------------------------------------------------------------------------------
# Sink
# ------------------------------------------------------------------------------
# Two rows of two sink units with a finger of Mref between them. Drains rise
# through Via1 and Via2 on every column to the emitter plate; sources run down
# on Metal2 to a foot bar under their row. The bars join at both ends and
# feed Msw, whose sources rise to the vss plate on Metal5.

set rows {{Msink1 Mref.0 Msink2} {Msink3 Mref.1 Msink4}}
foreach row $rows y $sink_rows bar $foot_bars {
    lassign $bar bar_lo bar_hi
    foreach inst $row x $sink_x {
        set b [draw $inst $x $y]
        lassign [mos_columns $inst $b] columns low high
        set gate_y [expr {[lindex $b 3] - 0.15}]
        foreach column $columns {
            lassign $column cx net
            set x1 [expr {$cx - 0.13}]
            set x2 [expr {$cx + 0.13}]
            set base [lindex [split $inst .] 0]
            terminal $base.[expr {$net eq "emitter" || $net eq "nsink" ? "d" : "s"}] Metal1 $x1 $low $x2 $high
            rect metal2 $x1 $low $x2 $high
            rect via1 $x1 [expr {$low + 0.06}] $x2 [expr {$high - 0.06}]
            switch $net {
                emitter {
                    rect via2 $x1 [expr {$low + 0.12}] $x2 [expr {$high - 0.12}]
                }
                sinkfoot {
                    # wider than the column, since each source stripe
                    # carries its share down to the foot bar
                    rect metal2 [expr {$cx - 0.25}] $bar_hi [expr {$cx + 0.25}] $high
                }
                nsink {
                    # Mref's drain meets its gate on Metal1
                    rect metal1 $x1 $high $x2 $gate_y
                }
                reffoot {
                    # up through a hole in the emitter plate to the reffoot strap
                    rect metal2 $x1 $low $x2 $high
                    set mid [expr {($low + $high) / 2.0}]
                    box [expr {$cx - 0.8}] [expr {$mid - 2.2}] [expr {$cx + 0.8}] [expr {$mid + 2.2}]
                    erase metal3
                    rect metal3 $x1 [expr {$mid - 1.5}] $x2 [expr {$mid + 1.5}]
                    rect via2 $x1 [expr {$mid - 1.44}] $x2 [expr {$mid + 1.44}]
                    rect metal4 [expr {$cx - 0.3}] [expr {$mid - 1.5}] [expr {$cx + 0.3}] [expr {$mid + 1.5}]
                    rect via3 $x1 [expr {$mid - 1.44}] $x2 [expr {$mid + 1.44}]
                    rect metal4 $cx [expr {$mid - 0.3}] 119.3 [expr {$mid + 0.3}]
                }
            }
        }
        # gate bars of the row on one Metal1 line
        rect metal1 [lindex $b 0] [expr {[lindex $b 3] - 0.23}] [lindex $b 2] [expr {[lindex $b 3] - 0.07}]
    }
    rect metal1 53.65 [expr {$y + 5.55 - 0.23}] 121.3 [expr {$y + 5.55 - 0.07}]
    rect metal2 [expr {[lindex $sink_x 0] - 4.5}] $bar_lo 117.5 $bar_hi
}
# the lower bar feeds the foot switch, so it is doubled on Metal3
lassign [lindex $foot_bars end] bar_lo bar_hi
rect metal3 [expr {[lindex $sink_x 0] - 4.5}] $bar_lo 117.5 $bar_hi
rect via2 [expr {[lindex $sink_x 0] - 4.44}] [expr {$bar_lo + 0.06}] 117.44 [expr {$bar_hi - 0.06}]

# foot bars joined at both ends
rect metal2 50.5 [lindex [lindex $foot_bars end] 0] 54.5 [lindex [lindex $foot_bars 0] 1]
rect metal2 113.5 [lindex [lindex $foot_bars end] 0] 117.5 [lindex [lindex $foot_bars 0] 1]

# foot switch: drains up to the lower bar, sources up to the vss plate
set b [draw Msw $msw_x $msw_y]
lassign [mos_columns Msw $b] columns low high
set bar_lo [lindex [lindex $foot_bars end] 0]
foreach column $columns {
    lassign $column cx net
    set x1 [expr {$cx - 0.13}]
    set x2 [expr {$cx + 0.13}]
    terminal Msw.[expr {$net eq "sinkfoot" ? "d" : "s"}] Metal1 $x1 $low $x2 $high
    rect metal2 $x1 $low $x2 $high
    rect via1 $x1 [expr {$low + 0.06}] $x2 [expr {$high - 0.06}]
    if {$net eq "sinkfoot"} {
        # Metal2 and Metal3 in parallel up to the lower foot bar; the end
        # stripes, which the bar feeds first, are widened outward
        if {$cx == [lindex $columns 0 0]} {
            set x1 [expr {$x1 - 0.8}]
        }
        if {$cx == [lindex $columns end 0]} {
            set x2 [expr {$x2 + 0.8}]
        }
        rect metal2 $x1 [expr {$high - 0.3}] $x2 $bar_lo
        rect metal3 $x1 [expr {$high - 0.3}] $x2 $bar_lo
        set x1 [expr {$cx - 0.13}]
        set x2 [expr {$cx + 0.13}]
        rect metal2 $x1 $low $x2 $bar_lo
        rect metal3 $x1 $low $x2 $bar_lo
        rect via2 $x1 [expr {$low + 0.12}] $x2 [expr {$high - 0.12}]
    } else {
        rect metal2 $x1 $low $x2 $high
        # down to the plate over the ptap, whose arrays join every column
        for {set level 1} {$level <= 4} {incr level} {
            rect [dict get $metal_names $level] $x1 [expr {$msw_y - 0.3}] $x2 $low
        }
        for {set level 2} {$level <= 4} {incr level} {
            rect [dict get $via_names $level] $x1 [expr {$low + 0.12}] $x2 [expr {$high - 0.12}]
            rect [dict get $metal_names [expr {$level + 1}]] $x1 $low $x2 $high
        }
    }
}
rect metal5 [lindex $b 0] [expr {$low - 0.5}] [lindex $b 2] [expr {$high + 0.2}]
plate 5 6 [lindex $b 0] [expr {$msw_y - 6.0}] [lindex $b 2] [expr {$low - 0.5}]
rect metal1 [lindex $b 2] [expr {[lindex $b 3] - 0.23}] 123.3 [expr {[lindex $b 3] - 0.07}]
rect metal1 [lindex $b 0] [expr {[lindex $b 3] - 0.23}] [lindex $b 2] [expr {[lindex $b 3] - 0.07}]

# ptap under the foot switch, which is too far from the HBT rings for LU.b
rect psd [lindex $b 0] [expr {$msw_y - 1.6}] [lindex $b 2] [expr {$msw_y - 0.6}]
rect psc [expr {[lindex $b 0] + 0.2}] [expr {$msw_y - 1.3}] [expr {[lindex $b 2] - 0.2}] [expr {$msw_y - 0.9}]
plate 1 5 [expr {[lindex $b 0] + 0.1}] [expr {$msw_y - 1.4}] [expr {[lindex $b 2] - 0.1}] [expr {$msw_y - 0.25}]
set msw_box $b

# nsink from the bias block meets both gate lines on the east; en meets the
# foot switch's gate line; reffoot leaves Mref on Metal4
foreach y $sink_rows {
    stack 121.0 [expr {$y + 5.55 - 0.15}] 0.4 0.4 1 5
}
stack 119.0 [expr {[lindex $sink_rows 1] + 2.75 - 0.095}] 0.4 0.4 4 5
rect metal5 120.8 [expr {[lindex $sink_rows 1] + 5.4}] 121.2 [expr {[lindex $sink_rows 0] + 5.4}]
rect metal4 118.7 [expr {[lindex $sink_rows 1] + 2.3}] 119.3 [expr {[lindex $sink_rows 0] + 3.2}]

# vss plane on TopMetal1 over the sink and under Q1, with an arm west to C1
# TopMetal1 wider than 30 um needs slits, so the plane is drawn as stripes
# joined at both ends
rect metal6 -3.35 -20.5 117.9 -11.0
rect metal6 -3.35 -38.0 117.9 -22.5
rect metal6 -3.35 -38.0 6.65 -9.0
rect metal6 6.65 -11.0 53.25 -9.0
rect metal6 104.0 -38.0 116.0 -11.0
rect metal6 -30.0 -38.0 -3.35 -27.0

# ------------------------------------------------------------------------------
# Input and output
# ------------------------------------------------------------------------------

# Cb west of Q1: top plate (base) east on TopMetal1 onto the tower at the
# base strap's west end, bottom plate (rfb) west to the pin
set b [draw Cb $cb_x -25.6]
lassign $b x1 y1 x2 y2
set tower [list $bx1 $by1 -5.2 -3.0]
rect metal6 [expr {$x2 - 1.6}] [lindex $tower 1] {*}[lrange $tower 2 3]
plate 1 6 {*}$tower
terminal Cb.t TopMetal1 [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]
rect metal5 [expr {$x1 - 1.5}] -6.0 [expr {$x1 + 0.7}] -4.0
set rfb_pin [list [expr {$x1 - 1.4}] -5.0]

# C1 at the rfin pin, south of Cb
set b [draw C1 $cb_x -50.0]
lassign $b x1 y1 x2 y2
rect metal6 [expr {$x1 - 1.5}] -41.2 [expr {$x1 + 1.6}] -39.2
set rfin_pin [list [expr {$x1 - 1.4}] -40.2]
rect metal5 [expr {$x2 - 0.7}] -36.5 -28.0 -33.5
plate 5 6 -30.0 -36.5 -28.0 -33.5

# RB under the base strap, lying in the direction of its replica
set b [draw RB 0.0 -17.0]
lassign [label_at RB R1] bias_x bias_y
lassign [label_at RB R2] rb_base_x rb_base_y
rect metal1 [expr {$rb_base_x - 0.15}] $rb_base_y [expr {$rb_base_x + 0.15}] [expr {$by1 + 0.5}]
rect metal2 [expr {$bias_x - 0.3}] -40.0 [expr {$bias_x + 0.3}] [expr {$bias_y + 0.2}]

# Qref's collector and base run south on Metal2 to the bias block
rect via1 [expr {$qref_x - 0.8}] 1.03 [expr {$qref_x + 0.8}] 1.23
rect metal2 [expr {$qref_x - 0.925}] 1.02 [expr {$qref_x + 2.05}] 1.8
rect metal2 [expr {$qref_x + 1.25}] -40.0 [expr {$qref_x + 2.05}] 1.25
rect via1 [expr {$qref_x - 0.9}] -1.24 [expr {$qref_x - 0.35}] -1.04
rect metal2 [expr {$qref_x - 1.35}] -1.26 [expr {$qref_x - 0.35}] -1.02
rect metal2 [expr {$qref_x - 2.05}] -40.0 [expr {$qref_x - 1.45}] -1.02
rect metal2 [expr {$qref_x - 2.05}] -1.26 [expr {$qref_x - 1.35}] -1.02

# Cout east of the follower: emitter plate up to TopMetal1 and into the top
# plate, bottom plate (rfout) east to the pin and down to Rout
set b [draw Cout $cout_x -50.0]
lassign $b x1 y1 x2 y2
mim_terminals Cout $b
plate 3 6 122.0 -3.4 127.9 0.77
rect metal6 127.9 -3.4 [expr {$x1 + 1.6}] 0.77
rect metal5 [expr {$x2 - 0.7}] -21.0 [expr {$x2 + 1.5}] -19.0
set rfout_pin [list [expr {$x2 + 1.4}] -20.0]
set b [draw Rout 124.6 -49.0]
lassign [label_at Rout R1] x y
stack $x $y 0.4 0.4 2 5
rect metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x1 + 0.7}] [expr {$y + 0.3}]
lassign [label_at Rout R2] x y
rect metal2 113.5 [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
plate 2 6 113.5 [expr {$y - 1.0}] 115.5 [expr {$y + 1.0}]

# ------------------------------------------------------------------------------
# Collector plate
# ------------------------------------------------------------------------------
# Metal3 to Metal5 over Q1's collector plates, a TopMetal1 pad over the row
# and a Metal3 and Metal4 corridor north between RL's halves to RLS. The pad
# feeds the TopMetal2 strap to CSC and CF in the west column.

set col_plate {-0.925 1.4 9.0 5.3}
set col_pad   {-3.0 2.45 9.0 8.6}
set corridor  {13.6 34.0 19.1}
lassign $col_plate cx1 cy1 cx2 cy2
lassign $corridor kx1 kx2 ky2
rect via2 [expr {$cx1 + 0.06}] 1.46 [expr {$cx2 - 0.06}] 5.24
rect via2 [expr {$kx1 + 0.06}] 1.46 17.515 5.24
rect via2 17.7 3.06 32.2 3.54
rect via2 32.385 1.46 [expr {$kx2 - 0.06}] 5.24
foreach metal {metal3 metal4 metal5} {
    rect $metal $cx1 $cy1 $cx2 $cy2
}
rect via3 [expr {$cx1 + 0.06}] [expr {$cy1 + 0.06}] [expr {$cx2 - 0.06}] [expr {$cy2 - 0.06}]
rect via4 [expr {$cx1 + 0.06}] [expr {$cy1 + 0.06}] [expr {$cx2 - 0.06}] [expr {$cy2 - 0.06}]
rect metal6 {*}$col_pad
rect via5 [expr {$cx1 + 0.5}] [expr {[lindex $col_pad 1] + 0.5}] [expr {$cx2 - 0.5}] [expr {$cy2 - 0.5}]
foreach metal {metal3 metal4} {
    rect $metal $kx1 $cy1 $kx2 $cy2
    rect $metal 16.0 $cy2 30.0 $ky2
}
rect via3 [expr {$kx1 + 0.06}] [expr {$cy1 + 0.06}] [expr {$kx2 - 0.06}] [expr {$cy2 - 0.06}]
rect via3 16.06 [expr {$cy2 + 0.4}] 29.94 [expr {$ky2 - 0.06}]

# ------------------------------------------------------------------------------
# Feedback branches, west column
# ------------------------------------------------------------------------------
# CSB stands on Cb, whose top plate it shares on TopMetal1; CSC and CF share
# the collector on TopMetal1 above it. MFB lies under CSB and RFB under CSC,
# so each reaches its MIM's bottom plate straight up through via arrays; RF
# lies under CF with its base end out to the east. The bleeds lie under the
# MIMs and return to vss on a Metal3 spine beside CF.

# the head of a resistor at its label: Metal1 box across the head
proc res_head {inst label} {
    global size
    lassign [label_at $inst $label] x y
    set half [expr {[dict get $size($inst) w] / 2.0 - 0.05}]
    if {[dict exists $size($inst) h]} {
        return [list [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] [expr {$y + $half}]]
    }
    return [list [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]]
}

# metal from a resistor head outward by "reach", levels 1 to "top" with via
# arrays; Via1 stays 0.4 um clear of the label so that it misses the cell's
# own row of cuts under the head
proc head_tower {inst label reach top} {
    global size
    lassign [res_head $inst $label] x1 y1 x2 y2
    lassign [label_at $inst $label] lx ly
    lassign [bbox $inst] bx1 by1 bx2 by2
    if {[dict exists $size($inst) h]} {
        set sign [expr {$lx > ($bx1 + $bx2) / 2.0 ? 1 : -1}]
        set far [expr {$lx + $sign * ($reach + 0.1)}]
        set box [list [expr {min($x1, $far)}] $y1 [expr {max($x2, $far)}] $y2]
        set cuts [list [expr {min($lx + $sign * 0.4, $far)}] $y1 [expr {max($lx + $sign * 0.4, $far)}] $y2]
    } else {
        set sign [expr {$ly > ($by1 + $by2) / 2.0 ? 1 : -1}]
        set far [expr {$ly + $sign * ($reach + 0.1)}]
        set box [list $x1 [expr {min($y1, $far)}] $x2 [expr {max($y2, $far)}]]
        set cuts [list $x1 [expr {min($ly + $sign * 0.4, $far)}] $x2 [expr {max($ly + $sign * 0.4, $far)}]]
    }
    rect metal1 {*}$box
    plate 2 $top {*}$box
    lassign $cuts cx1 cy1 cx2 cy2
    rect via1 [expr {$cx1 + 0.06}] [expr {$cy1 + 0.06}] [expr {$cx2 - 0.06}] [expr {$cy2 - 0.06}]
    return $box
}

# columns of a hand-drawn switch: terminals on each column's Metal1, the
# drains on Metal2 from d_edge up to the drain bar's top and the sources from
# the source bar's bottom up to s_edge, Via1 0.1 um inside each; the two sides'
# Metal2 overlap little, because metal of one side over the other's columns
# adds to the switch's off capacitance
proc switch_columns {inst drain d_edge s_edge drain_top source_bottom} {
    lassign [mos_columns $inst [bbox $inst]] columns low high
    foreach column $columns {
        lassign $column cx net
        set x1 [expr {$cx - 0.13}]
        set x2 [expr {$cx + 0.13}]
        terminal $inst.[expr {$net eq $drain ? "d" : "s"}] Metal1 $x1 $low $x2 $high
        if {$net eq $drain} {
            rect via1 $x1 [expr {$d_edge + 0.1}] $x2 [expr {$high - 0.06}]
            rect metal2 $x1 $d_edge $x2 $drain_top
        } else {
            rect via1 $x1 [expr {$low + 0.06}] $x2 [expr {$s_edge - 0.1}]
            rect metal2 $x1 $source_bottom $x2 $s_edge
        }
    }
}

# a bleed's ends: p up to its MIM's bottom plate, m on Metal2 east to the
# spine at via_x; the end pads of a 0.5 um resistor are under the Metal2 area
# rule
proc bleed {inst x y via_x} {
    draw $inst $x $y
    lassign [label_at $inst R1] px py
    lassign [label_at $inst R2] mx my
    rect metal2 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
    stack $px $py 0.4 0.4 2 5
    rect metal2 [expr {$mx - 0.2}] [expr {$my - 0.3}] [expr {$via_x + 0.3}] [expr {$my + 0.3}]
    rect via2 [expr {$via_x - 0.2}] [expr {$my - 0.2}] [expr {$via_x + 0.2}] [expr {$my + 0.2}]
}

set spine {-5.6 -5.0}
set csb [draw CSB $cb_x 17.4]
set csc [draw CSC $cb_x 41.6]
set cf  [draw CF -14.5 41.6]
foreach inst {CSB CSC CF} b [list $csb $csc $cf] {
    mim_terminals $inst $b
}
# base from Cb's plate into CSB's, collector from CF's into CSC's
rect metal6 -50.2 14.6 -32.4 18.4
rect metal6 -17.3 42.4 -13.5 53.0

# vss spine onto the vss plate
lassign $spine sx1 sx2
rect metal3 $sx1 -0.5 $sx2 56.0
rect metal3 $sx1 -0.5 -3.0 0.5

# MFB: drains north on Metal2 to RFB, sources south to a bar whose tower
# rises into CSB, each side's Metal2 over its own half of the columns
set b [draw MFB -36.0 28.5]
lassign [mos_columns MFB $b] columns low high
lassign $b mx1 my1 mx2 my2
set drain_bar [list [expr {$my2 + 0.35}] [expr {$my2 + 0.95}]]
set source_bar [list [expr {$low - 2.2}] [expr {$low - 0.5}]]
set mid [expr {($low + $high) / 2.0}]
switch_columns MFB fbsw [expr {$mid + 0.12}] [expr {$mid - 0.12}] [lindex $drain_bar 1] [lindex $source_bar 1]
rect metal2 $mx1 {*}[lrange $drain_bar 0 0] $mx2 [lindex $drain_bar 1]
plate 2 5 [expr {$mx1 - 1.0}] [lindex $source_bar 0] [expr {$mx2 + 1.0}] [lindex $source_bar 1]
# gate bar east, then fbgate on Metal1 under Cb and the HBT row to the decode
rect metal1 $mx1 [expr {$my2 - 0.23}] $mx2 [expr {$my2 - 0.07}]
rect metal1 $mx2 [expr {$my2 - 0.23}] -30.7 [expr {$my2 - 0.07}]
rect metal1 -31.0 15.3 -30.7 [expr {$my2 - 0.07}]
rect metal1 -31.0 15.3 58.45 15.6
# substrate tie west of MFB, on Metal2 to the spine
set tx [expr {$mx1 - 3.0}]
rect psd $tx $my1 [expr {$tx + 1.0}] $my2
rect psc [expr {$tx + 0.3}] [expr {$my1 + 0.2}] [expr {$tx + 0.7}] [expr {$my2 - 0.2}]
rect metal1 [expr {$tx + 0.2}] [expr {$my1 + 0.1}] [expr {$tx + 0.8}] [expr {$my2 - 0.1}]
rect via1 [expr {$tx + 0.25}] [expr {$my1 + 0.15}] [expr {$tx + 0.75}] [expr {$my2 - 0.15}]
rect metal2 [expr {$tx + 0.2}] 24.5 [expr {$tx + 0.8}] [expr {$my2 - 0.1}]
rect metal2 [expr {$tx + 0.2}] 24.5 $sx2 25.1
rect via2 [expr {$sx1 + 0.1}] 24.6 [expr {$sx2 - 0.1}] 25.0

# RFB: p down to MFB's drains, m up into CSC
set b [draw RFB [expr {($mx1 + $mx2) / 2.0 - 2.2}] 42.6]
lassign [res_head RFB R1] hx1 hy1 hx2 hy2
terminal RFB.p Metal1 $hx1 $hy1 $hx2 $hy2
rect metal2 $hx1 [lindex $drain_bar 0] $hx2 $hy2
lassign [res_head RFB R2] hx1 hy1 hx2 hy2
terminal RFB.m Metal1 $hx1 $hy1 $hx2 $hy2
head_tower RFB R2 1.5 5

# RF: p up into CF, m east and on Metal2 down to the base strap
set b [draw RF -12.8 43.0]
head_tower RF R1 1.2 5
lassign [label_at RF R2] rx ry
rect metal2 -2.3 [expr {$ry - 0.2}] [expr {$rx + 0.2}] [expr {$ry + 0.2}]
rect metal2 -2.3 [expr {$by2 - 0.3}] -1.9 [expr {$ry + 0.2}]

# bleeds
bleed RBB -50.5 19.0 [expr {($sx1 + $sx2) / 2.0}]
bleed RBC -28.0 55.0 [expr {($sx1 + $sx2) / 2.0}]

# collector on TopMetal2 from the pad over Q1 to a tab on CSC's north edge
lassign $csc x1 y1 x2 y2
rect metal6 -45.0 [expr {$y2 - 1.0}] -20.0 [expr {$y2 + 4.0}]
rect via6 -44.5 [expr {$y2 + 0.2}] -20.5 [expr {$y2 + 3.5}]
rect metal7 -45.0 [expr {$y2 - 0.5}] 5.0 [expr {$y2 + 4.0}]
rect metal7 -3.0 [lindex $col_pad 1] 5.0 [expr {$y2 + 4.0}]
rect via6 -2.5 [expr {[lindex $col_pad 1] + 0.5}] 4.5 [expr {[lindex $col_pad 3] - 0.5}]

# ------------------------------------------------------------------------------
# Load branch
# ------------------------------------------------------------------------------
# RLS at the top of the collector corridor, its far end up into CLS's top
# plate, MLS under CLS with its drains straight up into the bottom plate and
# its sources east into the vss tower, which returns on TopMetal2 to Q1's vss
# plate.

set vss_tower {49.1 20.0 53.0 38.0}

set b [draw RLS 12.0 19.0]
lassign [res_head RLS R1] hx1 hy1 hx2 hy2
terminal RLS.p Metal1 $hx1 $hy1 $hx2 $hy2
head_tower RLS R1 1.7 4
lassign [res_head RLS R2] hx1 hy1 hx2 hy2
terminal RLS.m Metal1 $hx1 $hy1 $hx2 $hy2
lassign [head_tower RLS R2 1.7 6] tx1 ty1 tx2 ty2
set cls [draw CLS 7.0 [expr {$ty2 + 0.65}]]
mim_terminals CLS $cls
rect metal6 $tx1 $ty1 $tx2 [expr {[lindex $cls 1] + 1.8}]

bleed RBL 8.0 25.6 [expr {[lindex $vss_tower 0] + 0.6}]

# MLS: drains north to a bar whose tower rises into CLS, sources south to
# the vss bar over a substrate tie, as MFB
set b [draw MLS 40.0 32.0]
lassign [mos_columns MLS $b] columns low high
lassign $b mx1 my1 mx2 my2
set source_bar [list [expr {$low - 3.2}] [expr {$low - 0.6}]]
set drain_bar [list [expr {$my2 + 0.35}] [expr {$my2 + 3.35}]]
# each side's Metal2 covers two thirds of its columns, from its own end
set third [expr {($high - $low) / 3.0}]
switch_columns MLS loadsw [expr {$low + $third}] [expr {$high - $third}] [lindex $drain_bar 1] [lindex $source_bar 1]
plate 2 5 [expr {$mx1 - 0.5}] {*}[lrange $drain_bar 0 0] [expr {$mx2 + 0.5}] [lindex $drain_bar 1]
lassign $source_bar sy1 sy2
foreach metal {metal2 metal3} {
    rect $metal [expr {$mx1 - 0.1}] $sy1 [lindex $vss_tower 0] $sy2
}
rect via2 [expr {$mx1 - 0.04}] [expr {$sy1 + 0.06}] [expr {[lindex $vss_tower 0] - 0.06}] [expr {$sy2 - 0.06}]
rect psd [expr {$mx1 + 0.2}] [expr {$sy1 + 0.3}] [expr {$mx2 - 0.2}] [expr {$sy1 + 1.3}]
rect psc [expr {$mx1 + 0.4}] [expr {$sy1 + 0.6}] [expr {$mx2 - 0.4}] [expr {$sy1 + 1.0}]
rect metal1 [expr {$mx1 + 0.3}] [expr {$sy1 + 0.5}] [expr {$mx2 - 0.3}] [expr {$sy1 + 1.1}]
rect via1 [expr {$mx1 + 0.35}] [expr {$sy1 + 0.55}] [expr {$mx2 - 0.35}] [expr {$sy1 + 1.05}]
# gate bar east to the decode
rect metal1 $mx1 [expr {$my2 - 0.23}] $mx2 [expr {$my2 - 0.07}]
rect metal1 $mx2 [expr {$my2 - 0.23}] 59.15 [expr {$my2 - 0.07}]
rect metal1 58.7 [expr {$my2 - 0.4}] 59.3 [expr {$my2 + 0.1}]

# vss tower and its TopMetal2 return
lassign $vss_tower vx1 vy1 vx2 vy2
# Metal2 to Metal5 reach 0.3 um further west, TopMetal1 keeps its space to
# CLS's plate
plate 2 5 [expr {$vx1 - 0.3}] $vy1 $vx2 $vy2
rect metal6 $vx1 $vy1 $vx2 $vy2
rect via5 [expr {$vx1 + 0.5}] [expr {$vy1 + 0.5}] [expr {$vx2 - 0.5}] [expr {$vy2 - 0.5}]
rect via6 [expr {$vx1 + 0.5}] [expr {$vy1 + 0.5}] [expr {$vx2 - 0.5}] [expr {$vy2 - 0.5}]
rect metal7 40.0 -9.0 57.5 $vy2
rect via6 40.5 -8.5 52.75 0.27

# ------------------------------------------------------------------------------
# Local blocks and their links
# ------------------------------------------------------------------------------

# Cfilter in the west column under C1; its top plate meets the bias strap
set b [draw Cfilter $cb_x -95.0]
lassign $b x1 y1 x2 y2
rect metal6 [expr {$x2 - 1.6}] -81.2 [expr {$x2 + 3.6}] -78.8
rect via5 [expr {$x2 + 2.2}] -80.5 [expr {$x2 + 3.2}] -79.5
rect metal5 [expr {$x2 + 1.8}] -80.6 -7.6 -79.4
rect metal5 [expr {$x2 - 0.7}] -94.0 [expr {$x2 + 3.5}] -92.0
plate 5 6 [expr {$x2 + 1.5}] -94.0 [expr {$x2 + 3.5}] -92.0

set north [block north $north_x $north_y $north_groups $north_strip $north_caps $north_tracks $north_exits]
set south [block south $south_x $south_y $south_groups $south_strip $south_caps $south_tracks \
    [list refcol [expr {$qref_x + 1.65}] -40.0 2 0.6  refbase [expr {$qref_x - 1.75}] -40.0 2 0.4 \
          bias $bias_x -40.0 2 0.4  bias -8.0 -80.0 5 0.4  reffoot 119.0 -7.8 4 0.4 \
          nsink 121.0 -15.6 5 0.4  en 123.0 -26.6 1 0.4  iref -6.0 {} 0 0]]

# en from its strap up to the foot switch's gate line
stack 123.0 -26.6 0.4 0.4 1 5

# north block supplies: its vdd rail meets the main vdd rail; its vss rail
# runs west under the load branch's TopMetal2 return
lassign [dict get $north rail vss] rx1 ry1 rx2 ry2
rect metal6 [lindex $vss_tower 0] $ry1 $rx1 $ry2
rect via6 [expr {[lindex $vss_tower 0] + 0.5}] [expr {$ry1 + 0.5}] [expr {[lindex $vss_tower 2] - 0.5}] [expr {$ry2 - 0.5}]

# south block supplies: vss up the east side to the vss plane, vdd on
# TopMetal1 up to Cout and on Metal4 under Cout to the vdd rail
lassign [dict get $south rail vss] rx1 ry1 rx2 ry2
rect metal6 -12.3 $ry1 116.0 $ry2
rect metal6 -12.3 $ry1 -10.3 -92.0
rect metal6 104.0 $ry1 116.0 -38.0
lassign [dict get $south rail vdd] rx1 ry1 rx2 ry2
rect metal6 $rx1 $ry1 131.5 $ry2
rect metal6 128.0 $ry1 131.5 -51.0
plate 4 6 128.5 -60.0 131.5 -51.5
rect metal4 129.0 -60.0 131.0 17.4
plate 4 6 128.5 12.1 131.5 17.4
rect metal6 128.0 11.6 131.5 17.6

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set port_index 0
proc port_label {net layer x y} {
    global port_index
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make [incr port_index]
}

port_label rfin   metal6 {*}$rfin_pin
port_label rfb    metal5 {*}$rfb_pin
port_label rfout  metal5 {*}$rfout_pin
# vss is taken at Q1's emitter strap and vdd between RL and Q2, so that the
# outside connection meets each rail where its heaviest current enters
port_label vdd    metal6 50.0 14.6
port_label vss    metal6 25.0 -10.0
# Magic's resistance extraction gives HBT terminals no resistance and hangs
# them where the net starts, which is a plain label where there is one. The
# labels below put that start on Q1's base feed, Q1's collector and Q2's
# emitters.
foreach {net layer x y} {base metal1 18.7 -1.9  col metal2 25.0 3.3  emitter metal3 91.0 -1.3} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}
foreach {blockname net} {south en north lowgain south iref} {
    set ends [dict get [set $blockname] ends $net]
    port_label $net metal4 {*}$ends
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set out [open lna_core_terminals.txt w]
puts $out "# terminal boxes of lna_core: name, layer, x1 y1 x2 y2 in um"
foreach line $terminals {
    puts $out $line
}
close $out

select top cell
puts "lna_core: [box values]"
writeall force
gds write lna_core_magic.gds
quit -noprompt
