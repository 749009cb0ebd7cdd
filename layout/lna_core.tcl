# ==============================================================================
# lna_core.tcl: Magic drawing of the LNA core
# ==============================================================================
# Run from build/layout with the kit's magicrc; writes lna_core_magic.gds.

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# One line a device: name, kind, sizes, then terminal and net pairs. MOS widths
# are totals as in the schematic; a MOS with split = 1 is drawn finger by
# finger so that the order list below can interleave it with its partner.
# A MOS with raised = 1 gets its gate contact lifted clear of the diffusion,
# because the generator puts it too close to the contacts of a 0.15 um finger.
# A MOS with bare = 1 keeps its source and drain on Metal1 alone, which takes
# the drain to source coupling of the off gain-step switch down; under = d
# (or s) joins those columns below the device, so that no drain drop runs
# beside a source drop. A net listed in feet joins its under straps along
# row A and gets no track.
# A MIM's first terminal is its top plate.

set devices {
    Q1a        npn   {nx 10}                               {c col      b base     e vss}
    Q1b        npn   {nx 10}                               {c col      b base     e vss}
    Qref       npn   {nx 1}                                {c refcol   b refbase  e vss}
    Q2a        npn   {nx 10}                               {c vdd      b col      e emitter}
    Q2b        npn   {nx 10}                               {c vdd      b col      e emitter}
    Q2c        npn   {nx 10}                               {c vdd      b col      e emitter}

    RL         rppd  {w 20   l 4.2}                        {p vdd      m col}
    RF         rppd  {w 2    l 12.2   h 1}                 {p fbmid    m base}
    RB         rppd  {w 1    l 3.62   h 1}                 {p bias     m base}
    Rreplica   rppd  {w 1    l 93.1   h 1}                 {p drive    m refbase}
    Rtail      rppd  {w 1    l 30     h 1}                 {p tail     m tailfoot}
    Rfilter    rppd  {w 1    l 0.5}                        {p drive    m bias}
    Rlink      rppd  {w 2    l 0.5}                        {p iref     m nsink}
    Rout       rppd  {w 1    l 3.6}                        {p rfout    m vss}
    RFB        rppd  {w 4    l 2.9}                        {p fbsw     m fbcol}
    RBB        rppd  {w 0.5  l 38.6   h 1}                 {p fbbase   m vss}
    RBC        rppd  {w 0.5  l 9.46   h 1}                 {p fbcol    m vss}
    RBL        rppd  {w 0.5  l 38.6   h 1}                 {p loadsw   m vss}
    RLS        rppd  {w 20   l 1.6}                        {p col      m loadmid}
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

    Msink1     nmos  {w 150  l 0.5   ng 30 bare 1 under s} {d emitter  g nsink    s sinkfoot}
    Msink2     nmos  {w 150  l 0.5   ng 30 bare 1 under s} {d emitter  g nsink    s sinkfoot}
    Msink3     nmos  {w 150  l 0.5   ng 30 bare 1 under s} {d emitter  g nsink    s sinkfoot}
    Msink4     nmos  {w 150  l 0.5   ng 30 bare 1 under s} {d emitter  g nsink    s sinkfoot}
    Msw        nmos  {w 240  l 0.13  ng 48 bare 1 under d} {d sinkfoot g en       s vss}
    Mref       nmos  {w 10   l 0.5   ng 2}                 {d nsink    g nsink    s reffoot}

    MFB        nmos  {w 20   l 0.13  ng 4 bare 1 under d}  {d fbsw     g fbgate   s fbbase}
    MLS        nmos  {w 72   l 0.13  ng 12 bare 1 under d} {d loadsw   g switch   s vss}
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
    Mrefsw     nmos  {w 12   l 0.13  ng 2}                 {d reffoot  g en       s vss}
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
# Placement
# ------------------------------------------------------------------------------
# Row A sits below the track channel, left to right. Each group of row A is
# one well (p groups get an NWell and an ntap, the others a ptap), and its
# vdd or vss pins end on that tap strip. A split MOS appears once per finger,
# as NAME.K. Above the channel, the horizontal resistors lie in a strip of two
# levels (name, x, level) and the MIMs stand on it (name, x), each over the
# group it serves.

set groups {
    bias_p  p {Mpdiode Mpcopy Mpstack Mstart M4.0 M4.1 M3 M4.2 M4.3 Moffpgate Minvp}
    bias_n  n {M2.0 M1 M2.1 Mclamp Mcascode Mcopy Mrefsw Mstacktop Mstackfoot Mtail
               Minvn Moffbias Moffdrive Moffsink Moffref Rfilter Rlink}
    step_p  p {MP1 MP2}
    step_n  n {MN1 MN2 MCLB MFD MFP MFG MLS RBC RFB MFB RLS}
    gain    n {RF Q1a Qref Q1b RL}
    follow  n {Q2a Q2b Q2c Msink1 Msink2 Mref Msink3 Msink4 Msw Rout}
}

# RB lies on Rreplica with the same width and direction, so the replica
# tracks the base feed it copies.
set strip {
    Rdelay    0    0
    Rreplica  100  0
    Rtail     16   1
    RBL       85.5 1
    RBB       128  1
    RB        170  1
}

set caps {
    Cfilter   0
    Clead     42.5
    Cdelay    52
    Cpgate    68
    CSW       86
    CFG       112.5
    CLS       130
    CSC       175
    CSB       213
    Cb        236
    CF        281
    C1        297
    Cout      320
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# Every net runs on one Metal4 track in the channel, from its leftmost pin to
# its rightmost; the order below sets the track heights, bottom up.

# Nets that share a line must not overlap. The emitter and fbsw lines lie
# nearest row A, where their many drops are shortest, and base lies at the
# top beside its caps. col sits between lines that end before the gain
# stage, so no other line runs beside it there.
set tracks {
    {emitter fbsw}      0.8
    {fbbase en_n}       0.4
    offhold             0.4
    nsink               0.6
    tail                0.4
    col                 0.4
    stackmid            0.4
    bias                0.4
    fbcol               0.4
    reffoot             0.4
    fbmid               0.4
    loadsw              0.4
    {rfout tailfoot}    0.8
    loadmid             0.4
    switch              0.4
    drive               0.4
    {fbgate mirror}     0.4
    {lowgainb cbias}    0.4
    {lowgain copydrain} 0.4
    refcol              0.4
    refbase             0.4
    en                  0.4
    iref                0.4
    base                0.4
    {rfb pgate}         0.8
    rfin                0.8
    vdd                 3.0
    vss                 3.0
}

# the sink sources and the foot switch drain meet below row A
set feet {sinkfoot}

set gap_device   1.6
set gap_group    5.0
set strip_width  1.0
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

# vias from metal level "from" up to level "to" on one footprint
proc stack {x y w h from to} {
    set names {1 via1 2 via2 3 via3 4 via4}
    for {set level $from} {$level < $to} {incr level} {
        rect [dict get $names $level] [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
            [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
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

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

array set kind {}
array set size {}
array set nets {}
array set foot {}
foreach {name type params terminals} $devices {
    set kind($name) $type
    set size($name) $params
    set nets($name) $terminals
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

# pins: list of {net layer x y} with layer 1 (Metal1 pad), 2 (Metal2), 5 (Metal5)
set pins {}
proc pin {net level x y width} {
    global pins
    lappend pins [list $net $level $x $y $width]
}

proc draw {inst x y} {
    global kind size nets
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

# ------------------------------------------------------------------------------
# Pins of each kind
# ------------------------------------------------------------------------------

proc mos_pins {name b} {
    global nets size drop_mos feet foot
    set base [lindex [split $name .] 0]
    set inst [string map {. _f} $name]
    set terms $nets($base)
    set names {D S G}
    for {set k 0} {$k <= 2} {incr k} {
        lappend names D$k S$k G$k
    }
    set columns {}
    foreach name $names {
        if {[regexp {^[DS]} $name]} {
            set at [label_at $inst $name]
            if {$at ne {}} {
                lappend columns [lindex $at 0]
                set y [lindex $at 1]
            }
        }
        if {[regexp {^G} $name] && ![info exists gate]} {
            set at [label_at $inst $name]
            if {$at ne {}} {
                set gate $at
            }
        }
    }
    set columns [lsort -real -unique $columns]
    set p $size($base)
    set fingers [dict get $p ng]
    if {[dict exists $p split] && [dict get $p split]} {
        set fingers 1
    }
    if {[llength $columns] >= 2} {
        set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
    } else {
        error "$inst: fewer than two source and drain labels"
    }
    set x0 [lindex $columns 0]
    set finger [expr {[dict get $p w] / [dict get $p ng]}]
    set strap [expr {[lindex $b 1] - 0.5}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set net [dict get $terms [expr {$k % 2 ? "s" : "d"}]]
        # Metal2 stub below each column keeps short columns above the M2 area rule
        if {![dict exists $p bare]} {
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.62}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
        }
        rect metal1 [expr {$x - 0.1}] [expr {$y - 0.62}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {[dict exists $p under] && $net eq [dict get $terms [dict get $p under]]} {
            set low [expr {$y - $finger / 2.0 + 0.35}]
            rect via1 [expr {$x - 0.1}] [expr {$low - 0.16}] [expr {$x + 0.1}] [expr {$low + 0.16}]
            rect metal2 [expr {$x - 0.1}] [expr {$low + 0.16}] [expr {$x + 0.1}] $strap
            lappend under $x
            continue
        }
        pin $net [expr {[dict exists $p bare] ? 1 : 2}] $x $y $drop_mos
    }
    if {[info exists under]} {
        set net [dict get $terms [dict get $p under]]
        set first [expr {[lindex $under 0] - 0.1}]
        set last [expr {[lindex $under end] + 0.1}]
        if {$net in $feet} {
            lappend foot($net) $first $last $strap
        } else {
            set exit [expr {[lindex $b 2] + 0.6}]
            rect metal2 $first [expr {$strap - 0.15}] [expr {$exit + 0.2}] [expr {$strap + 0.15}]
            pin $net 2 $exit $strap 0.3
        }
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
        pin [dict get $terms $term] 2 [expr {[lindex $at 0] + $sign * $shift}] [lindex $at 1] $drop_mos
    }
}

# npn13G2 PCell: emitter k at 1.85 k from the origin, which sits 3.35 um in
# and 3.33 um up from the lower-left corner; collector bar above, base below
proc npn_pins {inst b} {
    global nets size drop_wide
    set terms $nets($inst)
    set emitters [dict get $size($inst) nx]
    set ox [expr {[lindex $b 0] + 3.35}]
    set oy [expr {[lindex $b 1] + 3.33}]
    # every other emitter and every fourth collector gap get a drop: enough
    # for the current, and fewer parallel drops add less collector capacitance
    for {set k 0} {$k < $emitters} {incr k} {
        set x [expr {$ox + 1.85 * $k}]
        if {$k % 2 == 0} {
            pin [dict get $terms e] 2 $x $oy $drop_wide
        }
        if {$k % 4 == 1 || $emitters == 1} {
            set xc [expr {$x + ($emitters == 1 ? 0.7 : 0.925)}]
            pin [dict get $terms c] 1 $xc [expr {$oy + 1.18}] $drop_wide
        }
    }
    set px [expr {$ox - 2.2}]
    rect metal1 $px [expr {$oy - 1.26}] [expr {$ox - 0.9}] [expr {$oy - 1.02}]
    rect metal1 [expr {$px - 0.3}] [expr {$oy - 1.44}] [expr {$px + 0.3}] [expr {$oy - 0.84}]
    pin [dict get $terms b] 1 $px [expr {$oy - 1.14}] $drop_wide
}

# MIM: Metal5 tab from the bottom plate and a TopMetal1 tab with a TopVia1
# landing, both hanging below the plate towards the channel
proc cmim_pins {inst b} {
    global nets
    set terms $nets($inst)
    set x1 [lindex $b 0]
    set y1 [lindex $b 1]
    set x2 [lindex $b 2]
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

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

set script_dir [file dirname [file normalize [info script]]]

drc off
gds readonly true
gds rescale false
load lna_core

# row A, bottoms at y = 0
set x 0.0
set top_a 0.0
set wells {}
foreach {group type members} $groups {
    set start $x
    foreach inst $members {
        set b [draw $inst $x 0.0]
        set placed($inst) $b
        set x [expr {[lindex $b 2] + $gap_device}]
        set top_a [expr {max($top_a, [lindex $b 3])}]
    }
    lappend wells [list $type [expr {$start - 2.5}] [expr {$x - $gap_device + 1.0}]]
    puts "group $group: $start [expr {$x - $gap_device}]"
    set x [expr {$x - $gap_device + $gap_group}]
}
set width_a $x

# taps: one strip above row A, an ntap over each NWell and a ptap elsewhere
set strip_y [expr {$top_a + 1.2}]
foreach well $wells {
    lassign $well type x1 x2
    if {$type eq "p"} {
        rect nwell $x1 -1.0 $x2 [expr {$strip_y + $strip_width + 0.5}]
        rect nsd [expr {$x1 + 0.5}] $strip_y [expr {$x2 - 0.5}] [expr {$strip_y + $strip_width}]
        rect nsc [expr {$x1 + 0.7}] [expr {$strip_y + 0.3}] [expr {$x2 - 0.7}] [expr {$strip_y + $strip_width - 0.3}]
        set tap_net vdd
    } else {
        rect psd [expr {$x1 + 0.5}] $strip_y [expr {$x2 - 0.5}] [expr {$strip_y + $strip_width}]
        rect psc [expr {$x1 + 0.7}] [expr {$strip_y + 0.3}] [expr {$x2 - 0.7}] [expr {$strip_y + $strip_width - 0.3}]
        set tap_net vss
    }
    rect metal1 [expr {$x1 + 0.6}] [expr {$strip_y + 0.2}] [expr {$x2 - 0.6}] [expr {$strip_y + $strip_width - 0.2}]
    lappend tap_strips [list $tap_net $x1 $x2]
}

# pins of row A
foreach {group type members} $groups {
    set pins {}
    foreach inst $members {
        set base [lindex [split $inst .] 0]
        switch $kind($base) {
            nmos - pmos { mos_pins $inst $placed($inst) }
            rppd        { res_pins $inst $placed($inst) }
            npn         { npn_pins $inst $placed($inst) }
        }
    }
    foreach p $pins {
        lappend pins_a [linsert $p end [expr {$type eq "p" ? "vdd" : "vss"}]]
    }
}
set pins {}

# feet: one Metal2 strap under all of a net's devices
foreach net [array names foot] {
    set first [lindex $foot($net) 0]
    set last [lindex $foot($net) 1]
    set strap [lindex $foot($net) 2]
    foreach {lo hi y} $foot($net) {
        set first [expr {min($first, $lo)}]
        set last [expr {max($last, $hi)}]
        if {$y != $strap} {
            error "foot $net: straps at different heights"
        }
    }
    rect metal2 $first [expr {$strap - 0.15}] $last [expr {$strap + 0.15}]
}

# tap strips join their net through drops in the gaps between devices
foreach tap $tap_strips {
    lassign $tap net x1 x2
    lappend pins_a [list $net 1 [expr {$x1 + 1.0}] [expr {$strip_y + $strip_width / 2.0}] 0.4 none]
}

# channel
set chan_lo [expr {$strip_y + $strip_width + 2.0}]
set y $chan_lo
foreach {names width} $tracks {
    foreach net $names {
        set track($net) [list [expr {$y + $width / 2.0}] $width]
    }
    set y [expr {$y + $width + $track_space}]
}
set chan_hi [expr {$y + 1.0}]

# row B: the resistor strip 4 um above the channel, the MIMs on top of it
set base_b [expr {$chan_hi + 4.0}]
set level_pitch 2.5
foreach {inst x level} $strip {
    set b [draw $inst $x [expr {$base_b + $level * $level_pitch}]]
    res_pins $inst $b
}
set base_caps [expr {$base_b + 2 * $level_pitch + 4.5}]
foreach {inst x} $caps {
    cmim_pins $inst [draw $inst $x $base_caps]
}
set pins_b $pins

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# Row A drops rise on Metal3, row B drops fall on Metal5; both end on the
# net's Metal4 track with a via.

array set span {}
foreach p [concat $pins_a $pins_b] {
    lassign $p net level x y w local
    if {$net eq $local} {
        continue
    }
    if {![info exists track($net)]} {
        error "net $net has no track"
    }
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# drops of different nets must keep the metal space apart where they overlap
proc check_drops {pins layer space} {
    global track strip_y strip_width
    set drops {}
    foreach p $pins {
        lassign $p net level x y w local
        if {$layer eq "metal5"} {
            set w 0.4
        }
        if {$net eq $local} {
            set ty [expr {$strip_y + $strip_width / 2.0}]
        } else {
            set ty [lindex $track($net) 0]
        }
        lappend drops [list $net $x $w [expr {min($y, $ty) - 0.2}] [expr {max($y, $ty) + 0.2}]]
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
check_drops $pins_a metal3 0.21
check_drops $pins_b metal5 0.21

foreach {names width} $tracks {
    foreach net $names {
        if {![info exists span($net)]} {
            error "net $net has a track but no pin"
        }
    }
    foreach a $names {
        foreach b $names {
            if {$a ne $b && [lindex $span($a) 0] <= [lindex $span($b) 1] + 1.0
                && [lindex $span($b) 0] <= [lindex $span($a) 1] + 1.0} {
                error "nets $a and $b overlap on their shared track"
            }
        }
    }
}

foreach net [array names span] {
    lassign $span($net) lo hi
    lassign $track($net) ty tw
    rect metal4 [expr {$lo - 0.3}] [expr {$ty - $tw / 2.0}] [expr {$hi + 0.3}] [expr {$ty + $tw / 2.0}]
}

foreach p $pins_a {
    lassign $p net level x y w local
    if {$net eq $local} {
        # a supply pin ends on its own group's tap strip
        set ty [expr {$strip_y + $strip_width / 2.0}]
        stack $x $y $w 0.32 $level 3
        if {$level == 1 && $w >= 0.3} {
            rect metal2 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
        }
        rect metal3 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] $ty
        stack $x $ty $w 0.32 1 3
        rect metal2 [expr {$x - 0.3}] [expr {$ty - 0.16}] [expr {$x + 0.3}] [expr {$ty + 0.16}]
        continue
    }
    set ty [lindex $track($net) 0]
    stack $x $y $w 0.32 $level 3
    if {$level == 1 && $w >= 0.3} {
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    }
    rect metal3 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] $ty
    stack $x $ty $w 0.32 3 4
}

foreach p $pins_b {
    lassign $p net level x y w
    set ty [lindex $track($net) 0]
    if {$level < 5} {
        stack $x $y 0.4 0.4 $level 5
    }
    rect metal5 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ty
    stack $x $ty 0.4 0.4 4 5
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set port_index 0
foreach net {rfin rfb rfout vdd vss en lowgain iref} {
    lassign $span($net) lo hi
    lassign $track($net) ty tw
    box [expr {$lo - 0.3}] [expr {$ty - 0.1}] [expr {$lo - 0.1}] [expr {$ty + 0.1}]
    label $net c metal4
    port make [incr port_index]
}

select top cell
puts "lna_core: [box values]"
writeall force
gds write lna_core_magic.gds
quit -noprompt
