drc off
load div2

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {type x y {size 0.17}} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc mcon {x y {direction v}} {
    lassign [expr {$direction eq "v" ? {0.115 0.145} : {0.145 0.115}}] dx dy
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    cut mcon $x $y
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    cut via1 $x $y 0.26
}

# poly contact with its li drawn wide, so that the li runs off either side
proc polycut {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    cut pc $x $y
}

# one kit transistor, gate centred on x y, flattened in place so that
# neighbours of unequal width share one source contact
proc mos {type x y w} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l 0.15 m 1 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    set instance [getcell $cell child 0 0 parent ${x}um ${y}um]
    flatten -doinplace $instance
}

# nmos tops at y = 0, pmos bottoms at the channel height
set channel 1.34
proc nmos {x w} { mos nfet $x [expr {-$w / 2.0}] $w }
proc pmos {x w} { mos pfet $x [expr {$::channel + $w / 2.0}] $w }

# a narrow device sharing its source with a wide one sits 0.075 um further
# off, so that its poly end clears the wide diffusion. only the wide one's
# contact is kept: two offset contacts would give overlapping cuts.
proc share {diffusion contact narrow wide ynarrow ywide} {
    lassign $ynarrow y1 y2
    box values [expr {$narrow - 0.085}]um ${y1}um [expr {$narrow + 0.085}]um ${y2}um
    erase $contact
    paint $diffusion
    box values [expr {$narrow - 0.085}]um [expr {$y1 - 0.08}]um [expr {$narrow + 0.085}]um [expr {$y2 + 0.08}]um
    erase li
    lassign $ywide y1 y2
    rect li [expr {$wide - 0.085}] [expr {$y1 - 0.08}] [expr {$wide + 0.085}] [expr {$y2 + 0.08}]
    rect $contact [expr {$wide - 0.085}] $y1 [expr {$wide + 0.085}] $y2
}

# inverter and stage 3
nmos 0.22 0.42
nmos 0.735 1.6
nmos 1.175 1.6
pmos 0.22 0.84
pmos 0.735 2.4

# stages 1 and 2
nmos 2.185 0.42
nmos 2.70 0.8
nmos 3.14 0.8
pmos 1.745 1.0
pmos 2.185 1.0
pmos 2.70 0.8

share ndiff ndc 0.44 0.515 {-0.36 -0.06} {-1.54 -0.06}
share ndiff ndc 2.405 2.48 {-0.36 -0.06} {-0.74 -0.06}
share pdiff pdc 0.44 0.515 {1.40 2.12} {1.40 3.68}
share pdiff pdc 2.48 2.405 {1.40 2.08} {1.40 2.28}

# gate poly across the channel
foreach x {0.22 0.735 2.185 2.70} {
    rect poly [expr {$x - 0.075}] 0 [expr {$x + 0.075}] $channel
}
rect poly 1.10 0 1.25 1.02
rect poly 1.67 1.02 1.82 $channel
rect poly 3.065 0 3.215 0.275

# gate contacts: a row by the nmos and a row by the pmos
set nrow 0.275
set prow [expr {$channel - 0.32}]
foreach x {0.735 2.185 3.14} { polycut $x $nrow }
foreach x {0.22 1.175 1.745 2.70} { polycut $x $prow }

# rails, with substrate and n-well taps under them
set left -0.34
set right 3.70
set vss [expr {-1.6 - 0.415}]
set vdd [expr {$channel + 2.4 + 0.415}]
foreach {y diffusion contact} [list $vss psd psc $vdd nsd nsc] {
    rect $diffusion [expr {$left + 0.2}] [expr {$y - 0.145}] [expr {$right - 0.2}] [expr {$y + 0.145}]
    rect li [expr {$left + 0.2}] [expr {$y - 0.165}] [expr {$right - 0.2}] [expr {$y + 0.165}]
    rect $contact [expr {$left + 0.26}] [expr {$y - 0.085}] [expr {$right - 0.26}] [expr {$y + 0.085}]
    rect m1 $left [expr {$y - 0.24}] $right [expr {$y + 0.24}]
    rect mcon [expr {$left + 0.26}] [expr {$y - 0.085}] [expr {$right - 0.26}] [expr {$y + 0.085}]
}
rect nwell $left [expr {$channel - 0.18}] $right [expr {$vdd + 0.325}]

# sources to the rails
foreach x {0.515 2.48} {
    rect li [expr {$x - 0.085}] $vss [expr {$x + 0.085}] -0.3
}
foreach x {0.515 2.405} {
    rect li [expr {$x - 0.085}] [expr {$channel + 0.3}] [expr {$x + 0.085}] $vdd
}

# q
mcon 0 -0.21
mcon 0 [expr {$channel + 0.2}]
rect m1 -0.115 -0.21 0.115 [expr {$channel + 0.2}]

# qb: li track through the channel, pmos drain on m1
rect li 0.135 0.53 2.27 0.70
rect li 0.135 0.53 0.305 $prow
rect li 2.10 $nrow 2.27 0.70
rect li 1.31 0 1.48 0.70
mcon 0.955 0.615
mcon 0.955 [expr {$channel + 0.2}]
rect m1 0.84 0.615 1.07 [expr {$channel + 0.2}]

# s1: both drains and the stage 2 gate on one m1 track
rect li 3.055 $nrow 3.225 0.70
mcon 3.14 0.615
mcon 1.525 [expr {$channel + 0.2}]
mcon 1.965 -0.21
rect m1 1.41 0.545 3.285 0.685
rect m1 2.995 0.50 3.285 0.73
rect m1 1.41 0.615 1.64 [expr {$channel + 0.2}]
rect m1 1.85 -0.21 2.08 0.615

# s2 on m2, over the qb and s1 tracks
rect li 0.43 0.19 0.90 0.36
mcon 0.515 $nrow
via1 0.515 $nrow
mcon 2.92 [expr {$channel + 0.2}]
via1 2.92 1.08
rect m1 2.805 1.08 3.035 [expr {$channel + 0.2}]
mcon 3.36 -0.3
via1 3.36 -0.3
rect m2 0.355 0.205 3.52 0.345
rect m2 2.79 0.145 3.05 1.08
rect m2 3.23 -0.3 3.49 0.405

# ck: li along the pmos-side gate contacts, m1 pad for the port
rect li 1.01 [expr {$prow - 0.085}] 2.865 [expr {$prow + 0.085}]
mcon 2.2 $prow h
rect m1 1.85 [expr {$prow - 0.115}] 2.55 [expr {$prow + 0.115}]

# ports
set index 0
foreach {name layer x y} [list ck m1 1.95 $prow q m1 0 0.6 qb m1 0.955 1.0 \
        vddd m1 1.6 [expr {$vdd + 0.17}] vssd m1 1.6 [expr {$vss - 0.17}]] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr index]
}
foreach name {vddd vssd} use {power ground} {
    port $name use $use
    port $name class inout
}

file mkdir build/layout
gds write build/layout/div2.gds
quit -noprompt
