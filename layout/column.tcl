drc off
snap internal
load column

# column frame
set pitch 10.24
set axis [expr {$pitch / 2}]
set words 16
set track_pitch 0.64
set tracks 16
set track_width 0.34
set tap_distance 10.0
set finger_max 0.6
set pair_gap 0.6

proc u {v} { return [expr {round($v * 200)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc clamp {v lo hi} { return [expr {$v < $lo ? $lo : ($v > $hi ? $hi : $v)}] }

# bitcell
set cell(access_w) 0.42
set cell(pull_down_w) 1.26
set cell(pull_up_w) 0.42
set cell(l) 0.5

# rows from the bottom: substrate tap, word line, nmos, cross coupling, pmos, well tap
set cell(n_bottom) 1.25
set cell(n_top) [expr {$cell(n_bottom) + $cell(pull_down_w)}]
set cell(p_bottom) [expr {$cell(n_top) + 1.09}]
set cell(p_top) [expr {$cell(p_bottom) + $cell(pull_up_w)}]
set cell_height [expr {$cell(p_top) + 0.93}]

proc bitcell {y wl} {
    global pitch axis cell_height cell
    set c $axis
    set h $cell_height
    set right [expr {$pitch - 0.4}]
    set l $cell(l)
    set n0 [expr {$y + $cell(n_bottom)}]
    set na [expr {$n0 + $cell(access_w)}]
    set n1 [expr {$y + $cell(n_top)}]
    set p0 [expr {$y + $cell(p_bottom)}]
    set p1 [expr {$y + $cell(p_top)}]

    # x from the axis: ground contact, pull-down gate, storage node, access gate, bitline contact
    set gate0 0.25
    set gate1 [expr {$gate0 + $l}]
    set access0 [expr {$gate1 + 0.7}]
    set access1 [expr {$access0 + $l}]
    set edge [expr {$access1 + 0.3}]
    set node0 [expr {$gate1 + 0.21}]
    set node1 [expr {$node0 + 0.17}]
    set bit0 [expr {$access1 + 0.07}]
    set bit1 [expr {$bit0 + 0.17}]
    set bit [expr {$access1 + 0.155}]
    set middle [expr {($gate0 + $gate1) / 2.0}]

    rect psubdiff 0.4 [expr {$y + 0.13}] $right [expr {$y + 0.45}]
    rect psc 0.6 [expr {$y + 0.205}] [expr {$pitch - 0.6}] [expr {$y + 0.375}]
    rect locali 0.52 [expr {$y + 0.205}] [expr {$pitch - 0.52}] [expr {$y + 0.375}]
    rect viali [expr {$c - 0.405}] [expr {$y + 0.205}] [expr {$c - 0.235}] [expr {$y + 0.375}]
    via1 [expr {$c - 0.32}] [expr {$y + 0.29}]

    rect poly 0 [expr {$y + 0.65}] $pitch [expr {$y + 0.90}]
    rect poly [expr {$c - 3.77}] [expr {$y + 0.62}] [expr {$c - 3.43}] [expr {$y + 0.93}]
    rect pc [expr {$c - 3.685}] [expr {$y + 0.69}] [expr {$c - 3.515}] [expr {$y + 0.86}]
    rect locali [expr {$c - 3.765}] [expr {$y + 0.68}] [expr {$c - 3.435}] [expr {$y + 0.87}]
    rect viali [expr {$c - 3.685}] [expr {$y + 0.69}] [expr {$c - 3.515}] [expr {$y + 0.86}]
    rect metal1 0 [expr {$y + 0.66}] $pitch [expr {$y + 0.95}]
    box values [u 0.05] [u [expr {$y + 0.66}]] [u 0.25] [u [expr {$y + 0.95}]]
    label $wl c metal1

    # access and pull-down devices share one diffusion
    rect ndiff [expr {$c - $edge}] $n0 [expr {$c + $edge}] $na
    rect ndiff [expr {$c - $access0 + 0.1}] $n0 [expr {$c + $access0 - 0.1}] $n1
    rect poly [expr {$c - $gate1}] [expr {$n0 - 0.13}] [expr {$c - $gate0}] [expr {$p1 + 0.13}]
    rect poly [expr {$c + $gate0}] [expr {$n0 - 0.13}] [expr {$c + $gate1}] [expr {$p1 + 0.13}]
    rect ndiffc [expr {$c - 0.085}] [expr {$n0 + 0.06}] [expr {$c + 0.085}] [expr {$n1 - 0.06}]
    rect locali [expr {$c - 0.085}] [expr {$y + 0.205}] [expr {$c + 0.085}] [expr {$n1 + 0.02}]
    foreach side {-1 1} {
        rect poly [expr {$c + $side * $access0}] [expr {$y + 0.65}] [expr {$c + $side * $access1}] [expr {$na + 0.13}]
        rect ndiffc [expr {$c + $side * $node0}] [expr {$n0 + 0.06}] [expr {$c + $side * $node1}] [expr {$n1 - 0.06}]
        rect locali [expr {$c + $side * $node0}] [expr {$n0 - 0.02}] [expr {$c + $side * $node1}] [expr {$p1 + 0.02}]
        set x0 [expr {$c + $side * $bit0}]
        set x1 [expr {$c + $side * $bit1}]
        rect ndiffc $x0 [expr {$n0 + 0.06}] $x1 [expr {$na - 0.06}]
        rect locali $x0 [expr {$n0 - 0.02}] $x1 [expr {$na + 0.02}]
        rect viali $x0 [expr {$n0 + 0.06}] $x1 [expr {$na - 0.06}]
        set xb [expr {$c + $side * $bit}]
        rect metal1 [expr {$xb - 0.16}] [expr {$n0 + 0.03}] [expr {$xb + 0.16}] [expr {$na - 0.03}]
        via1 $xb [expr {($n0 + $na) / 2.0}]
        rect metal2 [expr {$xb - 0.16}] $y [expr {$xb + 0.16}] [expr {$y + $h}]
    }

    # cross coupling between the rows
    set low [expr {$n1 + 0.21}]
    set high [expr {$p0 - 0.41}]
    rect pc [expr {$c + $middle - 0.085}] $low [expr {$c + $middle + 0.085}] [expr {$low + 0.17}]
    rect locali [expr {$c - $node1}] $low [expr {$c + $middle + 0.165}] [expr {$low + 0.17}]
    rect pc [expr {$c - $middle - 0.085}] $high [expr {$c - $middle + 0.085}] [expr {$high + 0.17}]
    rect locali [expr {$c - $middle - 0.165}] $high [expr {$c + $node1}] [expr {$high + 0.17}]

    # pull-up devices
    rect nwell 0 [expr {$n1 + 0.71}] $pitch [expr {$y + $h}]
    rect pdiff [expr {$c - $gate1 - 0.5}] $p0 [expr {$c + $gate1 + 0.5}] $p1
    foreach x [list [expr {-$node0}] 0.085 [expr {$node1}]] {
        rect pdiffc [expr {$c + $x - 0.17}] [expr {$p0 + 0.06}] [expr {$c + $x}] [expr {$p1 - 0.06}]
    }
    rect locali [expr {$c - 0.085}] [expr {$p0 - 0.02}] [expr {$c + 0.085}] [expr {$p1 + 0.60}]
    rect nsubdiff 0.4 [expr {$p1 + 0.31}] $right [expr {$p1 + 0.71}]
    rect nsc 0.6 [expr {$p1 + 0.43}] [expr {$pitch - 0.6}] [expr {$p1 + 0.60}]
    rect locali 0.52 [expr {$p1 + 0.43}] [expr {$pitch - 0.52}] [expr {$p1 + 0.60}]
    rect viali [expr {$c + 0.235}] [expr {$p1 + 0.43}] [expr {$c + 0.405}] [expr {$p1 + 0.60}]
    via1 [expr {$c + 0.32}] [expr {$p1 + 0.515}]

    rect metal2 [expr {$c - 0.48}] $y [expr {$c - 0.16}] [expr {$y + $h}]
    rect metal2 [expr {$c + 0.16}] $y [expr {$c + 0.48}] [expr {$y + $h}]
}

# periphery rows
set rows {}
set mirror 0
set group 0

# drawn fingers need not follow nf: netgen merges parallel devices
proc fingers {w l finger limit} {
    set most [expr {max(1, int(floor(($limit - 0.29) / (0.29 + $l))))}]
    set n [expr {min($most, int(floor($w / 0.42 + 1e-9)), max(1, int(ceil($w / $finger - 1e-9))))}]
    set n [expr {max(1, $n)}]
    while {$n > 1 && abs(round($w / $n * 200) - $w / $n * 200) > 1e-6} { incr n -1 }
    return $n
}

proc side_limit {gap} {
    global axis
    return [expr {$axis - $gap / 2.0 - 0.3}]
}

proc dev {type w l nf nets {split 1} {finger ""}} {
    global rows finger_max group pair_gap
    if {$finger eq ""} { set finger $finger_max }
    set wr [expr {double($w) / $split}]
    set n [fingers $wr $l $finger [side_limit $pair_gap]]
    for {set i 0} {$i < $split} {incr i} {
        lappend rows [dict create kind dev group $group well [expr {$type eq "nfet" ? "n" : "p"}] \
            devices [list [list $type $wr $l $n $nets 0]]]
    }
}

proc pair {type w l nf left right {split 1} {finger ""} {gap ""}} {
    global rows finger_max mirror group pair_gap
    if {$finger eq ""} { set finger $finger_max }
    if {$gap eq ""} { set gap $pair_gap }
    if {$mirror} { lassign [list $right $left] left right }
    set wr [expr {double($w) / $split}]
    set n [fingers $wr $l $finger [side_limit $gap]]
    for {set i 0} {$i < $split} {incr i} {
        lappend rows [dict create kind pair group $group gap $gap well [expr {$type eq "nfet" ? "n" : "p"}] \
            devices [list [list $type $wr $l $n $left 0] [list $type $wr $l $n $right 1]]]
    }
}

# mos geometry, diffusion from (x0, y0), gates vertical
# Devices that share a row take their drain and gate levels from the row's narrowest and
# widest finger, so every stub level is common to the row.
proc mos_geom {type w l nf flip x0 y0 level {low ""} {high ""}} {
    set sd 0.29
    set step [expr {$sd + $l}]
    set fw [expr {double($w) / $nf}]
    if {$low eq ""} { set low $fw }
    if {$high eq ""} { set high $fw }
    set source {}
    set drain {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xc [expr {$x0 + $j * $step + 0.145}]
        if {($j % 2 == 0) != $flip} { lappend source $xc } else { lappend drain $xc }
    }
    set g0 [expr {$x0 + $sd + $l / 2.0}]
    set g1 [expr {$x0 + ($nf - 1) * $step + $sd + $l / 2.0}]
    return [dict create fw $fw step $step width [expr {$nf * $step + $sd}] \
        source $source drain $drain pc0 [expr {$g0 - 0.085}] pc1 [expr {$g1 + 0.085}] \
        ys [expr {$y0 - 0.40}] yd [expr {$y0 + $low / 2.0}] \
        yg [expr {$y0 + $high + ($level == 1 ? 0.34 : 0.82)}]]
}

proc mos_width {w l nf} {
    return [expr {$nf * (0.29 + $l) + 0.29}]
}

proc mos_draw {type w l nf flip x0 y0 level xs xg {low ""} {high ""}} {
    set m [mos_geom $type $w $l $nf $flip $x0 $y0 $level $low $high]
    set fw [dict get $m fw]
    set top [expr {$y0 + $fw}]
    set diff [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
    rect $diff $x0 $y0 [expr {$x0 + [dict get $m width]}] $top

    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x0 + $j * [dict get $m step] + 0.29}]
        rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] [expr {$top + 0.17}]
        if {$type eq "pfetlvt"} { rect pfetlvt $gx $y0 [expr {$gx + $l}] $top }
    }
    set pc0 [dict get $m pc0]
    set pc1 [dict get $m pc1]
    set gx0 [expr {$x0 + 0.29}]
    set gx1 [expr {$x0 + ($nf - 1) * [dict get $m step] + 0.29 + $l}]
    rect poly [expr {min($gx0, $pc0 - 0.08)}] [expr {$top + 0.17}] [expr {max($gx1, $pc1 + 0.08)}] [expr {$top + 0.50}]
    rect pc $pc0 [expr {$top + 0.25}] $pc1 [expr {$top + 0.42}]
    rect locali [expr {$pc0 - 0.08}] [expr {$top + 0.24}] [expr {$pc1 + 0.08}] [expr {$top + 0.43}]
    rect viali $pc0 [expr {$top + 0.25}] $pc1 [expr {$top + 0.42}]
    rect metal1 [expr {$pc0 - 0.06}] [expr {$top + 0.22}] [expr {$pc1 + 0.06}] [expr {$top + 0.45}]

    foreach xc [concat [dict get $m source] [dict get $m drain]] {
        rect $contact [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$top - 0.06}]
        rect locali [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$top + 0.02}]
        rect viali [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$top - 0.06}]
        rect metal1 [expr {$xc - 0.115}] $y0 [expr {$xc + 0.115}] $top
    }

    set source [dict get $m source]
    foreach xc $source {
        rect metal1 [expr {$xc - 0.115}] [expr {$y0 - 0.56}] [expr {$xc + 0.115}] $y0
    }
    set s0 [lindex $source 0]
    set s1 [lindex $source end]
    rect metal1 [expr {$s0 - 0.115}] [expr {$y0 - 0.56}] [expr {$s1 + 0.115}] [expr {$y0 - 0.24}]
    set xv [clamp $xs $s0 $s1]
    via1 $xv [dict get $m ys]

    set yd [dict get $m yd]
    set drain [dict get $m drain]
    foreach xc $drain { via1 $xc $yd }
    rect metal2 [expr {[lindex $drain 0] - 0.16}] [expr {$yd - 0.16}] [expr {[lindex $drain end] + 0.16}] [expr {$yd + 0.16}]

    set yg [dict get $m yg]
    set xgv [clamp $xg [expr {$pc0 + 0.1}] [expr {$pc1 - 0.1}]]
    if {$pc1 - $pc0 < 0.2} { set xgv [expr {($pc0 + $pc1) / 2.0}] }
    rect metal1 [expr {$xgv - 0.16}] [expr {$top + 0.22}] [expr {$xgv + 0.16}] $yg
    via1 $xgv $yg
    return [list $xv $xgv]
}

proc tap_draw {well y0} {
    global pitch
    set diff [expr {$well eq "n" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$well eq "n" ? "psc" : "nsc"}]
    rect $diff 0.3 $y0 [expr {$pitch - 0.3}] [expr {$y0 + 0.5}]
    rect $contact 0.5 [expr {$y0 + 0.165}] [expr {$pitch - 0.5}] [expr {$y0 + 0.335}]
    rect locali 0.42 [expr {$y0 + 0.165}] [expr {$pitch - 0.42}] [expr {$y0 + 0.335}]
    rect viali 0.5 [expr {$y0 + 0.165}] [expr {$pitch - 0.5}] [expr {$y0 + 0.335}]
    rect metal1 0.44 [expr {$y0 + 0.09}] [expr {$pitch - 0.44}] [expr {$y0 + 0.41}]
}

# precharge
set pre(charge_p) {0.84 0.15 1}
set pre(charge_n) {0.84 0.15 1}
set pre(driver_p) {2 0.15 1}
set pre(driver_n) {1 0.15 1}
set pre(load) {1.5 0.15 1}
set pre(equalize) {0.84 0.15 1}

proc precharge {p preb idleb bl blb} {
    global pre
    pair pfet {*}$pre(load) [list $bl $p.gate VDDP] [list $blb $p.gate VDDP]
    dev pfet {*}$pre(equalize) [list $bl $p.gate $blb]
    dev pfet {*}$pre(driver_p) [list $p.gate $p.charge VDDP]
    pair pfet {*}$pre(charge_p) [list $p.charge $preb VDDP] [list $p.charge $idleb VDDP]
    dev nfet {*}$pre(driver_n) [list $p.gate $p.charge VSS]
    dev nfet {*}$pre(charge_n) [list $p.charge $preb $p.stack]
    dev nfet {*}$pre(charge_n) [list $p.stack $idleb VSS]
}

# write driver
set wd(inv_p) {1 0.15 1}
set wd(inv_n) {0.5 0.15 1}
set wd(pass) {1.5 0.15 1}
set wd(pull) {1.5 0.15 1}
set wd(hold_p) {1 0.15 1}
set wd(keep_p) {0.5 0.15 1}

proc write_driver {p wen d bl blb} {
    global wd
    pair nfet {*}$wd(pass) [list $bl $wen $p.nbl] [list $blb $wen $p.nblb]
    pair nfet {*}$wd(pull) [list $p.nbl $p.db VSS] [list $p.nblb $d VSS]
    pair nfet {*}$wd(inv_n) [list $p.db $d VSS] [list $p.wenb $wen VSS]
    pair pfet {*}$wd(inv_p) [list $p.db $d VDDP] [list $p.wenb $wen VDDP]
    pair pfet {*}$wd(hold_p) [list $p.pbl $p.wenb VDDP] [list $p.pblb $p.wenb VDDP]
    pair pfet {*}$wd(keep_p) [list $bl $blb $p.pbl] [list $blb $bl $p.pblb]
}

# sense amplifier
set sa(isolate) {1 0.15 1}
set sa(latch_p) {0.5 0.15 1}
set sa(latch_n) {1 0.5 1}
set sa(tail) {2 0.15 1}
set sa(buffer_p) {1 0.15 1}
set sa(buffer_n) {1 0.15 1}
set sa(set_p) {0.5 0.15 1}
set sa(set_n) {2 0.15 1}
set sa(flop_p) {1 0.15 1}
set sa(flop_n) {1 0.15 1}
set sa(out_p) {2 0.15 1}
set sa(out_n) {1 0.15 1}

# Each stage takes well runs of its own, p and n in turn, so an inner net reaches only the rows
# of the stages it joins. Most inner nets swing on every access, writes included.
proc sense_amp {p sae wen bl blb q} {
    global sa group

    # input and latch
    pair pfet {*}$sa(isolate) [list $p.ia $sae $bl] [list $p.ib $sae $blb]
    pair pfet {*}$sa(isolate) [list $p.sa $wen $p.ia] [list $p.sab $wen $p.ib]
    pair pfet {*}$sa(latch_p) [list $p.sa $p.sab VDDP] [list $p.sab $p.sa VDDP]
    incr group
    pair nfet {*}$sa(latch_n) [list $p.sa $p.sab $p.tail] [list $p.sab $p.sa $p.tail]
    dev nfet {*}$sa(tail) [list $p.tail $sae VSS]
    pair nfet {*}$sa(buffer_n) [list $p.na $p.sa VSS] [list $p.nab $p.sab VSS]

    # buffers and set-reset inputs
    incr group
    pair pfet {*}$sa(buffer_p) [list $p.na $p.sa VDDP] [list $p.nab $p.sab VDDP]
    pair pfet {*}$sa(set_p) [list $p.rb $p.na VDDP] [list $p.sb $p.nab VDDP]
    pair pfet {*}$sa(set_p) [list $p.rb $sae VDDP] [list $p.sb $sae VDDP]
    incr group
    pair nfet {*}$sa(set_n) [list $p.nr $p.na VSS] [list $p.ns $p.nab VSS]
    pair nfet {*}$sa(set_n) [list $p.rb $sae $p.nr] [list $p.sb $sae $p.ns]

    # output flop
    pair nfet {*}$sa(flop_n) [list $p.x $p.sb $p.nx] [list $p.xb $p.rb $p.nxb]
    pair nfet {*}$sa(flop_n) [list $p.nx $p.xb VSS] [list $p.nxb $p.x VSS]
    dev nfet {*}$sa(out_n) [list $q $p.xb VSS]
    incr group
    pair pfet {*}$sa(flop_p) [list $p.x $p.sb VDDP] [list $p.xb $p.rb VDDP]
    pair pfet {*}$sa(flop_p) [list $p.x $p.xb VDDP] [list $p.xb $p.x VDDP]
    dev pfet {*}$sa(out_p) [list $q $p.xb VDDP]
}

# test-mode gates
set gate(inv_p) {0.84 0.15 1}
set gate(inv_n) {0.42 0.15 1}
set gate(inv4_p) {3.36 0.15 1}
set gate(inv4_n) {1.68 0.15 1}
set gate(inv16_p) {13.44 0.15 1}
set gate(inv16_n) {6.72 0.15 1}
set gate(nand2_p) {0.84 0.15 1}
set gate(nand2_n) {0.84 0.15 1}

proc inv {p size a y} {
    global gate
    dev pfet {*}$gate(${size}_p) [list $y $a VDDP]
    dev nfet {*}$gate(${size}_n) [list $y $a VSS]
}

proc nand2 {p a b y} {
    global gate
    pair pfet {*}$gate(nand2_p) [list $y $a VDDP] [list $y $b VDDP]
    dev nfet {*}$gate(nand2_n) [list $y $a $p.x1]
    dev nfet {*}$gate(nand2_n) [list $p.x1 $b VSS]
}

# monitor node switches
set msw(pass_p) {6 0.15 2}
set msw(pass_n) {1 0.15 1}
set msw(hold) {0.42 0.15 1}

proc monitor_switch {p ten tenb bl blb m mb} {
    global msw
    pair pfet {*}$msw(pass_p) [list $bl $tenb $m] [list $blb $tenb $mb]
    pair nfet {*}$msw(pass_n) [list $bl $ten $m] [list $blb $ten $mb]
    pair pfet {*}$msw(hold) [list $m $ten VDDP] [list $mb $ten VDDP]
}

# monitor capacitors and their switches
set mon(switch_n) {8 0.15 2}
set mon(switch_p) {36 0.15 6}
set mon(keeper) {1 0.15 1}
set mon(cap) {60 2 15}
set mon(cap_rows) 2
set mon(cap_finger) 15

proc monitor_switches {p men menb bl blb} {
    global mon
    pair pfet {*}$mon(switch_p) [list $bl $menb $p.top] [list $blb $menb $p.topb]
    pair pfet {*}$mon(keeper) [list $p.top $men VDDP] [list $p.topb $men VDDP]
    pair nfet {*}$mon(switch_n) [list $bl $men $p.top] [list $blb $men $p.topb]
}

# gate capacitance, two fingers a side on one diffusion across the pitch
proc monitor_caps {p} {
    global mon
    pair nfet {*}$mon(cap) [list VSS $p.top VSS] [list VSS $p.topb VSS] $mon(cap_rows) $mon(cap_finger) -0.29
}

# refill
set refill(load) {36 0.15 12}
set refill(driver_p) {16 0.15 4}
set refill(driver_n) {8 0.15 2}
set refill(inv_p) {6 0.15 2}
set refill(inv_n) {3 0.15 1}

proc refill_load {p bl blb} {
    global refill
    pair pfet {*}$refill(load) [list $bl $p.gate VDDP] [list $blb $p.gate VDDP]
}

# its input inverter is drawn in the PULSEB gate strip
proc refill_driver {p} {
    global refill
    dev pfet {*}$refill(driver_p) [list $p.gate $p.pulse VDDP]
    dev nfet {*}$refill(driver_n) [list $p.gate $p.pulse VSS]
}

# level sensor, bitline side left and complement right
set ls(trip_p) {8 0.5 4}
set ls(trip_n) {1.28 0.5 1}
set ls(feedback) {0.42 0.5 1}
set ls(full_p) {0.42 0.15 1}
set ls(full_n) {1 0.15 1}
set ls(nand_p) {3 0.15 1}
set ls(nand_n) {1.5 0.15 1}
set ls(foot) {2 0.15 1}
set ls(hold) {0.42 0.15 1}


# level sensor trigger and inverter, one side a strip across the column
# Each side's trip, lower and foot nodes stay in local interconnect, and only the input, the
# enable and full reach tracks. The BLB side is the BL side turned half a turn and shares its
# n-well tap, so the halves stay mirror images.
set strip(trip_fingers) 5

proc sensor_strip {p bl blb en} {
    global rows group
    lappend rows [dict create kind sensor group $group well n prefix $p inputs [list $bl $blb] en $en]
}

# local frame of one side, from the substrate tap at 0 to the top of the shared well tap
proc sensor_geom {} {
    global ls strip axis
    set g [dict create]
    set finger [expr {double([lindex $ls(trip_p) 0]) / $strip(trip_fingers)}]
    set bottom_n 0.95
    set top_n [expr {$bottom_n + max([lindex $ls(foot) 0], [lindex $ls(trip_n) 0], [lindex $ls(full_n) 0], [lindex $ls(feedback) 0])}]
    set bus [expr {$top_n + 0.45}]
    set upper [expr {$bus + 0.55}]
    set bottom_p [expr {$upper + 0.45}]
    set top_p [expr {$bottom_p + max($finger, [lindex $ls(hold) 0], [lindex $ls(full_p) 0])}]
    set tap [expr {$top_p + 0.63}]

    # x of the feedback, trip pMOS, hold and foot, and inverter diffusions from the left
    set lt [lindex $ls(trip_p) 1]
    set width [expr {0.58 + [lindex $ls(feedback) 1] + 0.3 + $strip(trip_fingers) * (0.29 + $lt) + 0.29 \
        + 0.3 + 0.58 + [lindex $ls(hold) 1] + 0.3 + 0.58 + [lindex $ls(full_p) 1]}]
    set x [expr {round(($axis - $width / 2.0) * 200) / 200.0}]
    dict set g feedback $x
    set x [expr {$x + 0.58 + [lindex $ls(feedback) 1] + 0.3}]
    dict set g trip $x
    set x [expr {$x + $strip(trip_fingers) * (0.29 + $lt) + 0.29 + 0.3}]
    dict set g hold $x
    set x [expr {$x + 0.58 + [lindex $ls(hold) 1] + 0.3}]
    dict set g full $x
    foreach name {finger bottom_n top_n bus upper bottom_p top_p tap} { dict set g $name [set $name] }
    dict set g height [expr {$tap + 0.5}]
    return $g
}

# side b is drawn through a half turn about the centre of the shared tap
proc frame {flip base} {
    global frame_flip frame_base
    set frame_flip $flip
    set frame_base $base
}

proc fx {x} {
    global frame_flip pitch
    return [expr {$frame_flip ? $pitch - $x : $x}]
}

proc fy {y} {
    global frame_flip frame_base
    return [expr {$frame_flip ? $frame_base - $y : $frame_base + $y}]
}

proc frect {layer x0 y0 x1 y1} {
    rect $layer [fx $x0] [fy $y0] [fx $x1] [fy $y1]
}

# a diffusion with gates at the given centres, contacts between
proc strip_mos {diff contact x0 y0 w l gates} {
    set n [llength $gates]
    frect $diff $x0 $y0 [expr {$x0 + $n * (0.29 + $l) + 0.29}] [expr {$y0 + $w}]
    for {set j 0} {$j <= $n} {incr j} {
        set xc [expr {$x0 + 0.145 + $j * (0.29 + $l)}]
        frect $contact [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y0 + $w - 0.06}]
        frect locali [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$y0 + $w + 0.02}]
    }
}

proc contact_x {x0 l j} { return [expr {$x0 + 0.145 + $j * (0.29 + $l)}] }
proc gate_x {x0 l j} { return [expr {$x0 + 0.29 + $l / 2.0 + $j * (0.29 + $l)}] }

# poly contact on a pad at (x, y), joined to the gate at xg
proc gate_pad {x y xg l} {
    frect poly [expr {min($x - 0.165, $xg - $l / 2.0)}] [expr {$y - 0.165}] [expr {max($x + 0.165, $xg + $l / 2.0)}] [expr {$y + 0.165}]
    frect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    frect locali [expr {$x - 0.165}] [expr {$y - 0.125}] [expr {$x + 0.165}] [expr {$y + 0.125}]
}

proc strip_li {x y0 y1} {
    frect locali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

# pins of one side in its local frame, as {net x y}
proc sensor_pins {p side input en} {
    global ls
    set g [sensor_geom]
    set lt [lindex $ls(trip_p) 1]
    set mx [contact_x [expr {[dict get $g trip] + 0.29 + $lt}] $lt 1]
    set ex [contact_x [dict get $g hold] [lindex $ls(hold) 1] 1]
    set ox [contact_x [dict get $g full] [lindex $ls(full_p) 1] 1]
    return [list [list $input $mx [dict get $g upper]] [list $en $ex [dict get $g bus]] \
        [list $p.full_$side $ox [expr {[dict get $g bottom_p] + [lindex $ls(full_p) 0] / 2.0}]]]
}

proc sensor_side {p side input en} {
    global ls strip
    set g [sensor_geom]
    dict with g {}
    set trip_x $trip
    set hold_x $hold
    set full_x $full
    set feedback_x $feedback
    set vss_li 0.165
    set vdd_li [expr {$tap + 0.335}]
    set bridge0 0.55
    set bridge1 0.72

    # feedback nMOS, drain to VDDP up its own channel
    lassign $ls(feedback) w l
    strip_mos ndiff ndiffc $feedback_x $bottom_n $w $l [list [gate_x $feedback_x $l 0]]
    set gx [gate_x $feedback_x $l 0]
    frect poly [expr {$gx - $l / 2.0}] [expr {$bottom_n - 0.13}] [expr {$gx + $l / 2.0}] $bus
    set lower_x [contact_x $feedback_x $l 1]
    gate_pad $lower_x $bus $gx $l
    strip_li [contact_x $feedback_x $l 0] $bottom_n $vdd_li
    strip_li $lower_x $bridge0 $bottom_n
    set bus_left [expr {$lower_x - 0.165}]

    # trip pMOS fingers over the nMOS stack, all gates on the input
    set lt [lindex $ls(trip_p) 1]
    set fingers {}
    for {set j 0} {$j < $strip(trip_fingers)} {incr j} { lappend fingers [gate_x $trip_x $lt $j] }
    strip_mos pdiff pdiffc $trip_x $bottom_p $finger $lt $fingers
    foreach gx $fingers {
        frect poly [expr {$gx - $lt / 2.0}] [expr {$bottom_p - 0.13}] [expr {$gx + $lt / 2.0}] [expr {$top_p + 0.33}]
        frect pfetlvt [expr {$gx - $lt / 2.0}] $bottom_p [expr {$gx + $lt / 2.0}] [expr {$bottom_p + $finger}]
    }
    frect poly [expr {[lindex $fingers 0] - $lt / 2.0}] [expr {$top_p + 0.13}] [expr {[lindex $fingers end] + $lt / 2.0}] [expr {$top_p + 0.33}]
    for {set j 0} {$j <= $strip(trip_fingers)} {incr j} {
        set xc [contact_x $trip_x $lt $j]
        if {$j % 2} { strip_li $xc $bus $bottom_p } else { strip_li $xc [expr {$bottom_p + $finger}] $vdd_li }
    }

    lassign $ls(trip_n) w l
    set stack_x [expr {$trip_x + 0.29 + $lt}]
    set stack [list [gate_x $stack_x $l 0] [gate_x $stack_x $l 1]]
    strip_mos ndiff ndiffc $stack_x $bottom_n $w $l $stack
    foreach gx $stack {
        frect poly [expr {$gx - $l / 2.0}] [expr {$bottom_n - 0.13}] [expr {$gx + $l / 2.0}] $bottom_p
    }
    set middle_x [contact_x $stack_x $l 1]
    gate_pad $middle_x $upper [lindex $stack 0] $l
    frect poly [lindex $stack 0] [expr {$upper - 0.165}] [lindex $stack 1] [expr {$upper + 0.165}]
    strip_li [contact_x $stack_x $l 0] [expr {$bottom_n + $w}] $bus
    strip_li $middle_x $bridge0 $bottom_n
    strip_li [contact_x $stack_x $l 2] $bridge0 $bottom_n
    frect locali [expr {$lower_x - 0.085}] $bridge0 [expr {$middle_x + 0.085}] $bridge1
    set foot_left [contact_x $stack_x $l 2]

    # hold pMOS over the foot nMOS, one gate on the enable
    lassign $ls(hold) w l
    set gx [gate_x $hold_x $l 0]
    strip_mos pdiff pdiffc $hold_x $bottom_p $w $l [list $gx]
    lassign $ls(foot) wf lf
    strip_mos ndiff ndiffc $hold_x $bottom_n $wf $lf [list $gx]
    frect poly [expr {$gx - $l / 2.0}] [expr {$bottom_n - 0.13}] [expr {$gx + $l / 2.0}] [expr {$bottom_p + $w + 0.13}]
    set enable_x [contact_x $hold_x $l 1]
    gate_pad $enable_x $upper $gx $l
    strip_li [contact_x $hold_x $l 0] $bus $bottom_p
    strip_li $enable_x [expr {$bottom_p + $w}] $vdd_li
    strip_li [contact_x $hold_x $l 0] $bridge0 $bottom_n
    strip_li $enable_x $vss_li $bottom_n
    frect locali [expr {$foot_left - 0.085}] $bridge0 [expr {[contact_x $hold_x $l 0] + 0.085}] $bridge1
    frect viali [expr {$enable_x - 0.085}] [expr {$upper - 0.085}] [expr {$enable_x + 0.085}] [expr {$upper + 0.085}]
    frect metal1 [expr {$enable_x - 0.16}] [expr {$bus - 0.16}] [expr {$enable_x + 0.16}] [expr {$upper + 0.16}]

    # inverter to full
    lassign $ls(full_p) wp l
    lassign $ls(full_n) wn ln
    set gx [gate_x $full_x $l 0]
    strip_mos pdiff pdiffc $full_x $bottom_p $wp $l [list $gx]
    strip_mos ndiff ndiffc $full_x $bottom_n $wn $ln [list $gx]
    frect poly [expr {$gx - $l / 2.0}] [expr {$bottom_n - 0.13}] [expr {$gx + $l / 2.0}] [expr {$bottom_p + $wp + 0.13}]
    set source_x [contact_x $full_x $l 0]
    gate_pad $source_x $bus $gx $l
    strip_li $source_x [expr {$bottom_p + $wp}] $vdd_li
    strip_li $source_x $vss_li $bottom_n
    strip_li [contact_x $full_x $l 1] [expr {$bottom_n + $wn}] $bottom_p

    # trip bus
    frect locali $bus_left [expr {$bus - 0.125}] [expr {$source_x + 0.165}] [expr {$bus + 0.125}]

    # the enable pin is on metal 1 below its pad
    foreach pin [sensor_pins $p $side $input $en] {
        lassign $pin net x y
        if {$net ne $en} {
            frect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        via1 [fx $x] [fy $y]
        stub $net [fy $y] [expr {[fx $x] - 0.16}] [expr {[fx $x] + 0.16}]
    }
}

proc sensor_draw {p inputs en y0} {
    global pitch
    set g [sensor_geom]
    set tap [dict get $g tap]
    set height [dict get $g height]
    rect nwell 0 [expr {$y0 + [dict get $g bottom_p] - 0.3}] $pitch [expr {$y0 + $tap + $height - [dict get $g bottom_p] + 0.3}]
    frame 0 $y0
    sensor_side $p a [lindex $inputs 0] $en
    frame 1 [expr {$y0 + $tap + $height}]
    sensor_side $p b [lindex $inputs 1] $en
}

# absolute pins of both sides, as {net x y}
proc sensor_abs_pins {p inputs en y0} {
    global pitch
    set g [sensor_geom]
    set top [expr {$y0 + [dict get $g tap] + [dict get $g height]}]
    set pins {}
    foreach pin [sensor_pins $p a [lindex $inputs 0] $en] {
        lassign $pin net x y
        lappend pins [list $net $x [expr {$y0 + $y}]]
    }
    foreach pin [sensor_pins $p b [lindex $inputs 1] $en] {
        lassign $pin net x y
        lappend pins [list $net [expr {$pitch - $x}] [expr {$top - $y}]]
    }
    return $pins
}

# one-shot
set os(idle_p) {0.84 0.15 1}
set os(idle_n) {0.42 0.15 1}
set os(request_p) {2 0.15 1}
set os(request_n) {0.64 0.15 1}
set os(hold_p) {2 0.15 1}
set os(pull_p) {8 0.15 1}
set os(pull_n) {6 0.15 1}
set os(armed_n) {3 0.15 1}
set os(delay_p) {0.84 0.2 1}
set os(delay_n) {0.42 0.2 1}
set os(slow_n) {0.42 1 1}
set os(ready_p) {1.68 0.15 1}
set os(ready_n) {0.84 0.15 1}

# one-shot delay chain as one strip of inverters with shared gates
# The chain sets the refill pulse, and on tracks its inner nets carry more wiring than gate.
# Each stage has its nMOS below its pMOS on one poly gate and the stages join in local
# interconnect, so only PULSEB, done and ready reach tracks. The strip is turned half a turn
# onto the n-well tap of the PULSEB gate strip, so ready leaves next to that strip and done,
# from its nMOS drain, next to the latch above.
proc delay_chain {p pulseb} {
    global rows group os
    lappend rows [dict create kind chain group $group well n outputs [list $p.done $p.ready] low [list $p.done] stages [list \
        [list $pulseb $p.delay1 $os(delay_n) $os(delay_p)] \
        [list $p.delay1 $p.delay2 $os(delay_n) $os(delay_p)] \
        [list $p.delay2 $p.done $os(slow_n) $os(delay_p)] \
        [list $p.done $p.ready $os(ready_n) $os(ready_p)]]]
}

# strip levels up from its substrate tap at y0
proc chain_geom {stages y0} {
    global axis
    set height_n 0
    set height_p 0
    set width -0.3
    foreach stage $stages {
        lassign $stage in out n p
        set height_n [expr {max($height_n, [lindex $n 0])}]
        set height_p [expr {max($height_p, [lindex $p 0])}]
        set width [expr {$width + max([lindex $n 1], [lindex $p 1]) + 0.88}]
    }
    set top_n [expr {$y0 + 0.8 + $height_n}]
    set bottom_p [expr {$top_n + 0.95}]
    set top_p [expr {$bottom_p + $height_p}]
    set x [expr {round(($axis - $width / 2.0) * 200) / 200.0}]
    set gates {}
    foreach stage $stages {
        lassign $stage in out n p
        set l [expr {max([lindex $n 1], [lindex $p 1])}]
        lappend gates [expr {$x + 0.29 + $l / 2.0}]
        set x [expr {$x + $l + 0.88}]
    }
    return [dict create top_n $top_n contact_y [expr {$top_n + 0.45}] bottom_p $bottom_p \
        top_p $top_p tap [expr {$top_p + 0.35}] gates $gates]
}

# nets that leave the strip, as {net x y}
# outputs in low leave from their nMOS drain, the rest from their pMOS drain
proc chain_pins {stages outputs low y0} {
    set g [chain_geom $stages $y0]
    set first [lindex $stages 0]
    set gate [lindex [dict get $g gates] 0]
    set pins [list [list [lindex $first 0] [expr {$gate - [lindex $first 3 1] / 2.0 - 0.145}] [dict get $g contact_y]]]
    set k 0
    set kn 0
    foreach stage $stages gate [dict get $g gates] {
        if {[lindex $stage 1] ni $outputs} continue
        if {[lindex $stage 1] in $low} {
            set x [expr {$gate + [lindex $stage 2 1] / 2.0 + 0.145}]
            lappend pins [list [lindex $stage 1] $x [expr {[dict get $g top_n] - 0.21 - 0.46 * $kn}]]
            incr kn
            continue
        }
        set x [expr {$gate + [lindex $stage 3 1] / 2.0 + 0.145}]
        lappend pins [list [lindex $stage 1] $x [expr {[dict get $g bottom_p] + 0.42 + 0.58 * $k}]]
        incr k
    }
    return $pins
}

# pins of a chain turned half a turn about base, as {net x y}
proc chain_abs_pins {stages outputs low base} {
    global pitch
    return [lmap pin [chain_pins $stages $outputs $low 0] {
        lassign $pin net x y
        list $net [expr {$pitch - $x}] [expr {$base - $y}]
    }]
}

proc chain_draw {stages outputs low base} {
    set g [chain_geom $stages 0]
    set y0 0
    frame 1 $base
    set top_n [dict get $g top_n]
    set bottom_p [dict get $g bottom_p]
    set yc [dict get $g contact_y]
    set tap [dict get $g tap]
    set previous ""
    set k 0
    foreach stage $stages gate [dict get $g gates] {
        lassign $stage in out n p
        lassign $n wn ln
        lassign $p wp lp
        set low_n [expr {$top_n - $wn}]
        set top_p [expr {$bottom_p + $wp}]
        frect ndiff [expr {$gate - $ln / 2.0 - 0.29}] $low_n [expr {$gate + $ln / 2.0 + 0.29}] $top_n
        frect pdiff [expr {$gate - $lp / 2.0 - 0.29}] $bottom_p [expr {$gate + $lp / 2.0 + 0.29}] $top_p

        # a long nMOS gate stays wide up to the contact
        frect poly [expr {$gate - $ln / 2.0}] [expr {$low_n - 0.13}] [expr {$gate + $ln / 2.0}] \
            [expr {$ln > $lp ? $yc + 0.165 : $top_n + 0.13}]
        frect poly [expr {$gate - $lp / 2.0}] $top_n [expr {$gate + $lp / 2.0}] [expr {$top_p + 0.13}]
        set xs [expr {$gate - $lp / 2.0 - 0.145}]
        frect poly [expr {$xs - 0.165}] [expr {$yc - 0.165}] $gate [expr {$yc + 0.165}]
        frect pc [expr {$xs - 0.085}] [expr {$yc - 0.085}] [expr {$xs + 0.085}] [expr {$yc + 0.085}]
        frect locali [expr {$xs - 0.165}] [expr {$yc - 0.125}] [expr {$xs + 0.165}] [expr {$yc + 0.125}]

        foreach {contact lo hi l} [list ndiffc $low_n $top_n $ln pdiffc $bottom_p $top_p $lp] {
            foreach side {-1 1} {
                set xc [expr {$gate + $side * ($l / 2.0 + 0.145)}]
                frect $contact [expr {$xc - 0.085}] [expr {$lo + 0.06}] [expr {$xc + 0.085}] [expr {$hi - 0.06}]
                frect locali [expr {$xc - 0.085}] [expr {$lo - 0.02}] [expr {$xc + 0.085}] [expr {$hi + 0.02}]
            }
        }

        # sources to the rails, drains to the gate contact row
        set source_n [expr {$gate - $ln / 2.0 - 0.145}]
        set drain_n [expr {$gate + $ln / 2.0 + 0.145}]
        set drain_p [expr {$gate + $lp / 2.0 + 0.145}]
        frect locali [expr {$source_n - 0.085}] [expr {$y0 + 0.165}] [expr {$source_n + 0.085}] $low_n
        frect locali [expr {$xs - 0.085}] $top_p [expr {$xs + 0.085}] [expr {$tap + 0.335}]
        frect locali [expr {$drain_n - 0.085}] $top_n [expr {$drain_n + 0.085}] [expr {$yc + 0.125}]
        frect locali [expr {$drain_p - 0.085}] [expr {$yc - 0.125}] [expr {$drain_p + 0.085}] $bottom_p
        if {$previous ne ""} {
            frect locali $previous [expr {$yc - 0.125}] [expr {$xs + 0.165}] [expr {$yc + 0.125}]
        }
        set previous [expr {min($drain_n, $drain_p) - 0.085}]
        if {[incr k] == [llength $stages]} {
            frect locali $previous [expr {$yc - 0.125}] [expr {max($drain_n, $drain_p) + 0.085}] [expr {$yc + 0.125}]
        }
    }

    foreach pin [chain_pins $stages $outputs $low 0] {
        lassign $pin net x y
        frect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        via1 [fx $x] [fy $y]
        stub $net [fy $y] [expr {[fx $x] - 0.16}] [expr {[fx $x] + 0.16}]
    }
}

# PULSEB gate and the refill driver's input inverter as one strip, pull-ups over pull-downs
# The pull-ups and pull-downs of ready and S share their gates, the TMEN and armed devices
# sit in a second island and the inverter in a third, so PULSEB stays on metal 1 and one
# metal 2 strap. upper, lower and middle stay in the strip, upper on a metal 1 bus above the
# pMOS, lower in local interconnect below the nMOS and middle between the rows.
proc pulse_gate {p s tmen pulseb pulse} {
    global rows group
    lappend rows [dict create kind gate group $group well n nets [dict create \
        s $s tmen $tmen pulseb $pulseb ready $p.ready armed $p.armed pulse $pulse]]
}

# levels up from the substrate tap at y0, and the three islands from the left
# The islands are drawn for the sizes below in fingers of a quarter of the pull-up and
# pull-down widths, so a size change must redraw them.
proc gate_geom {y0} {
    global os refill axis
    set wn [expr {[lindex $os(pull_n) 0] / 4.0}]
    set wp [expr {[lindex $os(pull_p) 0] / 4.0}]
    foreach {size fingers} [list $os(hold_p) [list $wp 1] $os(armed_n) [list $wn 2] \
            $refill(inv_p) [list $wp 3] $refill(inv_n) [list $wn 2]] {
        if {abs([lindex $size 0] - [lindex $fingers 0] * [lindex $fingers 1]) > 1e-9} {
            error "PULSEB gate strip drawn for other sizes"
        }
    }
    set g [dict create wn $wn wp $wp bottom_n [expr {$y0 + 0.95}]]
    dict set g top_n [expr {[dict get $g bottom_n] + $wn}]
    dict set g low [expr {[dict get $g top_n] + 0.655}]
    dict set g high [expr {[dict get $g low] + 0.6}]
    dict set g bottom_p [expr {[dict get $g high] + 0.33}]
    dict set g top_p [expr {[dict get $g bottom_p] + $wp}]
    dict set g tap [expr {[dict get $g top_p] + 0.45}]
    set width [expr {8 * 0.44 + 0.29 + 0.3 + 6 * 0.44 + 0.29 + 0.3 + 3 * 0.44 + 0.29}]
    set x1 [expr {round(($axis - $width / 2.0) * 200) / 200.0}]
    dict set g x1 $x1
    dict set g x2 [expr {$x1 + 8 * 0.44 + 0.29 + 0.3}]
    dict set g x3 [expr {[dict get $g x2] + 6 * 0.44 + 0.29 + 0.3}]
    return $g
}

proc gate_pins {nets y0} {
    set g [gate_geom $y0]
    dict with g {}
    return [list \
        [list [dict get $nets ready] [contact_x $x1 0.15 2] [expr {$bottom_p + 1.75}]] \
        [list [dict get $nets tmen] [contact_x $x2 0.15 2] $low] \
        [list [dict get $nets armed] [contact_x $x2 0.15 4] $high] \
        [list [dict get $nets s] [contact_x $x1 0.15 6] [expr {$bottom_p + 0.5}]] \
        [list [dict get $nets pulseb] [contact_x $x2 0.15 3] [expr {$bottom_p + 1.25}]] \
        [list [dict get $nets pulse] [contact_x $x3 0.15 1] [expr {$bottom_n + 0.75}]]]
}

proc gate_poly {x y0 y1} {
    rect poly [expr {$x - 0.075}] $y0 [expr {$x + 0.075}] $y1
}

proc gate_bar {x0 x1 y} {
    rect poly [expr {$x0 - 0.075}] [expr {$y - 0.165}] [expr {$x1 + 0.075}] [expr {$y + 0.165}]
}

proc gate_contact {x y} {
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.125}] [expr {$x + 0.165}] [expr {$y + 0.125}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc li_line {x y0 y1} {
    rect locali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

proc m1_line {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

proc mcon_line {x y0 y1} {
    rect viali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

proc gate_draw {nets y0} {
    set g [gate_geom $y0]
    dict with g {}
    frame 0 0
    set tap_li [expr {$tap + 0.335}]
    set lo0 [expr {$y0 + 0.55}]
    set lo1 [expr {$y0 + 0.72}]
    set mid0 [expr {$top_n + 0.19}]
    set mid1 [expr {$top_n + 0.36}]
    set bus0 [expr {$top_p + 0.1}]
    set bus1 [expr {$top_p + 0.33}]
    set cx1 {}
    set gx1 {}
    for {set j 0} {$j <= 8} {incr j} { lappend cx1 [contact_x $x1 0.15 $j] }
    for {set j 0} {$j < 8} {incr j} { lappend gx1 [gate_x $x1 0.15 $j] }
    set cx2 {}
    set gx2 {}
    for {set j 0} {$j <= 6} {incr j} { lappend cx2 [contact_x $x2 0.15 $j] }
    for {set j 0} {$j < 6} {incr j} { lappend gx2 [gate_x $x2 0.15 $j] }

    # island of ready and S, each pull-up over the pull-down of its input
    strip_mos ndiff ndiffc $x1 $bottom_n $wn 0.15 $gx1
    strip_mos pdiff pdiffc $x1 $bottom_p $wp 0.15 $gx1
    foreach x $gx1 { gate_poly $x [expr {$bottom_n - 0.13}] [expr {$top_p + 0.13}] }
    gate_bar [lindex $gx1 0] [lindex $gx1 3] $low
    gate_bar [lindex $gx1 4] [lindex $gx1 7] $high

    # middle between the rows, lower below, ground to the tap
    foreach j {0 2 4 6 8} { li_line [lindex $cx1 $j] $top_n $mid1 }
    rect locali [expr {[lindex $cx1 0] - 0.085}] $mid0 [expr {[lindex $cx1 8] + 0.085}] $mid1
    foreach j {5 7} { li_line [lindex $cx1 $j] $lo0 $bottom_n }
    foreach j {1 3} { li_line [lindex $cx1 $j] [expr {$y0 + 0.165}] $bottom_n }

    # island of TMEN and armed, where three armed pull-ups sit over TMEN pull-downs on split gates
    strip_mos ndiff ndiffc $x2 $bottom_n $wn 0.15 $gx2
    strip_mos pdiff pdiffc $x2 $bottom_p $wp 0.15 [lrange $gx2 0 4]
    gate_poly [lindex $gx2 0] [expr {$bottom_n - 0.13}] [expr {$top_p + 0.13}]
    gate_poly [lindex $gx2 4] [expr {$bottom_n - 0.13}] [expr {$top_p + 0.13}]
    foreach j {1 2 3} {
        gate_poly [lindex $gx2 $j] [expr {$bottom_n - 0.13}] [expr {$low + 0.165}]
        gate_poly [lindex $gx2 $j] [expr {$high - 0.165}] [expr {$top_p + 0.13}]
    }
    gate_poly [lindex $gx2 5] [expr {$bottom_n - 0.13}] [expr {$low + 0.165}]
    gate_bar [lindex $gx2 0] [lindex $gx2 3] $low
    gate_bar [lindex $gx2 4] [lindex $gx2 5] $low
    gate_bar [lindex $gx2 1] [lindex $gx2 4] $high
    foreach j {0 2 4 6} { li_line [lindex $cx2 $j] $lo0 $bottom_n }
    rect locali [expr {[lindex $cx1 5] - 0.085}] $lo0 [expr {[lindex $cx2 6] + 0.085}] $lo1

    # ground of the armed pull-down on metal 1, over the lower bus
    set x [lindex $cx2 5]
    mcon_line $x [expr {$bottom_n + 0.06}] [expr {$top_n - 0.06}]
    m1_line $x [expr {$y0 + 0.09}] $top_n

    # PULSEB drains, joined across the gap in metal 1
    foreach j {1 3} {
        set x [lindex $cx2 $j]
        mcon_line $x [expr {$bottom_n + 0.06}] [expr {$top_n - 0.06}]
        mcon_line $x [expr {$bottom_p + 0.06}] [expr {$top_p - 0.30}]
        m1_line $x $bottom_n [expr {$top_p - 0.24}]
    }
    set x [lindex $cx2 5]
    mcon_line $x [expr {$bottom_p + 0.06}] [expr {$top_p - 0.30}]
    m1_line $x $bottom_p [expr {$top_p - 0.24}]

    # supply contacts up to the well tap, upper to its bus
    foreach j {0 2 4 6 8} { li_line [lindex $cx1 $j] $top_p $tap_li }
    li_line [lindex $cx2 0] $top_p $tap_li
    set upper [concat [lmap j {1 3 5 7} { lindex $cx1 $j }] [lmap j {2 4} { lindex $cx2 $j }]]
    foreach x $upper {
        mcon_line $x [expr {$bottom_p + 0.06}] [expr {$top_p - 0.06}]
        m1_line $x $bottom_p $bus1
    }
    rect metal1 [expr {[lindex $upper 0] - 0.115}] $bus0 [expr {[lindex $upper end] + 0.115}] $bus1

    # input inverter of the refill driver, its gate on PULSEB
    set cx3 {}
    set gx3 {}
    for {set j 0} {$j <= 3} {incr j} { lappend cx3 [contact_x $x3 0.15 $j] }
    for {set j 0} {$j < 3} {incr j} { lappend gx3 [gate_x $x3 0.15 $j] }
    strip_mos ndiff ndiffc $x3 $bottom_n $wn 0.15 [lrange $gx3 0 1]
    strip_mos pdiff pdiffc $x3 $bottom_p $wp 0.15 $gx3
    foreach j {0 1} { gate_poly [lindex $gx3 $j] [expr {$bottom_n - 0.13}] [expr {$top_p + 0.13}] }
    gate_poly [lindex $gx3 2] [expr {$high - 0.165}] [expr {$top_p + 0.13}]
    gate_bar [lindex $gx3 0] [lindex $gx3 2] $high
    foreach j {0 2} {
        li_line [lindex $cx3 $j] [expr {$y0 + 0.165}] $bottom_n
        li_line [lindex $cx3 $j] $top_p $tap_li
    }
    set x [lindex $cx3 1]
    mcon_line $x [expr {$bottom_n + 0.06}] [expr {$top_n - 0.06}]
    mcon_line $x [expr {$bottom_p + 0.06}] [expr {$top_p - 0.30}]
    m1_line $x $bottom_n [expr {$top_p - 0.24}]
    set x [lindex $cx3 3]
    mcon_line $x [expr {$bottom_p + 0.06}] [expr {$top_p - 0.30}]
    m1_line $x [expr {$bottom_n + 0.59}] [expr {$top_p - 0.24}]
    set x [lindex $cx3 2]
    gate_contact $x $high
    rect metal1 [expr {$x - 0.115}] [expr {$high - 0.145}] [expr {$x + 0.115}] [expr {$bottom_p + 1.25}]

    # gate contacts, each on metal 1 to its pin
    set pins [gate_pins $nets $y0]
    foreach pin $pins pad [list [list [lindex $cx1 2] $low] [list [lindex $cx2 2] $low] \
            [list [lindex $cx2 4] $high] [list [lindex $cx1 6] $high] {} {}] {
        lassign $pin net x y
        if {$pad ne ""} {
            lassign $pad xp yp
            gate_contact $xp $yp
            frect metal1 [expr {$xp - 0.16}] [expr {min($yp, $y) - 0.16}] [expr {$xp + 0.16}] [expr {max($yp, $y) + 0.16}]
        }
        via1 $x $y
        stub $net $y [expr {$x - 0.16}] [expr {$x + 0.16}]
    }
    foreach j {1 5} { via1 [lindex $cx2 $j] [expr {$bottom_p + 1.25}] }
    set x [contact_x $x3 0.15 2]
    via1 $x [expr {$bottom_p + 1.25}]
    rect metal2 [expr {[lindex $cx2 1] - 0.16}] [expr {$bottom_p + 1.09}] [expr {$x + 0.16}] [expr {$bottom_p + 1.41}]
    set x [contact_x $x3 0.15 3]
    via1 $x [expr {$bottom_n + 0.75}]
    rect metal2 [expr {[contact_x $x3 0.15 1] - 0.16}] [expr {$bottom_n + 0.59}] [expr {$x + 0.16}] [expr {$bottom_n + 0.91}]
}

# request latch and TMEN inverter as one strip
# The pull-ups of both NOR gates form one path from armed through VDDP to request, with
# their pull-downs under them on the same gates. request stays in local interconnect above
# the nMOS and reaches the pull-up end in local interconnect, armed crosses the gap in metal
# 1, and idle runs in local interconnect from the inverter on the left.
proc request_latch {p s tmen} {
    global rows group
    lappend rows [dict create kind latch group $group well n nets [dict create \
        s $s tmen $tmen done $p.done armed $p.armed]]
}

proc latch_geom {y0} {
    global os axis
    set g [dict create bottom_n [expr {$y0 + 0.8}]]
    dict set g top_n [expr {[dict get $g bottom_n] + [lindex $os(request_n) 0]}]
    dict set g bus [expr {[dict get $g top_n] + 0.275}]
    dict set g low [expr {[dict get $g top_n] + 0.695}]
    dict set g high [expr {[dict get $g low] + 0.55}]
    dict set g top [expr {[dict get $g high] + 0.55}]
    dict set g bottom_p [expr {[dict get $g top] + 0.36}]
    dict set g top_p [expr {[dict get $g bottom_p] + [lindex $os(request_p) 0]}]
    dict set g tap [expr {[dict get $g top_p] + 0.35}]
    set x1 [expr {round(($axis - 1.245) * 200) / 200.0}]
    dict set g x1 $x1
    dict set g x2 [expr {$x1 - 1.34}]
    return $g
}

proc latch_pins {nets y0} {
    set g [latch_geom $y0]
    dict with g {}
    return [list \
        [list [dict get $nets done] [expr {[contact_x $x1 0.15 0] - 0.45}] [expr {$top_n - 0.27}]] \
        [list [dict get $nets s] [gate_x $x1 0.15 2] [expr {$bottom_p + 0.4}]] \
        [list [dict get $nets tmen] [contact_x $x2 0.15 0] [expr {$y0 + 0.71}]] \
        [list [dict get $nets armed] [contact_x $x1 0.15 0] [expr {$bottom_p + 1.0}]]]
}

# poly contact 0.27 wide, to clear the gates beside it
proc narrow_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc latch_draw {nets y0} {
    global os
    set g [latch_geom $y0]
    dict with g {}
    frame 0 0
    set tap_li [expr {$tap + 0.335}]
    set cx {}
    set gx {}
    for {set j 0} {$j <= 5} {incr j} { lappend cx [contact_x $x1 0.15 $j] }
    for {set j 0} {$j < 5} {incr j} { lappend gx [gate_x $x1 0.15 $j] }

    # gates request, done, S, idle and armed from the left, pull-downs under pull-ups
    set wn [lindex $os(request_n) 0]
    set wp [lindex $os(request_p) 0]
    strip_mos ndiff ndiffc $x1 $bottom_n $wn 0.15 $gx
    strip_mos pdiff pdiffc $x1 $bottom_p $wp 0.15 $gx
    foreach x $gx { gate_poly $x [expr {$bottom_n - 0.13}] [expr {$top_p + 0.13}] }
    foreach j {0 2 4} { li_line [lindex $cx $j] [expr {$y0 + 0.165}] $bottom_n }
    li_line [lindex $cx 2] $top_p $tap_li

    # request above the nMOS, up to the pull-up end and over to its gate in the NOR2
    foreach j {3 5} { li_line [lindex $cx $j] $top_n $bus }
    li_line [lindex $cx 5] $bus $bottom_p
    rect locali [expr {[lindex $gx 0] - 0.085}] [expr {$bus - 0.085}] [expr {[lindex $cx 5] + 0.085}] [expr {$bus + 0.085}]
    set y [expr {$top_n + 0.3}]
    set x [lindex $gx 0]
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]

    # armed across the gap, and on poly past the request end to its gate contact
    set x [lindex $cx 1]
    mcon_line $x [expr {$bottom_n + 0.06}] [expr {$top_n - 0.06}]
    m1_line $x $bottom_n [expr {$low + 0.115}]
    set x [lindex $cx 0]
    mcon_line $x [expr {$bottom_p + 0.06}] [expr {$top_p - 0.06}]
    m1_line $x [expr {$low - 0.115}] $top_p
    set xa [expr {[lindex $cx 5] + 0.45}]
    rect poly [expr {[lindex $gx 4] - 0.075}] [expr {$low - 0.1}] $xa [expr {$low + 0.1}]
    gate_contact $xa $low
    rect poly [expr {$xa - 0.165}] [expr {$low - 0.165}] [expr {$xa + 0.165}] [expr {$low + 0.165}]
    rect metal1 [expr {[lindex $cx 0] - 0.115}] [expr {$low - 0.115}] [expr {$xa + 0.16}] [expr {$low + 0.115}]
    rect metal1 [expr {$xa - 0.16}] [expr {$low - 0.16}] [expr {$xa + 0.16}] [expr {$low + 0.16}]

    # done leaves to the left, S goes up over the pMOS, idle comes in from the left
    narrow_contact [lindex $gx 1] $high
    rect locali [expr {[contact_x $x1 0.15 0] - 0.535}] [expr {$high - 0.085}] [expr {[lindex $gx 1] + 0.085}] [expr {$high + 0.085}]
    narrow_contact [lindex $gx 2] $top
    narrow_contact [lindex $gx 3] $low

    # TMEN inverter to idle, its gate contact left of the gate
    lassign $os(idle_n) wi
    lassign $os(idle_p) wq
    set gt [gate_x $x2 0.15 0]
    set c0 [contact_x $x2 0.15 0]
    set c1 [contact_x $x2 0.15 1]
    strip_mos ndiff ndiffc $x2 [expr {$top_n - $wi}] $wi 0.15 [list $gt]
    strip_mos pdiff pdiffc $x2 $bottom_p $wq 0.15 [list $gt]
    gate_poly $gt [expr {$top_n - $wi - 0.13}] [expr {$bottom_p + $wq + 0.13}]
    rect poly [expr {$c0 - 0.165}] [expr {$high - 0.165}] $gt [expr {$high + 0.165}]
    gate_contact $c0 $high
    li_line $c0 [expr {$y0 + 0.165}] [expr {$top_n - $wi}]
    li_line $c0 [expr {$bottom_p + $wq}] $tap_li
    li_line $c1 $top_n $bottom_p
    rect locali [expr {$c1 - 0.085}] [expr {$low - 0.085}] [expr {[lindex $gx 3] + 0.085}] [expr {$low + 0.085}]

    # pins, each on metal 1 from its contact
    foreach pin [latch_pins $nets $y0] from [list $high $top $high {}] {
        lassign $pin net x y
        if {$from ne ""} {
            if {$net ne [dict get $nets tmen]} {
                frect viali [expr {$x - 0.085}] [expr {$from - 0.085}] [expr {$x + 0.085}] [expr {$from + 0.085}]
            }
            frect metal1 [expr {$x - 0.115}] [expr {min($from, $y) - 0.145}] [expr {$x + 0.115}] [expr {max($from, $y) + 0.145}]
        }
        via1 $x $y
        stub $net $y [expr {$x - 0.16}] [expr {$x + 0.16}]
    }
}

# level sensor NAND as one strip of four shared gates
# The two stacks and the two pull-ups line up as full_b, full_a, full_b, full_a, so each
# input drives one top and one bottom nMOS as in the cell. full_b joins on the left and
# full_a on the right, on the sides of their tracks, and S joins in metal 1 in the gap.
proc level_sensor {p s} {
    global rows group
    lappend rows [dict create kind nand group $group well n nets [dict create \
        s $s full_a $p.full_a full_b $p.full_b]]
}

proc nand_geom {y0} {
    global ls axis
    set g [dict create bottom_n [expr {$y0 + 0.8}]]
    dict set g top_n [expr {[dict get $g bottom_n] + [lindex $ls(nand_n) 0]}]
    dict set g low [expr {[dict get $g top_n] + 0.36}]
    dict set g high [expr {[dict get $g low] + 0.55}]
    dict set g bottom_p [expr {[dict get $g high] + 0.36}]
    dict set g top_p [expr {[dict get $g bottom_p] + [lindex $ls(nand_p) 0] / 2.0}]
    dict set g tap [expr {[dict get $g top_p] + 0.35}]
    dict set g x1 [expr {round(($axis - 1.025) * 200) / 200.0}]
    return $g
}

proc nand_pins {nets y0} {
    set g [nand_geom $y0]
    dict with g {}
    return [list \
        [list [dict get $nets full_b] [expr {[contact_x $x1 0.15 0] - 0.4}] $low] \
        [list [dict get $nets full_a] [expr {[contact_x $x1 0.15 4] + 0.4}] $high] \
        [list [dict get $nets s] [contact_x $x1 0.15 1] [expr {$bottom_p + 1.0}]]]
}

proc nand_draw {nets y0} {
    global ls
    set g [nand_geom $y0]
    dict with g {}
    frame 0 0
    set tap_li [expr {$tap + 0.335}]
    set cx {}
    set gx {}
    for {set j 0} {$j <= 4} {incr j} { lappend cx [contact_x $x1 0.15 $j] }
    for {set j 0} {$j < 4} {incr j} { lappend gx [gate_x $x1 0.15 $j] }
    strip_mos ndiff ndiffc $x1 $bottom_n [expr {$top_n - $bottom_n}] 0.15 $gx
    strip_mos pdiff pdiffc $x1 $bottom_p [expr {$top_p - $bottom_p}] 0.15 $gx
    foreach x $gx { gate_poly $x [expr {$bottom_n - 0.13}] [expr {$top_p + 0.13}] }

    # supplies to the taps
    foreach j {0 4} { li_line [lindex $cx $j] [expr {$y0 + 0.165}] $bottom_n }
    foreach j {0 2 4} { li_line [lindex $cx $j] $top_p $tap_li }

    # S from the middle of the stacks and both pull-up drains
    set ys [expr {($low + $high) / 2.0}]
    set x [lindex $cx 2]
    mcon_line $x [expr {$bottom_n + 0.06}] [expr {$top_n - 0.06}]
    m1_line $x $bottom_n [expr {$ys + 0.115}]
    foreach j {1 3} {
        set x [lindex $cx $j]
        mcon_line $x [expr {$bottom_p + 0.06}] [expr {$top_p - 0.06}]
        m1_line $x [expr {$ys - 0.115}] $top_p
    }
    rect metal1 [expr {[lindex $cx 1] - 0.115}] [expr {$ys - 0.115}] [expr {[lindex $cx 3] + 0.115}] [expr {$ys + 0.115}]

    # inputs, full_b on the low contacts and full_a on the high ones
    foreach {net y first} [list full_b $low 0 full_a $high 1] {
        narrow_contact [lindex $gx $first] $y
        narrow_contact [lindex $gx [expr {$first + 2}]] $y
    }
    lassign [nand_pins $nets $y0] pin_b pin_a pin_s
    set xb [lindex $pin_b 1]
    set xa [lindex $pin_a 1]
    rect locali [expr {$xb - 0.085}] [expr {$low - 0.085}] [expr {[lindex $gx 2] + 0.085}] [expr {$low + 0.085}]
    rect locali [expr {[lindex $gx 1] - 0.085}] [expr {$high - 0.085}] [expr {$xa + 0.085}] [expr {$high + 0.085}]

    foreach pin [list $pin_b $pin_a $pin_s] {
        lassign $pin net x y
        if {$net ne [dict get $nets s]} {
            frect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        via1 $x $y
        stub $net $y [expr {$x - 0.16}] [expr {$x + 0.16}]
    }
}

# toggle flip-flop, master side left and slave side right
set tff(clock_p) {0.84 0.15 1}
set tff(clock_n) {0.42 0.15 1}
set tff(pass) {0.42 0.15 1}
set tff(gate) {0.42 0.15 1}
set tff(out_p) {0.84 0.15 1}
set tff(out_n) {0.42 0.15 1}

# every second flip-flop is mirrored to share the tracks on both sides
proc tff {p ck rb q {flipped 0}} {
    global tff mirror
    set mirror $flipped
    pair pfet {*}$tff(clock_p) [list $p.clockb $ck VDDP] [list $p.clock $p.clockb VDDP]
    pair pfet {*}$tff(pass) [list $p.master $p.clock $p.back] [list $p.slave $p.clock $p.back]
    pair pfet {*}$tff(pass) [list $p.master $p.clockb $p.hold] [list $p.masterb $p.clockb $p.back]
    pair pfet {*}$tff(gate) [list $p.masterb $p.master VDDP] [list $p.masterb $rb VDDP]
    pair pfet {*}$tff(gate) [list $p.slave $q VDDP] [list $p.slave $rb VDDP]
    pair pfet {*}$tff(out_p) [list $p.hold $p.masterb VDDP] [list $q $p.back VDDP]
    pair nfet {*}$tff(out_n) [list $p.hold $p.masterb VSS] [list $q $p.back VSS]
    pair nfet {*}$tff(gate) [list $p.stack4 $rb VSS] [list $p.stack9 $rb VSS]
    dev nfet {*}$tff(gate) [list $p.masterb $p.master $p.stack4]
    dev nfet {*}$tff(gate) [list $p.slave $q $p.stack9]
    pair nfet {*}$tff(pass) [list $p.master $p.clock $p.hold] [list $p.masterb $p.clock $p.back]
    pair nfet {*}$tff(pass) [list $p.master $p.clockb $p.back] [list $p.slave $p.clockb $p.back]
    pair nfet {*}$tff(clock_n) [list $p.clockb $ck VSS] [list $p.clock $p.clockb VSS]
    set mirror 0
}

# column, nearest the array first, bitline loads before the rest
# Cells of one group share well runs and rows.
set groups {
    {{sense_amp xsa SAE WEN bl blb Q}}
    {{precharge xpre PREB xid.y bl blb}}
    {{monitor_switch xms ten xtn.y bl blb m mb}}
    {{write_driver xwd WEN D bl blb}}
    {{nand2 xtn TMEN D xtn.y} {inv xte inv4 xtn.y ten} {inv xdi inv D xdi.y} {nand2 xid TMEN xdi.y xid.y}}
    {{nand2 xmn MEN D xmn.y} {inv xme inv4 xmn.y menc} {inv xmb1 inv4 xmn.y xmb1.y} {inv xmb2 inv16 xmb1.y mencb}}
    {{monitor_switches xmc menc mencb m mb}}
    {{monitor_caps xmc}}
    {{refill_load xrf m mb}}
    {{refill_driver xrf}}
    {{request_latch xos s ten}}
    {{delay_chain xos pulseb}}
    {{pulse_gate xos s ten pulseb xrf.pulse}}
    {{level_sensor xls s}}
    {{sensor_strip xls m mb ten}}
    {{tff xd0 s ten m0}}
    {{tff xd1 m0 ten m1 1}}
    {{tff xd2 m1 ten m2}}
    {{tff xd3 m2 ten MON 1}}
}
foreach calls $groups {
    incr group
    foreach call $calls { {*}$call }
}

# sides of the pair nets
# The two devices of a pair row put their source and drain stubs on the same levels, so
# each of those nets keeps to its device's side of the axis. VSS and VDDP run on the two
# middle tracks, left and right of the axis.
set side [dict create bl L blb R]
proc keep_side {net s} {
    global side
    if {$net in {VSS VDDP}} return
    if {[dict exists $side $net] && [dict get $side $net] ne $s} {
        error "net $net wanted on both sides"
    }
    dict set side $net $s
}

proc pair_sides {left right} {
    lassign $left dl gl sl
    lassign $right dr gr sr
    if {$sl ne $sr} { keep_side $sl L; keep_side $sr R }
    if {$dl ne $dr} { keep_side $dl L; keep_side $dr R }
}

foreach row $rows {
    if {[dict get $row kind] eq "pair"} {
        pair_sides [lindex [dict get $row devices] 0 4] [lindex [dict get $row devices] 1 4]
    }
}

# side map after putting left and right in one row, or nothing if they clash
proc share_sides {left right} {
    global side
    set trial $side
    foreach k {0 2} {
        set a [lindex $left $k]
        set b [lindex $right $k]
        if {$a eq $b} continue
        foreach {net s} [list $a L $b R] {
            if {$net eq "VSS" || $net eq "VDDP"} {
                if {($net eq "VSS") != ($s eq "L")} { return {} }
                continue
            }
            if {[dict exists $trial $net] && [dict get $trial $net] ne $s} { return {} }
            dict set trial $net $s
        }
    }
    return [list $trial]
}

proc finger_width {spec} {
    lassign $spec type w l nf
    return [expr {double($w) / $nf}]
}

proc swap {spec} {
    lassign [lindex $spec 4] d g s
    return [lreplace $spec 4 4 [list $s $g $d]]
}

# single devices of one cell and well share rows, two to a row, where their nets allow
proc share_rows {list} {
    global side pair_gap axis
    set limit [expr {$axis - $pair_gap / 2.0 - 0.3}]
    set out {}
    set used {}
    for {set i 0} {$i < [llength $list]} {incr i} {
        if {$i in $used} continue
        set row [lindex $list $i]
        if {[dict get $row kind] ne "dev"} { lappend out $row; continue }
        set a [lindex [dict get $row devices] 0]
        set best {}
        for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
            if {$j in $used} continue
            set other [lindex $list $j]
            if {[dict get $other kind] ne "dev"} continue
            set b [lindex [dict get $other devices] 0]
            if {[mos_width {*}[lrange $a 1 3]] > $limit || [mos_width {*}[lrange $b 1 3]] > $limit} continue
            set cost [expr {abs([finger_width $a] - [finger_width $b])}]
            # source and drain may swap, as a mos device is symmetric
            foreach {l r} [list $a $b $b $a] {
                foreach l [list $l [swap $l]] {
                    foreach r [list $r [swap $r]] {
                        set trial [share_sides [lindex $l 4] [lindex $r 4]]
                        if {$trial eq ""} continue
                        if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $j $l $r [lindex $trial 0]] }
                    }
                }
            }
        }
        if {$best eq ""} { lappend out $row; continue }
        lassign $best cost j l r trial
        lappend used $j
        set side $trial
        lset r 5 1
        dict set row kind pair
        dict set row gap $pair_gap
        dict set row devices [list $l $r]
        lappend out $row
    }
    return $out
}

# each cell keeps its rows together, with the well the cell above ended in first
set packed {}
set last ""
for {set g 1} {$g <= $group} {incr g} {
    set wells [dict create n {} p {}]
    foreach row $rows {
        if {[dict get $row group] == $g} { dict lappend wells [dict get $row well] $row }
    }
    set order [expr {$last eq "p" ? {p n} : {n p}}]
    foreach w $order {
        set list [dict get $wells $w]
        if {![llength $list]} continue
        lappend packed {*}[share_rows $list]
        set last $w
    }
}
set rows {}
foreach row $packed { lappend rows [dict set row id [llength $rows]] }

# a pair row takes one gate level where both gates can keep to their own sides
proc gate_sides {left right} {
    global side
    set a [lindex $left 1]
    set b [lindex $right 1]
    if {$a eq $b} { return 1 }
    if {$a in {VSS VDDP} || $b in {VSS VDDP}} { return 0 }
    foreach {net s} [list $a L $b R] {
        if {[dict exists $side $net] && [dict get $side $net] ne $s} { return 0 }
    }
    dict set side $a L
    dict set side $b R
    return 1
}

set rows [lmap row $rows {
    set flat 0
    if {[dict get $row kind] eq "pair"} {
        set flat [gate_sides {*}[lmap spec [dict get $row devices] { lindex $spec 4 }]]
    }
    dict set row flat $flat
    set row
}]

# placement, bottom up, with a tap row at every well change
# Every diffusion lies within 10 um of a tap row of its well, inside the kit's 15 um latch-up
# rule. Taps below and above a stretch of rows both count, so taps of one run can be up to
# twice that far apart.
proc tap_row {} {
    global placed well y tap_y
    # clear the gate contacts of the row below by psdm.5a
    set y [expr {$y + 0.1}]
    lappend placed [dict create kind tap well $well y0 $y]
    set tap_y $y
    set y [expr {$y + 0.64}]
}

proc close_run {} {
    global runs well run_start y reach tap_y tap_distance
    if {$reach - $tap_y - 0.5 > $tap_distance} { tap_row }
    lappend runs [list $well $run_start [expr {$y - 0.14}]]
}

# bitlines, monitor nodes and the inner nets of the sense amplifier, level sensor and capacitors
proc mirrored {a b} {
    if {$a eq "bl" && $b eq "blb"} { return 1 }
    if {$a eq "m" && $b eq "mb"} { return 1 }
    return [expr {[regexp {^(xsa|xls|xmc)\.} $a] && [regexp {^(xsa|xls|xmc)\.} $b]}]
}

proc place_and_route {} {
    uplevel #0 {
        set placed {}
        set runs {}
        set y 0.0
        set well ""
        set tap_y 0.0
        set reach 0.0

        foreach row [lreverse $rows] {
            # the sensor strips bring their own taps and wells
            if {[dict get $row kind] eq "sensor"} {
                if {$well eq "p"} {
                    close_run
                    set y [expr {$y + 0.6}]
                }
                set well n
                tap_row
                set g [sensor_geom]
                dict set row y0 $tap_y
                lappend placed $row
                lappend placed [dict create kind tap well p y0 [expr {$tap_y + [dict get $g tap]}]]
                set tap_y [expr {$tap_y + [dict get $g tap] + [dict get $g height] - 0.5}]
                lappend placed [dict create kind tap well n y0 $tap_y]
                set reach $tap_y
                set y [expr {$tap_y + 0.64}]
                continue
            }

            # the delay strip is turned half a turn onto the n-well tap of the strip below
            if {[dict get $row kind] eq "chain"} {
                if {$well ne "p" || [dict get [lindex $placed end] kind] ne "tap"} {
                    error "delay strip needs an n-well tap below it"
                }
                set g [chain_geom [dict get $row stages] 0]
                set base [expr {$tap_y + [dict get $g tap] + 0.5}]
                dict set row y0 $base
                lappend placed $row
                lappend runs [list p $run_start [expr {$base - [dict get $g bottom_p]}]]
                set tap_y [expr {$base - 0.5}]
                lappend placed [dict create kind tap well n y0 $tap_y]
                set well n
                set reach $tap_y
                set y [expr {$tap_y + 0.64}]
                continue
            }

            # a strip brings its own taps and ends in the n-well
            if {[dict get $row kind] in {gate latch nand}} {
                if {$well eq "p"} {
                    close_run
                    set y [expr {$y + 0.6}]
                }
                # a strip on the substrate tap that ends the strip below shares it
                if {$well ne "n" || ![llength $placed] || [dict get [lindex $placed end] kind] ne "tap"} {
                    set well n
                    tap_row
                }
                switch [dict get $row kind] {
                    gate { set g [gate_geom $tap_y] }
                    latch { set g [latch_geom $tap_y] }
                    nand { set g [nand_geom $tap_y] }
                }
                dict set row y0 $tap_y
                lappend placed $row
                set tap_y [dict get $g tap]
                lappend placed [dict create kind tap well p y0 $tap_y]
                set well p
                set run_start [dict get $g bottom_p]
                set reach [dict get $g top_p]
                set y [expr {$tap_y + 0.64}]
                continue
            }
            set rwell [dict get $row well]
            set widths [lmap spec [dict get $row devices] { finger_width $spec }]
            set fw [tcl::mathfunc::max {*}$widths]
            dict set row low [tcl::mathfunc::min {*}$widths]
            dict set row high $fw
            set top [expr {$fw + ([dict get $row kind] eq "pair" && ![dict get $row flat] ? 0.98 : 0.50)}]
            if {$rwell ne $well} {
                if {$well ne ""} {
                    close_run
                    set y [expr {$y + 0.6}]
                }
                set run_start $y
                set well $rwell
                tap_row
            } elseif {$y + 0.56 + $top + 0.14 + 0.1 - $tap_y - 0.5 > 2 * $tap_distance} {
                tap_row
            }
            set y0 [expr {$y + 0.56}]
            dict set row y0 $y0
            set reach [expr {$y0 + $fw}]
            set y [expr {$y0 + $top + 0.14}]
            lappend placed $row
        }
        close_run

        # junction to the array
        set junction_blb [expr {$y + 0.30}]
        set junction_bl [expr {$junction_blb + 0.50}]
        set junction_vss [expr {$junction_bl + 0.50}]
        set array_bottom [expr {$junction_vss + 0.45}]

        # terminals
        set terminals {}
        set drawn {}
        set drawn_ids {}
        foreach row $placed {
            set y0 [dict get $row y0]
            if {[dict get $row kind] eq "tap"} {
                set net [expr {[dict get $row well] eq "n" ? "VSS" : "VDDP"}]
                lappend terminals [list $net [expr {$y0 + 0.25}]]
                continue
            }
            if {[dict get $row kind] eq "chain"} {
                foreach pin [chain_abs_pins [dict get $row stages] [dict get $row outputs] [dict get $row low] $y0] {
                    lappend terminals [list [lindex $pin 0] [lindex $pin 2]]
                }
                continue
            }
            if {[dict get $row kind] in {gate latch nand}} {
                foreach pin [[dict get $row kind]_pins [dict get $row nets] $y0] {
                    lappend terminals [list [lindex $pin 0] [lindex $pin 2]]
                }
                continue
            }
            if {[dict get $row kind] eq "sensor"} {
                foreach pin [sensor_abs_pins [dict get $row prefix] [dict get $row inputs] [dict get $row en] $y0] {
                    lappend terminals [list [lindex $pin 0] [lindex $pin 2]]
                }
                continue
            }
            set devices [dict get $row devices]
            set pair [expr {[llength $devices] == 2}]
            set low [dict get $row low]
            set high [dict get $row high]
            set items {}
            foreach spec $devices {
                lassign $spec type w l nf nets flip
                set width [mos_width $w $l $nf]
                if {!$pair} {
                    set x0 [expr {round(($axis - $width / 2.0) * 200) / 200.0}]
                } elseif {!$flip} {
                    set x0 [expr {$axis - [dict get $row gap] / 2.0 - $width}]
                } else {
                    set x0 [expr {$axis + [dict get $row gap] / 2.0}]
                }
                set level [expr {$flip && ![dict get $row flat] ? 2 : 1}]
                set m [mos_geom $type $w $l $nf $flip $x0 $y0 $level $low $high]
                lassign $nets d g s
                lappend terminals [list $s [dict get $m ys]] [list $d [dict get $m yd]] [list $g [dict get $m yg]]
                lappend items [list $type $w $l $nf $flip $x0 $y0 $level $nets $m $low $high]
            }
            if {$pair} {
                pair_sides [lindex $devices 0 4] [lindex $devices 1 4]
            }
            lappend drawn $items
            lappend drawn_ids [dict get $row id]
        }
        lappend terminals [list bl $junction_bl] [list blb $junction_blb] [list VSS $junction_vss]

        # tracks, left edge first
        set spans [dict create]
        foreach t $terminals {
            lassign $t net yt
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] lo hi
                dict set spans $net [list [expr {min($lo, $yt - 0.17)}] [expr {max($hi, $yt + 0.17)}]]
            } else {
                dict set spans $net [list [expr {$yt - 0.17}] [expr {$yt + 0.5}]]
            }
        }
        # a lone stub still needs the metal 3 minimum area
        dict for {net span} $spans {
            lassign $span lo hi
            if {$hi - $lo < 0.75} { dict set spans $net [list $lo [expr {$lo + 0.75}]] }
        }

        set middle [expr {$tracks / 2}]
        set track_x {}
        for {set i 0} {$i < $tracks} {incr i} {
            lappend track_x [expr {$axis + ($i - ($tracks - 1) / 2.0) * $track_pitch}]
        }
        set track_end [lrepeat $tracks -1e9]
        lset track_end [expr {$middle - 1}] 1e9
        lset track_end $middle 1e9
        set track_of [dict create VSS [expr {$middle - 1}] VDDP $middle]

        # sense nodes between a supply and a bitline, given out before the rest
        # A switching net beside SA or SAB alone lifts that node as SAE rises and slows or
        # tips the latch, so the tracks beside them are held for the quiet bitlines.
        set fixed [dict create xsa.sa [expr {$middle - 2}] xsa.sab [expr {$middle + 1}] \
            bl [expr {$middle - 3}] blb [expr {$middle + 2}]]
        set partner [dict create]
        foreach items $drawn {
            if {[llength $items] != 2} continue
            foreach a [lindex $items 0 8] b [lindex $items 1 8] {
                if {$a eq $b || ![mirrored $a $b]} continue
                if {[dict exists $partner $a] || [dict exists $partner $b]} continue
                dict set partner $a $b
                dict set partner $b $a
            }
        }
        set order [lsort -real -index 1 [lmap {net span} $spans {
            if {$net in {VSS VDDP}} continue
            list $net [lindex $span 0]
        }]]
        foreach item $order {
            set net [lindex $item 0]
            lassign [dict get $spans $net] lo hi
            set s [expr {[dict exists $side $net] ? [dict get $side $net] : ""}]
            set free {0 0}
            for {set i 0} {$i < $tracks} {incr i} {
                if {[lindex $track_end $i] + 0.3 <= $lo} { lset free [expr {$i >= $middle}] [expr {[lindex $free [expr {$i >= $middle}]] + 1}] }
            }
            # a free net takes the side whose busiest point within its span is least busy
            if {$s eq ""} {
                set points [list $lo]
                set members {}
                dict for {other span} $spans {
                    if {[dict exists $track_of $other]} {
                        set k [expr {[dict get $track_of $other] >= $middle}]
                    } elseif {[dict exists $side $other]} {
                        set k [expr {[dict get $side $other] eq "R"}]
                    } else continue
                    lassign $span olo ohi
                    if {$olo > $hi || $ohi < $lo} continue
                    lappend members [list $k $olo $ohi]
                    if {$olo > $lo} { lappend points $olo }
                }
                set peak {0 0}
                foreach y $points {
                    set live {0 0}
                    foreach member $members {
                        lassign $member k olo ohi
                        if {$olo <= $y && $y <= $ohi} { lset live $k [expr {[lindex $live $k] + 1}] }
                    }
                    foreach k {0 1} { lset peak $k [expr {max([lindex $peak $k], [lindex $live $k])}] }
                }
                set s [expr {[lindex $peak 0] <= [lindex $peak 1] ? "L" : "R"}]
            }
            # a net of a mirrored pair takes the mirror of its partner's track where free
            # Both sense nodes then see alike neighbours. The SAE track beside SA alone
            # once tipped the sense amplifier the wrong way.
            set best -1
            set mirror -1
            set held {}
            dict for {other i} $fixed {
                if {$other eq $net} continue
                lassign [dict get $spans $other] olo ohi
                if {$lo < $ohi + 0.3 && $hi + 0.3 > $olo} { lappend held $i }
            }
            if {[dict exists $partner $net] && [dict exists $track_of [dict get $partner $net]]} {
                set i [expr {$tracks - 1 - [dict get $track_of [dict get $partner $net]]}]
                if {[lindex $track_end $i] + 0.3 <= $lo && $i ni $held} { set mirror $i }
            }
            for {set i 0} {$i < $tracks} {incr i} {
                if {$s eq "L" && $i >= $middle} continue
                if {$s eq "R" && $i < $middle} continue
                if {$i in $held} continue
                set end [lindex $track_end $i]
                if {$end + 0.3 > $lo} continue
                if {$best < 0 || $end > [lindex $track_end $best]} { set best $i }
            }
            if {$mirror >= 0} { set best $mirror }
            if {[dict exists $fixed $net]} {
                set best [dict get $fixed $net]
                if {[lindex $track_end $best] + 0.3 > $lo} { set best -1 }
            }
            if {$best < 0} {
                dict for {other i} $track_of { set owner($i) $other }
                for {set i 0} {$i < $tracks} {incr i} {
                    puts "track $i [format %.1f [lindex $track_end $i]] [expr {[info exists owner($i)] ? $owner($i) : ""}]"
                }
                error "no track for $net at [format %.2f $lo]"
            }
            lset track_end $best $hi
            dict set track_of $net $best
        }
    }
}

# gate stubs of a pair row, on one level, must keep apart
proc gate_stub {item} {
    global track_of track_x
    lassign $item type w l nf flip x0 y0 level nets m
    set xt [lindex $track_x [dict get $track_of [lindex $nets 1]]]
    set pc0 [dict get $m pc0]
    set pc1 [dict get $m pc1]
    set xg [expr {$pc1 - $pc0 < 0.2 ? ($pc0 + $pc1) / 2.0 : [clamp $xt [expr {$pc0 + 0.1}] [expr {$pc1 - 0.1}]]}]
    return [list [expr {min($xg - 0.16, $xt - 0.19)}] [expr {max($xg + 0.16, $xt + 0.19)}]]
}

proc gates_clash {items} {
    lassign $items left right
    if {[lindex $left 8 1] eq [lindex $right 8 1]} { return 0 }
    lassign [gate_stub $left] a0 a1
    lassign [gate_stub $right] b0 b1
    return [expr {$a1 + 0.14 > $b0 && $b1 + 0.14 > $a0}]
}

# a pair row whose gate stubs keep apart once routed takes one gate level
proc flatten {} {
    global rows drawn drawn_ids
    set ids {}
    foreach items $drawn id $drawn_ids {
        if {[llength $items] == 2 && [lindex $items 1 7] == 2 && ![gates_clash $items]} { lappend ids $id }
    }
    set rows [lmap row $rows {
        if {[dict get $row id] in $ids} { dict set row flat 1 }
        set row
    }]
    return [llength $ids]
}

proc clashes {} {
    global drawn
    foreach items $drawn {
        if {[llength $items] == 2 && [lindex $items 1 7] == 1 && [gates_clash $items]} { return 1 }
    }
    return 0
}

place_and_route
for {set pass 0} {$pass < 4} {incr pass} {
    set kept [list $rows $side]
    if {![flatten]} break
    if {[catch place_and_route] || [clashes]} {
        lassign $kept rows side
        place_and_route
        break
    }
}

proc track {net} {
    global track_of track_x
    return [lindex $track_x [dict get $track_of $net]]
}

proc stub {net y xa xb} {
    set xt [track $net]
    rect metal2 [expr {min($xa, $xt - 0.19)}] [expr {$y - 0.16}] [expr {max($xb, $xt + 0.19)}] [expr {$y + 0.16}]
    via2 $xt $y
}

# draw periphery
foreach run $runs {
    lassign $run rwell lo hi
    if {$rwell eq "p"} { rect nwell 0 [expr {$lo - 0.3}] $pitch [expr {$hi + 0.3}] }
}
foreach row $placed {
    if {[dict get $row kind] ne "tap"} continue
    set y0 [dict get $row y0]
    set well [dict get $row well]
    tap_draw $well $y0
    set net [expr {$well eq "n" ? "VSS" : "VDDP"}]
    via1 [track $net] [expr {$y0 + 0.25}]
    stub $net [expr {$y0 + 0.25}] [track $net] [track $net]
}
foreach items $drawn {
    foreach item $items {
        lassign $item type w l nf flip x0 y0 level nets m low high
        lassign $nets d g s
        lassign [mos_draw $type $w $l $nf $flip $x0 $y0 $level [track $s] [track $g] $low $high] xv xgv
        stub $s [dict get $m ys] [expr {$xv - 0.16}] [expr {$xv + 0.16}]
        stub $g [dict get $m yg] [expr {$xgv - 0.16}] [expr {$xgv + 0.16}]
        set drain [dict get $m drain]
        stub $d [dict get $m yd] [expr {[lindex $drain 0] - 0.16}] [expr {[lindex $drain end] + 0.16}]
    }
}
foreach row $placed {
    if {[dict get $row kind] eq "chain"} {
        chain_draw [dict get $row stages] [dict get $row outputs] [dict get $row low] [dict get $row y0]
    }
    if {[dict get $row kind] in {gate latch nand}} {
        [dict get $row kind]_draw [dict get $row nets] [dict get $row y0]
    }
    if {[dict get $row kind] eq "sensor"} {
        sensor_draw [dict get $row prefix] [dict get $row inputs] [dict get $row en] [dict get $row y0]
    }
}
dict for {net span} $spans {
    lassign $span lo hi
    if {$net eq "VSS"} { set hi [expr {max($hi, $junction_vss + 0.17)}] }
    set xt [track $net]
    rect metal3 [expr {$xt - $track_width / 2}] $lo [expr {$xt + $track_width / 2}] $hi
}

# junction
foreach {net x yj} [list bl [expr {$axis - 2.105}] $junction_bl blb [expr {$axis + 2.105}] $junction_blb \
        VSS [expr {$axis - 0.32}] $junction_vss] {
    rect metal2 [expr {$x - 0.16}] [expr {$yj - 0.16}] [expr {$x + 0.16}] $array_bottom
    stub $net $yj [expr {$x - 0.16}] [expr {$x + 0.16}]
}

# array
for {set k 0} {$k < $words} {incr k} {
    bitcell [expr {$array_bottom + $k * $cell_height}] WL$k
}
set array_top [expr {$array_bottom + $words * $cell_height}]

# ports
box values [u [expr {$axis + 0.16}]] [u [expr {$array_top - 0.4}]] [u [expr {$axis + 0.48}]] [u [expr {$array_top - 0.1}]]
label VDD c metal2
foreach net {PREB WEN SAE D TMEN MEN Q MON VDDP VSS} {
    lassign [dict get $spans $net] lo hi
    set xt [track $net]
    set ym [expr {($lo + $hi) / 2}]
    box values [u [expr {$xt - 0.17}]] [u [expr {$ym - 0.2}]] [u [expr {$xt + 0.17}]] [u [expr {$ym + 0.2}]]
    label $net c metal3
}

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "column %.2f x %.2f um, bitcell %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}] $pitch $cell_height]

file mkdir build/layout
cd build/layout
save column
gds write column.gds
quit -noprompt
