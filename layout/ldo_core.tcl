# ldo_core layout

random seed 1
source [file join [file dirname [info script]] place.tcl]
load ldo_core -force

# Draw the mirror loads XMla (a) and XMlb (b) by drain strip, between two dummies on VIN.
# With dummies at both ends every drain strip serves two fingers, so each load needs an even
# count: 12 and 4 fingers of 13.75 um give the schematic's 165 and 55 um.
proc loads {pattern} {
    set strips {VIN VIN}
    foreach side [split $pattern {}] {
        lappend strips [dict get {a XA b XB} $side] VIN
    }
    lappend strips VIN
    set fingers [expr {[llength $strips] - 1}]
    set gates [concat VIN [lrepeat [expr {$fingers - 2}] DB] VIN]
    device pmos 13.75 2 $fingers $strips $gates VIN
}

# folding sinks XMsa (a) and XMsb (b), interdigitated by drain strip over three rows
proc sinks {pattern args} {
    set strips {}
    foreach side [split $pattern {}] {
        lappend strips [dict get {a CASC b FB} $side] GND
    }
    if {$args eq {}} {
        set strips [lrange $strips 0 end-1]
    }
    set strips [concat $strips $args]
    device nmos 10 10 [expr {[llength $strips] - 1}] $strips IBIAS_N GND
}

set y 0
row sinks1 $y
sinks baabaabaaa
set y [endrow]

row sinks2 $y
sinks aaabaabaab
set y [endrow]

# the third row ends in XM19, the ready sense's copy of the reference diode
row sinks3 $y
sinks aabaaabaa SR
set y [endrow]

# NMOS cascodes XMca and XMcb in groups of eight and four, then reference and bias NMOS
row middle $y
foreach group {a b a a b a} {
    if {$group eq "a"} {
        device nmos 10 1 8 {GATE CASC GATE CASC GATE CASC GATE CASC GATE} NCB GND
    } else {
        device nmos 10 1 4 {DB FB DB FB DB} NCB GND
    }
}
device nmos 10.5 10 2 {IBIAS_N GND IBIAS_N} IBIAS_N GND
device nmos 5.2 10 2 {PD GND PCB} IBIAS_N GND

# stack XMnb2 on XMpf and XMpb1, 2.2 um to the right so that its strips clear the stubs below
place_at [expr {$last_x + 2.2}] [expr {$last_height - 0.1}] nmos 1 20 1 {NCB GND} NCB GND

# bias switches, kick and ready buffers of ldo_bias
# XM12 comes after the ready buffers, so that SU's track lies between READYB and READY, which
# switch only once SU is down, and not beside KICK and NB, which rise while SU is held weakly.
device nmos 1 0.6 1 {NB GND} EN_HVB GND
device nmos 1 0.6 1 {PB KICK} EN_HV GND
device nmos 0.5 0.6 1 {SRB GND} SR GND
device nmos 0.5 0.6 1 {READYB GND} SRB GND
device nmos 1 3 1 {KICK GND} SU GND
device nmos 0.5 0.6 1 {READY GND} READYB GND

# XM24, READY's hold, and XM28, the reference line's discharge
device nmos 1 0.6 1 {READY GND} EN_HVB GND
device nmos 2 0.6 1 {IBIAS_N GND} EN_HVB GND

# XM27, the EN_HVB balance capacitance, in two halves
device pmos 10 12.5 1 {VIN VIN} EN_HVB VIN
device pmos 10 12.5 1 {VIN VIN} EN_HVB VIN
set y [endrow]

# place the PMOS mirror loads XMla (a) and XMlb (b) on a common centroid
row loads $y
loads abaaaaba

# alternate the cascodes XMpa and XMpbc in groups
foreach group {a b a b a} {
    if {$group eq "a"} {
        device pmos 10 1 8 {GATE XA GATE XA GATE XA GATE XA GATE} PCB VIN
    } else {
        device pmos 10 1 4 {DB XB DB XB DB} PCB VIN
    }
}

# tail, then XMpd and XMnb1 in one device, and the PMOS cascode bias
device pmos 10.67 2 12 {CS VIN CS VIN CS VIN CS VIN CS VIN CS VIN CS} PD VIN
device pmos 10.5 2 4 {PD VIN NCB VIN PD} PD VIN
device pmos 1 2 1 {PCB VIN} PCB VIN


# input pair XMinp (p) and XMinn (n) as p p n n n n p p between two dummies tied to CS
device pmos 7.5 1.5 10 {CS CS CASC CS FB CS FB CS CASC CS CS} \
    {CS VREF_SS VREF_SS VFB VFB VFB VFB VREF_SS VREF_SS CS} CS
set y [endrow]

# beta multiplier: R1 in 28 segments, XM2 in its own well on RS, XM18, XM5 and XM1 in one device,
# XM5's four fingers on their own gate line LINE_GATE
row bias $y
resistor 1 9.74 28 VIN RS
device pmos 10 1.5 8 {NB RS NB RS NB RS NB RS NB} PB RS
device pmos 10 1.5 7 {SR VIN IBIAS_N VIN IBIAS_N VIN PB VIN} \
    {PB LINE_GATE LINE_GATE LINE_GATE LINE_GATE PB PB} VIN


# weak pull-up XM10, small PMOS on top of it
device pmos 0.5 25 1 {SU VIN} GND VIN
set base $last_x
set step [expr {$last_height - 0.1}]
set x [expr {$base + 6.0}]
set x [place_at $x $step pmos 1 0.5 2 {PB VIN SU} EN_HV VIN]
set x [place_at [expr {$x + 1.5}] $step pmos 1 0.5 1 {SR VIN} EN_HV VIN]
set x [place_at [expr {$x + 1.5}] $step pmos 1 0.5 1 {READY RL} READYB VIN]
set x [place_at [expr {$x + 1.5}] $step pmos 1 0.5 1 {SRB SL} SR VIN]

# NMOS mirror XM3, XM6 and XM4 in one device
device nmos 4 8 4 {NB GND IBP GND PB} NB GND

# XM16 and the current limiters XM25 and XM26 of the READY and SRB pull-ups, on top of
# the mirror and clear of its well by 2.5 um, with their stubs between the mirror's
set base $last_x
set step [expr {$last_height + 2.5}]
set x [place_at [expr {$base + 3.5}] $step pmos 1 0.5 1 {READYB VIN} SRB VIN]
set x [place_at [expr {$x + 1.5}] $step pmos 0.5 10 1 {RL VIN} GND VIN]
set x [place_at [expr {$x + 1.5}] $step pmos 0.5 10 1 {SL VIN} GND VIN]

# XM11
device nmos 8 8 4 {SU GND SU GND SU} NB GND

# ring the whole bias generator with a p+ tap on GND
guard GND 1.0
set y [endrow]

# route, then label the ports on their metal4 trunks at the top edge
set ports {VIN GND EN_HV EN_HVB VREF_SS VFB GATE VOUT READY READYB IBP}
set trunk_x [expr {$right_edge + 1.0}]
set trunks [route $trunk_x $ports $y {KICK}]

# XRline under the trunks, 45 um straight, its ends taken up to the bias row's tracks
set channel [tcl::mathfunc::min {*}[dict values [dict get $tracks bias]]]
trunk_resistor [expr {$trunk_x + 1.0}] [expr {$channel - 1.0}] 0.5 45 bias PB LINE_GATE $trunk_x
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

# take the top plate to the CASC trunk on TopMetal1
set casc_x [dict get $trunks CASC]
set casc_y [expr {$y2 - 4.0}]
rect metal6 [expr {$x2 - 3.0}] [expr {$casc_y - 1.0}] [expr {$casc_x + 1.0}] [expr {$casc_y + 1.0}]
rect metal4 [expr {$casc_x - 0.2}] [expr {$casc_y - 0.2}] [expr {$casc_x + 0.2}] [expr {$casc_y + 0.2}]
rect metal5 [expr {$casc_x - 0.6}] [expr {$casc_y - 0.6}] [expr {$casc_x + 0.6}] [expr {$casc_y + 0.6}]
rect via4 [expr {$casc_x - 0.15}] [expr {$casc_y - 0.15}] [expr {$casc_x + 0.15}] [expr {$casc_y + 0.15}]
rect via5 [expr {$casc_x - 0.4}] [expr {$casc_y - 0.4}] [expr {$casc_x + 0.4}] [expr {$casc_y + 0.4}]

# XCsu, XCkn and XCps of ldo_bias left of the trunks, under Cc's top-plate strap
set mim_x2 [expr {$trunk_x - 1.0}]
set mim_y [mim csu 8 SU GND $mim_x2 [expr {$cc_top - 8.0}] $trunks]
set mim_y [mim ckn 8 KICK NB $mim_x2 [expr {$mim_y - 2.0}] $trunks]
mim cps 4 SU PB $mim_x2 [expr {$mim_y - 2.0}] $trunks

# check Magic's own rules, then write the GDS
select top cell
puts "ldo_core: bounding box [box values]"
drc check
drc catchup
foreach {rule boxes} [drc listall why] {
    puts "ldo_core: [llength $boxes] x $rule"
}
puts "ldo_core: Magic DRC errors [drc list count total]"
file mkdir build/layout
gds write build/layout/ldo_core.gds
quit -noprompt
