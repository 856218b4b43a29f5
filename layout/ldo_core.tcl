# ldo_core layout
# Run from the project root: magic -dnull -noconsole -rcfile $RC layout/ldo_core.tcl

random seed 1
source [file join [file dirname [info script]] place.tcl]
load ldo_core -force

# folding sinks XMsa (a) and XMsb (b), interdigitated by drain strip over three rows
proc sinks {pattern nf} {
    set strips {}
    foreach side [split $pattern {}] {
        lappend strips [dict get {a CASC b FB} $side] GND
    }
    device nmos 10 10 $nf [lrange $strips 0 $nf] IBIAS_N GND
}

set y 0
set index 0
foreach {pattern nf} {baabaabaaa 18 aaabaabaab 18 aabaaabaa 17} {
    row sinks[incr index] $y
    sinks $pattern $nf
    set y [endrow]
}

# NMOS cascodes XMca and XMcb in groups of eight and four, reference diodes, tail and biases
row middle $y
foreach group {a b a a b a} {
    if {$group eq "a"} {
        device nmos 10 1 8 {GATE CASC GATE CASC GATE CASC GATE CASC GATE} NCB GND
    } else {
        device nmos 10 1 4 {DB FB DB FB DB} NCB GND
    }
}
device nmos 10.5 10 2 {IBIAS_N GND IBIAS_N} IBIAS_N GND
device nmos 5.2 10 1 {PD GND} IBIAS_N GND
device nmos 5.2 10 1 {PCB GND} IBIAS_N GND
device nmos 1 8 1 {NCB GND} NCB GND
device pmos 10.67 2 12 {CS VIN CS VIN CS VIN CS VIN CS VIN CS VIN CS} PD VIN
device pmos 10.5 2 2 {PD VIN PD} PD VIN
device pmos 10.5 2 2 {NCB VIN NCB} PD VIN
device pmos 1 2 1 {PCB VIN} PCB VIN
set y [endrow]

# PMOS mirror loads XMla and XMlb interdigitated, cascodes XMpa and XMpbc in groups, input pair
row loads $y
device pmos 11 2 20 {XA VIN XA VIN XA VIN XB VIN XA VIN XA VIN XA VIN XB VIN XA VIN XA VIN XB} DB VIN
foreach group {a b a b a} {
    if {$group eq "a"} {
        device pmos 10 1 8 {GATE XA GATE XA GATE XA GATE XA GATE} PCB VIN
    } else {
        device pmos 10 1 4 {DB XB DB XB DB} PCB VIN
    }
}

# input pair XMinp (p) and XMinn (n) as p p n n n n p p between two dummies tied to CS
device pmos 7.5 1.5 10 {CS CS CASC CS FB CS FB CS CASC CS CS} \
    {CS VREF_SS VREF_SS VFB VFB VFB VFB VREF_SS VREF_SS CS} CS
set y [endrow]

# beta multiplier: R1 in 28 segments, XM2 in its own well on RS, XM1 and XM5 interleaved
row bias $y
resistor 1 10 28 VIN RS
device pmos 10 1.5 8 {NB RS NB RS NB RS NB RS NB} PB RS
device pmos 10 1.5 6 {PB VIN IBIAS_N VIN IBIAS_N VIN PB} PB VIN
device pmos 1 0.5 1 {PB VIN} EN_HV VIN
device pmos 1 0.5 1 {SU VIN} EN_HV VIN
device pmos 1 0.5 1 {READY VIN} SU VIN
device pmos 1 0.5 1 {READYB VIN} READY VIN

# NMOS mirror XM3, XM4 and XM6 in one device, then the switches and the ready sense
device nmos 4 8 4 {NB GND IBP GND PB} NB GND
device nmos 2 8 1 {SU GND} NB GND
device nmos 1 0.6 1 {NB GND} EN_HVB GND
device nmos 1 2 1 {PB KICK} SU GND
device nmos 1 0.6 1 {KICK GND} EN_HV GND
device nmos 0.5 0.6 1 {READY GND} SU GND
device nmos 0.5 0.6 1 {READYB GND} READY GND
set y [endrow]

# trunks, port labels on metal4 at the top edge
set ports {VIN GND EN_HV EN_HVB VREF_SS VFB GATE VOUT READY READYB IBP}
set trunk_x [expr {$right_edge + 1.0}]
set trunks [route $trunk_x $ports $y]
foreach net $ports {
    if {![dict exists $trunks $net]} continue
    set x [dict get $trunks $net]
    box values [snap [expr {$x - 0.15}]] [snap [expr {$y - 0.3}]] [snap [expr {$x + 0.15}]] [snap $y]
    label $net n metal4
    port make
}

# Cc over the upper rows, bottom plate on VOUT and top plate taken right to the CASC trunk
set cc_x 2.0
set cc_top [expr {$y - 0.6}]
box values [snap $cc_x] [snap [expr {$cc_top - 67.2}]] [snap $cc_x] [snap [expr {$cc_top - 67.2}]]
magic::gencell sg13g2::cap_cmim cc w 66 l 66 wmax 75 lmax 75
lassign [box values] x1 y1 x2 y2
box values [snap [expr {$x1 + 0.1}]] [snap [expr {$y1 + 0.1}]] [snap [expr {$x1 + 0.6}]] [snap [expr {$y1 + 0.6}]]
label VOUT c metal5
port make

set casc_x [dict get $trunks CASC]
set casc_y [expr {$y2 - 4.0}]
rect metal6 [expr {$x2 - 3.0}] [expr {$casc_y - 1.0}] [expr {$casc_x + 1.0}] [expr {$casc_y + 1.0}]
rect metal4 [expr {$casc_x - 0.2}] [expr {$casc_y - 0.2}] [expr {$casc_x + 0.2}] [expr {$casc_y + 0.2}]
rect metal5 [expr {$casc_x - 0.6}] [expr {$casc_y - 0.6}] [expr {$casc_x + 0.6}] [expr {$casc_y + 0.6}]
rect via4 [expr {$casc_x - 0.15}] [expr {$casc_y - 0.15}] [expr {$casc_x + 0.15}] [expr {$casc_y + 0.15}]
rect via5 [expr {$casc_x - 0.4}] [expr {$casc_y - 0.4}] [expr {$casc_x + 0.4}] [expr {$casc_y + 0.4}]

select top cell
puts "ldo_core: bounding box [box values]"
drc check
drc catchup
puts [drc listall why]
puts "ldo_core: Magic DRC errors [drc list count total]"
file mkdir build/layout
gds write build/layout/ldo_core.gds
quit -noprompt
