drc off
load prescaler23 -silent
units microns
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.17}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.17}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc mcon {x y} {
    square viali $x $y 0.17
}

# li pad on poly
proc gate_contact {x y} {
    square poly $x $y 0.33
    square pc $x $y 0.17
    rect li [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
}

# li up to met2 in one spot
proc stack {x y} {
    mcon $x $y
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    square via1 $x $y 0.26
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# via1 on a vertical met1 strap
proc via {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# devices

set pitch 0.54
set ntop 2.28
set pbottom 4.00

# one diffusion strip; devices abut and share the contact between them
proc strip {kind width x0 names} {
    global gate left right ntop pbottom pitch
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8 \
        w $width l 0.15 nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    if {$kind eq "n"} {
        set y [expr {$ntop - $width / 2.0}]
    } else {
        set y [expr {$pbottom + $width / 2.0}]
    }
    set x [expr {$x0 + 0.365}]
    foreach name $names {
        box values 0 0 0 0
        set instance [getcell $cell child 0 0 parent $x $y]
        # flattened so the overlapping contacts of neighbours merge into one cut column
        flatten -doinplace $instance
        set gate($name) $x
        set left($name) [expr {$x - 0.22}]
        set right($name) [expr {$x + 0.22}]
        set x [expr {$x + $pitch}]
    }
}

strip n 0.6 0.00 {N22 N21}
strip n 1.5 1.54 {N24 N23}
strip n 1.6 3.08 {N26 N25}
# n27 is wider than n11, so it is drawn on its own and shares n11's source contact
strip n 1.5 4.62 {N27}
strip n 1.0 [expr {4.62 + $pitch}] {N11}
strip n 1.0 6.16 {N13 N12}
strip n 0.8 7.70 {N14 N15 N10}

strip p 2.0 0.00 {P21 P22 P23}
strip p 1.2 2.08 {P24}
strip p 2.4 3.62 {P25}
strip p 3.0 4.62 {P27}
strip p 1.0 5.62 {P11 P12}
strip p 1.2 7.16 {P13}

# header lies across the top of dff1
# at 4.5 um it is taller than the pmos row, so it is turned on its side: the drain
# row below is the vh rail, the source row sits against the tap.
set header [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 4.5 l 0.15 nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
set header_left 5.62
set header_right [expr {$header_left + 4.5}]
set header_y [expr {$pbottom + 3.0 - 0.365}]
set vh [expr {$header_y - 0.22}]
box values 0 0 0 0
flatten -doinplace [getcell $header 90 child 0 0 parent [expr {$header_left + 2.25}] $header_y]

# rails and taps

set cell_left -0.19
set cell_right 10.45
set ntap [expr {$pbottom + 3.27}]
set cell_top [expr {$ntap + 0.52}]

rect psd -0.05 0.07 [expr {$cell_right - 0.14}] 0.41
rect psc 0.07 0.155 [expr {$cell_right - 0.26}] 0.325
rect li -0.05 0.07 [expr {$cell_right - 0.14}] 0.41
rect viali 0.07 0.155 [expr {$cell_right - 0.26}] 0.325
rect m1 $cell_left 0 $cell_right 0.48

rect nwell $cell_left 3.50 $cell_right $cell_top
rect nsd 0.00 $ntap [expr {$cell_right - 0.19}] [expr {$ntap + 0.34}]
rect nsc 0.12 [expr {$ntap + 0.085}] [expr {$cell_right - 0.31}] [expr {$ntap + 0.255}]
rect li 0.00 $ntap [expr {$cell_right - 0.19}] [expr {$ntap + 0.34}]
rect viali 0.12 [expr {$ntap + 0.085}] [expr {$cell_right - 0.31}] [expr {$ntap + 0.255}]
rect m1 $cell_left [expr {$ntap - 0.07}] $cell_right [expr {$ntap + 0.41}]

# sources to the rails
foreach name {N22 N24 N26 N13} {
    vwire li $left($name) 0.30 [expr {$ntop - 0.3}]
}
foreach name {N21 N27 N15} {
    vwire li $right($name) 0.30 [expr {$ntop - 0.3}]
}
foreach name {P21 P24 P25} {
    vwire li $left($name) [expr {$pbottom + 0.3}] [expr {$ntap + 0.09}]
}
vwire li $right(P27) [expr {$pbottom + 0.3}] [expr {$ntap + 0.09}]
rect li [expr {$header_left - 0.02}] [expr {$header_y + 0.135}] [expr {$header_right + 0.02}] [expr {$ntap + 0.09}]

# channel tracks
set t1 2.58
set t2 2.92
set t3 3.34
set t4 3.68

# drains across the channel
set nmcon [expr {$ntop - 0.145}]
set pmcon [expr {$pbottom + 0.145}]
proc drain_strap {xn xp {jog {}}} {
    global nmcon pmcon
    mcon $xn $nmcon
    mcon $xp $pmcon
    if {$jog eq ""} {
        vwire m1 $xn [expr {$nmcon - 0.03}] [expr {$pmcon + 0.03}] 0.23
    } else {
        vwire m1 $xn [expr {$nmcon - 0.03}] [expr {$jog - 0.03}] 0.23
        hwire m1 $jog $xn $xp
        vwire m1 $xp [expr {$jog + 0.03}] [expr {$pmcon + 0.03}] 0.23
    }
}

drain_strap $left(N21) $right(P23) $t1
drain_strap $right(N23) $right(P24)
drain_strap $right(N25) $right(P25)
drain_strap $left(N27) $left(P27)
drain_strap $right(N12) $right(P12) $t1
drain_strap $left(N14) $left(P13) $t2
# the two s11 contacts sit 20 nm apart, so one wide strap takes both
mcon $right(N11) $nmcon
mcon $left(P11) $pmcon
rect m1 [expr {$right(N11) - 0.115}] [expr {$nmcon - 0.145}] [expr {$left(P11) + 0.115}] [expr {$pmcon + 0.145}]

# gates through the channel
foreach {pmos nmos} {P21 N22 P22 N21 P27 N27 P12 N13} {
    vwire poly $gate($pmos) $ntop $pbottom 0.15
}

# q and q1 run over the pmos row, clear of the clock track
set q_track [expr {$pbottom + 0.30}]
set q1_track [expr {$pbottom + 1.10}]

gate_contact $gate(P22) $t4
stack $gate(P22) $t4
vwire m2 $gate(P22) $t4 $q_track 0.14
hwire m2 $q_track $gate(P22) $right(P25) 0.14
via $right(P25) $q_track
gate_contact $gate(P27) $t3
hwire li $t3 $gate(P27) $right(P25)
mcon $right(P25) $t3

gate_contact $gate(P21) $t4
stack $gate(P21) $t4
vwire m2 $gate(P21) $t4 $q1_track 0.14
hwire m2 $q1_track $gate(P21) $left(P13) 0.14
vwire m2 $left(P13) $t4 $q1_track 0.14
via $left(P13) $t4

# clock
set clock1 2.165
set clock2 3.60
set clock3 6.255
foreach name {P23 P24} {
    vwire poly $gate($name) $pbottom $t3 0.15
}
vwire poly $gate(N24) $ntop $t3 0.15
rect poly [expr {$gate(P23) - 0.075}] [expr {$t3 - 0.165}] [expr {$gate(P24) + 0.075}] [expr {$t3 + 0.165}]
gate_contact $clock1 $t3
stack $clock1 $t3

vwire poly $gate(N25) $ntop $t1 0.15
gate_contact $gate(N25) $t1
hwire li $t1 $clock2 $gate(N25)
vwire li $clock2 $t1 $t3
stack $clock2 $t3

vwire poly $gate(P11) $pbottom $t3 0.15
rect poly [expr {$gate(P11) - 0.075}] [expr {$t3 - 0.165}] [expr {$gate(P12) + 0.075}] [expr {$t3 + 0.165}]
gate_contact $clock3 $t3
stack $clock3 $t3

vwire poly $gate(N14) $ntop $t3 0.15
gate_contact $gate(N14) $t3
stack $gate(N14) $t3

hwire m2 $t3 $clock1 $gate(N14) 0.14

# s21
vwire poly $gate(N23) $ntop $t1 0.15
gate_contact $gate(N23) $t1
hwire li $t1 $right(P23) $gate(N23)
mcon $right(P23) $t1
rect m1 [expr {$right(P23) - 0.115}] [expr {$t1 - 0.145}] [expr {$right(P23) + 0.115}] [expr {$t1 + 0.145}]

# s22
vwire poly $gate(N26) $ntop $t4 0.15
vwire poly $gate(P25) $pbottom $t4 0.15
gate_contact $gate(N26) $t4
gate_contact $gate(P25) $t4
hwire li $t4 $right(P24) $gate(P25)
mcon $right(P24) $t4

# qb
vwire poly $gate(N11) $ntop $t2 0.15
gate_contact $gate(N11) $t2
hwire li $t2 $left(P27) $gate(N11)
mcon $left(P27) $t2

# s11
vwire poly $gate(N12) $ntop $t1 0.15
gate_contact $gate(N12) $t1
hwire li $t1 $right(N11) $gate(N12)
mcon $right(N11) $t1

# s12
vwire poly $gate(N15) $ntop $t2 0.15
vwire poly $gate(P13) $pbottom $t4 0.15
gate_contact $gate(N15) $t2
gate_contact $gate(P13) $t4
vwire li $gate(P13) $t2 $t4
hwire li $t2 $right(P12) $gate(N15)
mcon $right(P12) $t2

# mc
# the header gate runs out past its diffusion and turns down, so its contact stays
# inside the cell edge.
set mc_x [expr {$header_right + 0.05}]
set mc_y [expr {$vh - 0.48}]
rect poly $header_right [expr {$header_y - 0.075}] [expr {$header_right + 0.225}] [expr {$header_y + 0.075}]
vwire poly [expr {$header_right + 0.15}] $mc_y $header_y 0.15
gate_contact $mc_x $mc_y
vwire li $mc_x $t4 $mc_y
vwire poly $gate(N10) $ntop $t4 0.15
gate_contact $gate(N10) $t4
hwire li $t4 $gate(N10) $mc_x
set mc_pin [expr {$gate(N10) + 0.5}]
mcon $mc_pin $t4
rect m1 [expr {$mc_pin - 0.16}] [expr {$t4 - 0.145}] [expr {$mc_pin + 0.16}] [expr {$t4 + 0.145}]

# c12 under dff1's last stage
set jumper [expr {$ntop - 0.8 + 0.145}]
mcon $right(N14) $jumper
mcon $right(N10) $jumper
hwire m1 $jumper $right(N14) $right(N10) 0.29

# dff1 pmos sources on vh
vwire li $right(P11) [expr {$pbottom + 0.9}] $vh
vwire li $right(P13) [expr {$pbottom + 1.1}] $vh

# ports
proc pin {name layer x y index} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}
pin ck m2 [expr {($clock2 + $clock3) / 2.0}] $t3 1
pin mc m1 $mc_pin [expr {$t4 + 0.12}] 2
pin q m2 [expr {($gate(P22) + $right(P25)) / 2.0}] $q_track 3
pin qb m1 $left(P27) $t4 4
pin vddd m1 4.0 [expr {$ntap + 0.37}] 5
pin vssd m1 4.0 0.44 6

select top cell
file mkdir build/layout
gds write build/layout/prescaler23.gds
quit -noprompt
