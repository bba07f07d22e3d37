crashbackups stop
drc off
units internal
snap internal

set outdir [expr {[info exists env(DCO_LAYOUT_DIR)] ? $env(DCO_LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
cd $outdir
load dco -force
catch {cellname delete (UNNAMED)}
select top cell

proc um {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# rows: devices are columns standing on y0 of their row, gates contacted below,
# source and drain straps run up on metal1

proc row {name type} {
    global cursor current
    set ::rowtype($name) $type
    set ::rowdevs($name) {}
    set current $name
    set cursor 0.0
}

proc at {x} { set ::cursor $x }

proc gap {dx} { set ::cursor [expr {$::cursor + $dx}] }

# one column: m single-finger devices stacked, all gates on one poly line
proc mos {name model w l m d g s} {
    global current cursor
    set width [expr {$l + 0.58}]
    set x [expr {$cursor + $width / 2.0}]
    lappend ::rowdevs($current) [list mos $name $model $w $l $m $x $d $g $s]
    set cursor [expr {$cursor + $width + 0.9}]
}

proc res {name l top bottom} {
    global current cursor
    set x [expr {$cursor + 0.175}]
    lappend ::rowdevs($current) [list res $name $l $x $top $bottom]
    set cursor [expr {$cursor + 2.0}]
}

proc inv {out in} {
    mos M${out}_n nfet_01v8 0.42 0.15 1 $out $in vss
    lappend ::plogic [list M${out}_p pfet_01v8 0.84 0.15 1 $out $in vdd]
}

proc nor2 {out x a b} {
    mos M${out}_na nfet_01v8 0.42 0.15 1 $out $a vss
    mos M${out}_nb nfet_01v8 0.42 0.15 1 $out $b vss
    lappend ::plogic [list M${out}_pa pfet_01v8 1.68 0.15 1 $x $a vdd]
    lappend ::plogic [list M${out}_pb pfet_01v8 1.68 0.15 1 $out $b $x]
}

proc nand2 {out x a b} {
    mos M${out}_na nfet_01v8 0.84 0.15 1 $out $a $x
    mos M${out}_nb nfet_01v8 0.84 0.15 1 $x $b vss
    lappend ::plogic [list M${out}_pa pfet_01v8 0.84 0.15 1 $out $a vdd]
    lappend ::plogic [list M${out}_pb pfet_01v8 0.84 0.15 1 $out $b vdd]
}

# out = not (a.b + c)
proc aoi21 {out x z a b c} {
    mos M${out}_na1 nfet_01v8 0.84 0.15 1 $out $a $x
    mos M${out}_na2 nfet_01v8 0.84 0.15 1 $x $b vss
    mos M${out}_nb nfet_01v8 0.42 0.15 1 $out $c vss
    lappend ::plogic [list M${out}_pa1 pfet_01v8 1.68 0.15 1 $z $a vdd]
    lappend ::plogic [list M${out}_pa2 pfet_01v8 1.68 0.15 1 $z $b vdd]
    lappend ::plogic [list M${out}_pb pfet_01v8 1.68 0.15 1 $out $c $z]
}

# decoder and inverters, their pfets kept for the row above
set plogic {}
row logic_n n
at 2.0
inv enb en
for {set k 0} {$k < 4} {incr k} { inv bandb$k band\[$k\] }
for {set k 0} {$k < 4} {incr k} { inv fineb$k fine\[$k\] }
nor2 u1b u1b_x fine\[7\] fine\[6\]
inv u1 u1b
inv u2b fine\[7\]
nand2 u3b u3b_x fine\[7\] fine\[6\]
inv u3 u3b
nor2 l1b l1b_x fine\[5\] fine\[4\]
inv l1 l1b
nand2 l3b l3b_x fine\[5\] fine\[4\]
inv l3 l3b
set low {l1 fine[5] l3}
for {set k 1} {$k <= 3} {incr k} { nor2 segb$k seg${k}_x u1 [lindex $low [expr {$k - 1}]] }
for {set k 5} {$k <= 7} {incr k} { aoi21 segb$k seg${k}_x seg${k}_z u1 [lindex $low [expr {$k - 5}]] fine\[7\] }
for {set k 9} {$k <= 11} {incr k} { aoi21 segb$k seg${k}_x seg${k}_z fine\[7\] [lindex $low [expr {$k - 9}]] u3 }
for {set k 13} {$k <= 15} {incr k} { nand2 segb$k seg${k}_x u3 [lindex $low [expr {$k - 13}]] }

row logic_p p
at 2.0
foreach p $plogic { mos {*}$p }

# current dac sources, then the switches
row source p
at 2.0
mos Mcd pfet_01v8 2 1 8 vpd vpd vdd
mos Mota_t pfet_01v8 2 1 8 ota_t vpd vdd
mos Mbase pfet_01v8 2 1 9 base_d vpd vdd
for {set k 0} {$k < 4} {incr k} { mos Mband$k pfet_01v8 2.6 1 [expr {1 << $k}] band_d$k vpd vdd }
# the fine reference diode has m = 96, drawn as six columns of 16
for {set k 0} {$k < 6} {incr k} { mos Mfd$k pfet_01v8 0.42 2 16 vpf vpf vdd }
for {set k 0} {$k < 4} {incr k} { mos Mfine$k pfet_01v8 0.42 2 [expr {1 << $k}] fine_d$k vpf vdd }
for {set k 1} {$k <= 15} {incr k} { mos Mseg$k pfet_01v8 0.42 2 16 seg_d$k vpf vdd }

# each switch stands under the source it steers
row switch p
proc under {name} {
    foreach dev $::rowdevs(source) {
        if {[lindex $dev 1] eq $name} { at [expr {[lindex $dev 6] - 0.365}]; return }
    }
    error "no source named $name"
}
under Mbase
mos Mbase_sw pfet_01v8 1 0.15 1 vbn vss base_d
for {set k 0} {$k < 4} {incr k} { under Mband$k; mos Mband${k}_sw pfet_01v8 1 0.15 1 vbn bandb$k band_d$k }
for {set k 0} {$k < 4} {incr k} { under Mfine$k; mos Mfine${k}_sw pfet_01v8 0.42 0.15 1 vbn fineb$k fine_d$k }
for {set k 1} {$k <= 15} {incr k} {
    set sel [expr {$k == 4 ? "u1b" : $k == 8 ? "u2b" : $k == 12 ? "u3b" : "segb$k"}]
    under Mseg$k
    mos Mseg${k}_sw pfet_01v8 0.42 0.15 1 vbn $sel seg_d$k
}

# mirrors and divider, then the replica and swing loop under the replica load
row bias n
at 2.0
mos Mbin nfet_01v8 2 1 4 ibias ibias vss
mos Mcref nfet_01v8 2 1 4 vpd ibias vss
mos Mfref nfet_01v8 1 1 1 vpf ibias vss
mos Msf_ref_i nfet_01v8 2 1 1 sf_ref ibias vss
mos Msf_rep_i nfet_01v8 2 1 1 sf_rep ibias vss
gap 1.0
set taps {vdd div0 div1 vref div2 div3 div4 div5 div6 div7 div8 vss}
for {set k 0} {$k <= 10} {incr k} { res Rdiv$k 3.5 [lindex $taps $k] [lindex $taps [expr {$k + 1}]] }
at 94.0
mos Msf_ref nfet_01v8 1 0.5 1 vdd vref sf_ref
mos Mota_ma nfet_01v8 1 1 1 ota_m ota_m vss
mos Mota_mb nfet_01v8 1 1 1 vbp ota_m vss
mos Msf_rep nfet_01v8 1 0.5 1 vdd vrep sf_rep
gap 0.5
mos Mrep_in nfet_01v8_lvt 1 0.15 1 vrep vdd rep_t
gap 0.5
mos Mrep_sw nfet_01v8 1 0.15 1 rep_t vdd rep_s
mos Mrep_tail nfet_01v8 2.5 0.5 1 rep_s vbn vss
mos Mvbn nfet_01v8 2.5 0.5 1 vbn vbn vbn_s
mos Mvbn_sw nfet_01v8 1 0.15 1 vbn_s vdd vss

# ring: stages in the folded order 0 3 1 2 at a 25 um pitch, each under its two
# capacitors, so no ring node runs further than two stages
array set position {0 0 3 1 1 2 2 3}

row tail n
for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {25.0 * $position($k)}]
    at [expr {$x0 + 3.5}]
    mos Msf[expr {$k + 4}]t nfet_01v8 2.5 0.5 1 ph\[[expr {$k + 4}]\] vbn vss
    at [expr {$x0 + 9.0}]
    mos M${k}t nfet_01v8 2.5 0.5 4 tail$k vbn vss
    at [expr {$x0 + 15.5}]
    mos Msf${k}t nfet_01v8 2.5 0.5 1 ph\[$k\] vbn vss
}

row ring n
for {set k 0} {$k < 4} {incr k} {
    set ga [expr {$k == 0 ? 7 : $k - 1}]
    set gb [expr {$k == 0 ? 3 : $k + 3}]
    at [expr {25.0 * $position($k) + 3.0}]
    mos Msf[expr {$k + 4}] nfet_01v8_lvt 4 0.15 1 vdd r\[[expr {$k + 4}]\] ph\[[expr {$k + 4}]\]
    gap 0.5
    mos M${k}ka nfet_01v8 0.42 0.15 1 r\[[expr {$k + 4}]\] [expr {$k == 0 ? "enb" : "vss"}] vss
    mos M${k}a nfet_01v8_lvt 4 0.15 1 r\[[expr {$k + 4}]\] r\[$ga\] src$k
    gap 0.5
    mos M${k}sw nfet_01v8 4 0.15 1 src$k en tail$k
    gap 0.5
    mos M${k}b nfet_01v8_lvt 4 0.15 1 r\[$k\] r\[$gb\] src$k
    gap 0.5
    mos M${k}kb nfet_01v8 0.42 0.15 1 r\[$k\] vss vss
    gap 0.5
    mos Msf$k nfet_01v8_lvt 4 0.15 1 vdd r\[$k\] ph\[$k\]
}

# each load of m = 8 is drawn as two columns of 4
row load p
for {set k 0} {$k < 4} {incr k} {
    at [expr {25.0 * $position($k) + 3.5}]
    foreach half {0 1} { mos M${k}la$half pfet_01v8 1.0 0.15 4 r\[[expr {$k + 4}]\] vbp vdd }
    at [expr {25.0 * $position($k) + 16.0}]
    foreach half {0 1} { mos M${k}lb$half pfet_01v8 1.0 0.15 4 r\[$k\] vbp vdd }
}
at 100.0
mos Mrep_load pfet_01v8 1.0 0.15 2 vrep vbp vdd
gap 0.5
mos Mota_a pfet_01v8_lvt 4 0.5 1 ota_m sf_rep ota_t
gap 0.5
mos Mota_b pfet_01v8_lvt 4 0.5 1 vbp sf_ref ota_t

# capacitors above the loads: name, size, top plate, bottom plate, centre x
set caps {}
for {set k 0} {$k < 4} {incr k} {
    lappend caps [list XC${k}a 9 r\[[expr {$k + 4}]\] vss [expr {25.0 * $position($k) + 6.25}]]
    lappend caps [list XC${k}b 9 r\[$k\] vss [expr {25.0 * $position($k) + 18.75}]]
}
lappend caps [list XCvbn 10 vbn vss 106.5]
lappend caps [list XCvbp 14 vdd vbp 122.0]

# rows from the bottom up
set rows {logic_n logic_p switch source bias tail ring load}

# terminals: lo ones come up from the row below a channel, hi ones come down from the row above
set nrows [llength $rows]
array set terms {}

proc term {sub net x} {
    lappend ::terms($sub) [list $net $x]
    lappend ::netsubs($net) $sub
    lappend ::netxs($net) $x
}

set index 0
foreach r $rows {
    set xmin 1e9
    set xmax -1e9
    foreach dev $::rowdevs($r) {
        set lo [expr {2 * ($index + 1)}]
        set hi [expr {2 * $index + 1}]
        if {[lindex $dev 0] eq "mos"} {
            lassign $dev kind name model w l m x d g s
            set reach [expr {$l / 2.0 + 0.145}]
            term $lo $s [expr {$x - $reach}]
            term $lo $d [expr {$x + $reach}]
            term $hi $g $x
            set half [expr {$l / 2.0 + 0.29}]
        } else {
            lassign $dev kind name l x top bottom
            term $lo $top $x
            term $hi $bottom $x
            set half 0.175
        }
        set xmin [expr {min($xmin, $x - $half)}]
        set xmax [expr {max($xmax, $x + $half)}]
    }
    set ::rowx($r) [list [expr {$xmin - 1.2}] [expr {$xmax + 0.8}]]
    set body [expr {$::rowtype($r) eq "n" ? "vss" : "vdd"}]
    term [expr {2 * ($index + 1)}] $body [expr {$xmin - 0.85}]
    term [expr {2 * $index + 1}] $body [expr {$xmin - 0.85}]
    incr index
}

set capsub [expr {2 * $nrows + 1}]
foreach c $caps {
    lassign $c name size top bottom cx
    term $capsub $top [expr {$cx - 3.0}]
    term $capsub $bottom [expr {$cx + 3.0}]
}

# risers on metal3, one for each net that meets more than one subchannel
set used {}

# en keeps its riser off the fine reference's columns: over them its step at start-up coupled 1.2 fF into
# vpf, which the 2.5 uA reference diode took some 30 ns to restore
set quiet {}
foreach dev $rowdevs(source) {
    lassign $dev kind name model w l m x
    if {[regexp {^M(fd|fine|seg)[0-9]+$} $name]} {
        lappend quiet [expr {$x - $l / 2.0 - 0.29}] [expr {$x + $l / 2.0 + 0.29}]
    }
}
set quietlo [expr {[tcl::mathfunc::min {*}$quiet] - 0.75}]
set quiethi [expr {[tcl::mathfunc::max {*}$quiet] + 0.75}]
foreach c $caps {
    lassign $c name size top bottom cx
    lappend used [list [expr {$cx - 3.0}] $capsub 1000]
    lappend used [list [expr {$cx + 3.0}] $capsub 1000]
}
foreach net [lsort [array names netsubs]] {
    set subs [lsort -integer -unique $netsubs($net)]
    if {[llength $subs] < 2} continue
    set lo [lindex $subs 0]
    set hi [lindex $subs end]
    set xs [lsort -real $netxs($net)]
    set start [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$start + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.75}]
        if {$x < 0.5} continue
        if {$net eq "en" && $x > $quietlo && $x < $quiethi} continue
        set clash 0
        foreach u $used {
            lassign $u ux ulo uhi
            if {abs($ux - $x) < 0.75 && $ulo <= $hi && $lo <= $uhi} { set clash 1; break }
        }
        if {!$clash} break
    }
    if {$clash} { error "no room for the riser of $net" }
    set riser($net) [list $x $lo $hi]
    lappend used [list $x $lo $hi]
    foreach sub $subs { lappend netxs_sub($sub,$net) $x }
}

# tracks on metal2, packed left to right within each subchannel
set nsub [expr {2 * $nrows + 2}]
for {set sub 0} {$sub < $nsub} {incr sub} {
    set spans {}
    set seen {}
    if {![info exists terms($sub)]} { set ntracks($sub) 0; continue }
    foreach t $terms($sub) {
        lassign $t net x
        lappend xsof($sub,$net) $x
        if {$net ni $seen} { lappend seen $net }
    }
    foreach net $seen {
        set xs $xsof($sub,$net)
        if {[info exists netxs_sub($sub,$net)]} { lappend xs {*}$netxs_sub($sub,$net) }
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set slot -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.35 < $x1} { set slot $k; break }
        }
        if {$slot < 0} { set slot [llength $ends]; lappend ends $x2 } else { lset ends $slot $x2 }
        set track($sub,$net) [list $slot $x1 $x2]
    }
    set ntracks($sub) [llength $ends]
}

# heights, from the bottom up
proc colheight {dev} {
    if {[lindex $dev 0] eq "mos"} {
        lassign $dev kind name model w l m
        return [expr {$m * $w + ($m - 1) * 0.47}]
    }
    return [expr {[lindex $dev 2] + 4.16}]
}

set y 1.0
for {set c 0} {$c <= $nrows} {incr c} {
    foreach sub [list [expr {2 * $c}] [expr {2 * $c + 1}]] {
        set base($sub) [expr {$y + 0.3}]
        set y [expr {$y + 0.6 * $ntracks($sub) + 0.3}]
    }
    if {$c == $nrows} break
    set r [lindex $rows $c]
    set y0($r) [expr {$y + 2.0}]
    set height 0.0
    foreach dev $rowdevs($r) { set height [expr {max($height, [colheight $dev])}] }
    set ytap($r) [expr {$y0($r) + $height + 0.6}]
    set y [expr {$ytap($r) + 0.47 + 0.4}]
}
set ycap [expr {$y + 3.0}]

proc tracky {sub net} {
    return [expr {$::base($sub) + 0.6 * [lindex $::track($sub,$net) 0]}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal1 from a device edge to its track
proc drop {sub net x yfrom} {
    set ty [tracky $sub $net]
    rect metal1 [expr {$x - 0.115}] [expr {min($ty, $yfrom)}] [expr {$x + 0.115}] [expr {max($ty, $yfrom)}]
    via1 $x $ty
    return $ty
}

proc place {name cell params x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    return [magic::gencell sky130::$cell $name {*}$params]
}

# devices and their straps
set index 0
foreach r $rows {
    set lo [expr {2 * ($index + 1)}]
    set hi [expr {2 * $index + 1}]
    set y0r $y0($r)
    foreach dev $rowdevs($r) {
        if {[lindex $dev 0] eq "mos"} {
            # the generator's column is l + 0.58 wide (l + 0.94 with a pfet's well), and its
            # rows of m stand 0.47 apart
            lassign $dev kind name model w l m x d g s
            set height [expr {$m * $w + ($m - 1) * 0.47}]
            set cell sky130_fd_pr__$model
            set params [dict merge [sky130::${cell}_defaults] \
                [list w $w l $l m $m nf 1 guard 0 topc 0 botc 0 full_metal 1]]
            if {[string match p* $model]} { set bw [expr {$l + 0.94}]; set bh [expr {$height + 0.62}] } \
            else { set bw [expr {$l + 0.58}]; set bh [expr {$height + 0.26}] }
            place $name $cell $params [expr {$x - $bw / 2.0}] [expr {$y0r - ($bh - $height) / 2.0}]

            set pw [expr {max($l / 2.0, 0.135)}]
            rect poly [expr {$x - $l / 2.0}] [expr {$y0r - 0.6}] [expr {$x + $l / 2.0}] [expr {$y0r + $height}]
            rect poly [expr {$x - $pw}] [expr {$y0r - 0.6}] [expr {$x + $pw}] [expr {$y0r - 0.27}]
            rect locali [expr {$x - 0.085}] [expr {$y0r - 0.97}] [expr {$x + 0.085}] [expr {$y0r - 0.27}]
            rect pc [expr {$x - 0.085}] [expr {$y0r - 0.52}] [expr {$x + 0.085}] [expr {$y0r - 0.35}]
            rect viali [expr {$x - 0.085}] [expr {$y0r - 0.97}] [expr {$x + 0.085}] [expr {$y0r - 0.80}]
            drop $hi $g $x [expr {$y0r - 0.74}]

            set reach [expr {$l / 2.0 + 0.145}]
            set ys [drop $lo $s [expr {$x - $reach}] $y0r]
            drop $lo $d [expr {$x + $reach}] $y0r
            if {$s eq $d} {
                rect metal1 [expr {$x - $reach}] [expr {$ys - 0.16}] [expr {$x + $reach}] [expr {$ys + 0.16}]
            }
        } else {
            lassign $dev kind name l x top bottom
            set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $l guard 0]]
            place $name sky130_fd_pr__res_high_po_0p35 $params [expr {$x - 0.175}] $y0r
            drop $lo $top $x [expr {$y0r + $l + 3.5}]
            drop $hi $bottom $x [expr {$y0r + 0.6}]
        }
    }

    # substrate or well taps above and below the row
    lassign $rowx($r) xl xr
    if {$rowtype($r) eq "n"} { set tap psd; set cut psc; set net vss } else { set tap nsd; set cut nsc; set net vdd }
    set xt [expr {$xl + 0.35}]
    foreach yt [list $ytap($r) [expr {$y0r - 1.6}]] sub [list $lo $hi] {
        rect $tap $xl $yt $xr [expr {$yt + 0.47}]
        rect locali [expr {$xl + 0.1}] [expr {$yt + 0.07}] [expr {$xr - 0.1}] [expr {$yt + 0.40}]
        for {set cx [expr {$xl + 0.8}]} {$cx < $xr - 0.3} {set cx [expr {$cx + 0.8}]} {
            rect $cut [expr {$cx - 0.085}] [expr {$yt + 0.15}] [expr {$cx + 0.085}] [expr {$yt + 0.32}]
        }
        rect viali [expr {$xt - 0.085}] [expr {$yt + 0.15}] [expr {$xt + 0.085}] [expr {$yt + 0.32}]
        drop $sub $net $xt [expr {$sub == $lo ? $yt + 0.09 : $yt + 0.38}]
    }
    incr index
}

# n-wells: one over each run of pfet rows
for {set index 0} {$index < $nrows} {incr index} {
    set r [lindex $rows $index]
    if {$rowtype($r) ne "p"} continue
    lassign $rowx($r) xl xr
    set top [expr {$ytap($r) + 0.47 + 0.25}]
    set next [lindex $rows [expr {$index + 1}]]
    if {$next ne "" && $rowtype($next) eq "p"} {
        lassign $rowx($next) nxl nxr
        set xl [expr {min($xl, $nxl)}]
        set xr [expr {max($xr, $nxr)}]
        set top [expr {$y0($next) - 1.8}]
    }
    set prev [lindex $rows [expr {$index - 1}]]
    set bottom [expr {$y0($r) - 1.8}]
    if {$index > 0 && $rowtype($prev) eq "p"} { set bottom [expr {$ytap($prev)}] }
    rect nwell [expr {$xl - 0.2}] $bottom [expr {$xr + 0.2}] $top
}

# capacitors: the top plate comes down on metal4 to a via3 1.4 um below the bottom
# plate, because metal3 of another net must stay 1.34 um from the mim cap
foreach c $caps {
    lassign $c name size top bottom cx
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    place $name sky130_fd_pr__cap_mim_m3_1 $params [expr {$cx - ($size + 1.86) / 2.0}] $ycap
    set xt [expr {$cx - 3.0}]
    rect metal4 [expr {$xt - 0.2}] [expr {$ycap - 1.8}] [expr {$xt + 0.2}] [expr {$ycap + 0.6}]
    rect metal3 [expr {$xt - 0.19}] [expr {$ycap - 1.78}] [expr {$xt + 0.19}] [expr {$ycap - 1.40}]
    rect via3 [expr {$xt - 0.16}] [expr {$ycap - 1.75}] [expr {$xt + 0.16}] [expr {$ycap - 1.43}]
    set ty [tracky $capsub $top]
    rect metal3 [expr {$xt - 0.17}] [expr {$ty - 0.2}] [expr {$xt + 0.17}] [expr {$ycap - 1.40}]
    via2 $xt $ty
    set xb [expr {$cx + 3.0}]
    set ty [tracky $capsub $bottom]
    rect metal3 [expr {$xb - 0.17}] [expr {$ty - 0.2}] [expr {$xb + 0.17}] [expr {$ycap + 0.1}]
    via2 $xb $ty
}

# tracks and risers
foreach key [array names track] {
    lassign [split $key ,] sub net
    lassign $track($key) slot x1 x2
    set ty [tracky $sub $net]
    rect metal2 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]

    # close pads on one track are joined, to leave no notch between them
    set pads [lsort -real $xsof($sub,$net)]
    if {[info exists netxs_sub($sub,$net)]} { set pads [lsort -real [concat $pads $netxs_sub($sub,$net)]] }
    for {set k 1} {$k < [llength $pads]} {incr k} {
        set xa [lindex $pads [expr {$k - 1}]]
        set xb [lindex $pads $k]
        if {$xb - $xa < 0.8} { rect metal2 [expr {$xa - 0.16}] [expr {$ty - 0.185}] [expr {$xb + 0.16}] [expr {$ty + 0.185}] }
    }
}
foreach net [array names riser] {
    lassign $riser($net) x lo hi
    set ys {}
    foreach sub [lsort -integer -unique $netsubs($net)] {
        set ty [tracky $sub $net]
        lappend ys $ty
        via2 $x $ty
    }
    rect metal3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# ports, labelled on their lowest track in the order of the subcircuit
set ports {}
for {set k 7} {$k >= 0} {incr k -1} { lappend ports ph\[$k\] }
for {set k 3} {$k >= 0} {incr k -1} { lappend ports band\[$k\] }
for {set k 7} {$k >= 0} {incr k -1} { lappend ports fine\[$k\] }
lappend ports en ibias vbn vbp vdd vss
set number 1
foreach net $ports {
    set sub [lindex [lsort -integer -unique $netsubs($net)] 0]
    lassign $track($sub,$net) slot x1 x2
    set ty [tracky $sub $net]
    box values [um $x1] [um [expr {$ty - 0.1}]] [um [expr {$x1 + 0.3}]] [um [expr {$ty + 0.1}]]
    label $net c metal2
    port make $number
    incr number
}

select top cell
puts "dco: [llength $rows] rows, bbox [box values]"
writeall force
quit -noprompt
