ldo_core layout
===============

ldo_core holds the error amplifier ldo_ea, the bias generator ldo_bias and the compensation capacitor Cc.
It is drawn by one Magic Tcl script, layout/ldo_core.tcl, from the PDK's device generators, and
layout/place.tcl holds the procedures that place a generated device and wire its strips. Every device is
placed and every net is named in the script, so you change the layout by editing the script and running it
again. The other blocks of the macro are not drawn yet.

.. figure:: ldo_core_layout.png
   :alt: ldo_core layout

   ldo_core as drawn by ``make picture`` from the layout script of commit 7a23708.

The layout figures come from ``make layout extracted`` on commit 7a23708 and the sign-off figures from its
CI run. Unless a line says otherwise, the other figures in this note come from commit c0378ec, whose circuit
is that of commit 87c4a86, before XRline and XM28 were drawn, and the whole regulator's figures from the
``signoff sim`` runs named in their section.

Building the layout
-------------------

You need Magic, KLayout and the IHP SG13G2 PDK under ``$PDK_ROOT``.

::

    make layout                          # Magic, then EXTBlock, into build/layout/ldo_core.gds
    make extracted                       # signoff's extraction, then build/extracted/ldo_core_merged.spice
    make picture                         # doc/ldo_core_layout.png from the GDS
    signoff run signoff/core.toml -j 2   # DRC, LVS, extraction, core_bias_startup, the planted fault

``make layout`` prints the length, height and track count of each row, the bounding box and the count of
Magic's own DRC errors. Magic writes no EXTBlock layer over the rppd and rhigh bodies and no nSD over the
rhigh one, so layout/extblock.py adds them to the GDS. signoff builds nothing, so you must run
``make extracted`` before any sign-off run.

``make extracted`` has signoff extract the layout, and layout/merge_fingers.py then joins the fingers of each
transistor in Magic's netlist. Each joined transistor is named after its schematic instance (xea.xmca), so the
device probes of the benches, such as @n.xldo.xmacro.xcore.xea.xmnd.nsg13_hv_nmos[ids], hold on the drawn
core. Both sign-off configurations simulate this netlist (the ``extracted`` key of ldo_core in
signoff/core.toml and signoff/ldo.toml). Every extracted capacitor is kept, and dummies whose four terminals
share one net are dropped. The script draws 218 fingers, which join into 45 transistors once the 4 dummies
are dropped.

The join keeps the benches inside their time limit. Magic writes every finger as its own transistor, and
with an earlier drawing of 223 fingers the core start-up bench took 268 CPU-seconds at slow_cold unjoined
against 37 joined. On the present netlist that bench takes 8 CPU-seconds at slow_cold (its deck from the
sign-off run below, run again alone in ngspice).

Floorplan
---------

The devices stand in six rows. Each device leaves on Metal4 stubs into the channel above its row, where one
Metal3 track a net runs to that net's Metal4 trunk at the right edge. The trunks of the ports run to the top
edge, where the ports are labelled. Devices and wiring use Metal1 to Metal4 only, so Cc, a single cap_cmim
of 66 x 66 µm between Metal5 and TopMetal1, lies over the upper left rows. Its bottom plate is VOUT
(labelled on Metal5), and its top plate reaches the CASC trunk on TopMetal1.

The three small MIM capacitors of ldo_bias (XCsu and XCkn of 8 x 8 µm, XCps of 4 x 4 µm) lie one above the
other just left of the trunks, below the strap to Cc's top plate. Each bottom plate reaches its trunk on
Metal5 and each top plate on TopMetal1 (the ``mim`` procedure). KICK reaches no row but the middle one, and
``route`` draws trunks only for ports and for nets that span rows, so it is asked for KICK's trunk by name,
which XCkn needs, and places it right of the others.

XRline, the 45 µm rhigh between PB and XM5's gate LINE_GATE, lies straight under the trunks, which hold
Metal3 and above only (the ``trunk_resistor`` procedure). Its ends rise on Metal2 into the bias row's channel
and turn left to vias onto the PB and LINE_GATE tracks just left of the trunks, where no via3 of a trunk on
the next track comes within Metal3 spacing. It costs no row length.

The core measures 207.4 x 117.4 µm. The three sink rows are the longest (189.7 µm) and set the width
together with the trunks.

.. list-table::
   :header-rows: 1
   :widths: 14 56 14 16

   * - Row, from the bottom
     - Devices
     - Length, height
     - Tracks in its channel
   * - sinks1 to sinks3
     - XMsa and XMsb, 53 fingers of 10/10 µm, and XM19 at the end of the third row
     - 189.7 µm, 14.7 to 15.3 µm
     - 4 (CASC, FB, GND, IBIAS_N), 5 in the third (SR)
   * - middle
     - XMca and XMcb in groups, XMnd, XMpf with XMpb1 and XMnb2 stacked on them, the bias switches, the
       kick device, the NMOS side of the ready buffers, XM24, XM28 and XM27
     - 188.9 µm, 24.8 µm
     - 20
   * - loads
     - XMla and XMlb with their dummies, XMpa and XMpbc in groups, XMt, XMpd with XMnb1, XMpb2 and the
       input pair
     - 183.0 µm, 24.6 µm
     - 13
   * - bias
     - R1, XM2, XM1 with XM5 and XM18, the pull-up XM10 with four small PMOS on top, XM3 with XM4 and
       XM6 with XM16 and the limiters XM25 and XM26 on top, and XM11, all inside the bias generator's
       guard ring
     - 187.7 µm, 22.7 µm
     - 16

XMnb2 (1/20 µm) is as long as the XMpf and XMpb1 device (5.2/10 µm) below it, so it is placed on top of that
device to shorten the middle row. It sits 2.2 µm to the right, which keeps its strips and its ring tap clear
of the Metal4 stubs of the device below.

Every device has the generator's guard ring, p+ to GND around each NMOS and n+ to the well's own net around
each PMOS. The input pair sits in its own n-well on CS, and XM2 in its own n-well on RS.

Guard ring of the bias generator
--------------------------------

The whole bias row (R1, the beta multiplier XM1 to XM4 and the devices beside them) is enclosed by one p+
substrate ring on GND, 1.0 µm outside the cells of the row. The ring is p+ diffusion with a contact strip and
Metal1, tapped to the GND track from its left side. It holds no Metal2 or above, so the loads row's tracks and
the bias row's gate lines, stubs and tracks pass over it, and it costs no area. R1's segments keep guard 0,
because the ring encloses them and a ring per segment would widen the resistor.

The ring is a thin-oxide tap (psd). A ring of the thick-oxide tap that the hv generators use draws
ThickGateOx strips of 0.3 µm, narrower than the 0.86 µm that rule TGO.f requires.

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Devices
     - Arrangement
   * - XMinp, XMinn
     - One device of ten 7.5/1.5 µm fingers, XMinp XMinp XMinn XMinn XMinn XMinn XMinp XMinp between two
       dummy fingers whose gate, source and drain are on CS. Both halves share each source strip, and the two
       centroids coincide along the row.
   * - XMsa, XMsb
     - Three rows of 18, 18 and 17 fingers. Each drain strip serves two fingers, and the 14 fingers of XMsb
       are spread over both ends and the middle of every row (patterns baabaabaaa, aaabaabaab, aabaaabaa).
   * - XMla, XMlb
     - One device of 18 fingers of 13.75/2 µm, a dummy, XMla 2, XMlb 2, XMla 8, XMlb 2, XMla 2 and a dummy
       (drain strips a b a a a a b a). The pattern is mirror symmetric, so the two centroids coincide at the
       centre of the device. The dummies have gate, source and drain on VIN and carry no current, and LVS
       and layout/merge_fingers.py drop them.
   * - XMpa, XMpbc and XMca, XMcb
     - Groups of eight and four fingers, alternated (a b a b a and a b a a b a).
   * - XM1, XM5, XM18 and XM3, XM4, XM6
     - One device each, so every copy of the beta multiplier's currents shares its source strips. XM5's
       four fingers have their own gate line on LINE_GATE, which XRline ties to PB, and the others share
       PB's.
   * - R1
     - 28 straight rppd segments of 1 x 9.74 µm in series, side by side.

Random mismatch in the PDK's models scales with the device area and not with its position, so a common
centroid does not narrow a simulated offset band.

Schematic and layout
--------------------

The schematic follows the drawing in two places. R1 is drawn as 28 straight segments joined on Metal2,
because Magic extracts the generator's bent rppd as a resistor shorted on itself. Each segment adds two
contact heads of 35 Ω·µm, so spice/bias.spice holds 28 segments of 9.74 µm, which keep the 72.4 kΩ of one
280 µm resistor. XMla and XMlb are drawn as 12 and 4 fingers of 13.75 µm, because with a dummy at each end
every drain strip serves two fingers and each load needs an even count, and spice/ea.spice gives the same
ng=12 and ng=4 with the same total widths.

Changing a device
-----------------

Each device is one ``device`` line in layout/ldo_core.tcl. The line gives the kind, finger width, length,
finger count, the nets of the nf + 1 strips from left to right, the gate net (or one a finger) and the body
net. To resize a device, edit its line and keep the strip list one longer than the finger count. To add one,
add a line in the row where its nets run, and add its schematic transistor with the same model, length, nets
and total width, because layout/merge_fingers.py names each joined transistor by that match. The mirror loads
take their pattern from ``loads`` and the sinks from ``sinks``, one letter a drain strip. A device stacked
with ``place_at`` must keep its strips clear of the stubs of the device below, so check its offset after you
resize either of them.

Then run ``make -B layout extracted``, which prints Magic's own DRC count, and
``signoff run signoff/core.toml -j 2``. The area goal is 25,000 µm² and the core holds 24,339 µm², so
661 µm² are left. A row that grows past the sink rows' 189.7 µm widens the whole core by the excess, at
about 116 µm² a micrometre.

Sign-off figures
----------------

In the CI run of commit 7a23708, ``signoff run signoff/core.toml`` ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - KLayout DRC (PDK deck, density and antenna rules not run)
     - no violation, and Magic's own DRC in ``make layout`` counts 0 errors
   * - LVS (netgen)
     - 78 devices and 11 ports match
   * - ldo_core.area_um2
     - 24,339 µm² (207.4 x 117.4 µm) against the 25,000 µm² goal
   * - ldo_core.wiring_fF
     - 3,505 fF
   * - core_bias_startup
     - met at tt, slow_cold and fast_hot
   * - planted fault dummy_on_fb
     - caught by LVS (25 sg13_hv_pmos in the layout against 24 in the schematic)

Summed over every capacitor that touches it in build/extracted/ldo_core_merged.spice, coupling included,
IBIAS_N carries 1,247 fF, CASC 486 fF, GATE 219 fF, NB 195 fF, SU 98 fF and XM5's gate line LINE_GATE
58 fF. Before the core was drawn its
schematic carried estimated wire loads of 60 fF on IBIAS_N, 20 fF on CASC and 30 fF on GATE. The blocks
that are not drawn yet still carry such estimates, so their wiring may be underestimated in the same way.

The netlist holds 29 nets that carry only coupling capacitance, which signoff ties to ground through
1e15 Ω (Rfloat0 to Rfloat28). Their names place one near the lower end of each rppd segment of R1 and one
at the lower end of XRline, and each has about the capacitance to ground that its resistor's body would
have (1.3 fF for an R1 segment, 6.1 fF for XRline). LVS matches and the segments are in series, but the
cause of these nets has not been traced further.

Core start-up bench
-------------------

The core start-up bench (benches/core_startup.cir) runs the extracted core with the schematics of ldo_pass,
ldo_divider, ldo_softstart and the level shifters at code 16, with EN rising at 1 µs. The bias current is
read as the drop across R1. The figures below come from the sign-off run above.

.. list-table::
   :header-rows: 1

   * - Corner
     - READY edges
     - READY after EN
     - R1 drop at READY / settled
     - R1 drop settled
     - GATE at 19.9 / 21.9 µs
     - started
   * - tt
     - 1
     - 0.30 µs
     - 1.55
     - 71.2 mV
     - 2.793 / 2.793 V
     - 1
   * - slow_cold
     - 1
     - 1.27 µs
     - 1.05
     - 53.1 mV
     - 1.139 / 1.139 V
     - 1
   * - fast_hot
     - 1
     - 0.31 µs
     - 1.39
     - 87.6 mV
     - 3.239 / 3.239 V
     - 1

Note that ngspice finds the operating point before EN by dynamic gmin stepping at every corner. CASC has no
DC path while the core is disabled (see the start-up order note).

Whole regulator at tt
---------------------

The whole regulator was run at tt on commit c0378ec with the extracted core and, with ``--schematic``, with
the schematic of ldo_core. Every other block is its schematic in both. The commands were::

    signoff sim signoff/ldo.toml regulation quiescent loop loadstep bias startup --corner tt --samples 0 -j 2
    signoff sim signoff/ldo.toml offset --corner tt --samples 30 -j 2
    signoff sim signoff/ldo.toml trim --corner tt --samples 0

each once as shown and once with ``--schematic``. Where the README gives a figure of the CI run of 87c4a86
at tt, the extracted figure below is the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted core
     - Schematic
   * - VOUT, regulation
     - 1.2079 V
     - 1.2078 V
   * - quiescent current
     - 95.99 µA
     - 95.99 µA
   * - phase margin at 0, 0.1, 1 and 10 mA
     - 76.5, 74.4, 55.6, 54.5°
     - 76.3, 73.0, 54.6, 53.6°
   * - load step of 0.1 to 10 mA with 100 ns edges, undershoot, peak, settling
     - 93.1 mV, 1.276 V, 0.25 µs
     - 91.6 mV, 1.275 V, 0.22 µs
   * - bias, READY edges, READY after EN, settled XMnd current, XMnd current at READY over settled
     - 1, 0.27 µs, 2.05 µA, 13.3
     - 1, 0.16 µs, 2.05 µA, 8.4
   * - start-up time at 0 and 10 mA, peak
     - 10.66 and 10.66 µs, 1.2092 V
     - 10.50 and 10.51 µs, 1.2092 V
   * - start-up dip at 0 and 10 mA
     - 161.1 and 123.3 mV
     - 137.7 and 126.1 mV
   * - untrimmed VOUT error, mean -3σ to +3σ, 30 samples
     - -1.29 to +2.49 %
     - -1.40 to +2.79 %
   * - change of VOUT from 1 to 10 mA, 3σ bound, 30 samples
     - -0.111 %
     - -0.107 %
   * - VOUT after trim, codes at VREF x 1, 1.075 and 0.925
     - 0.971 %, 15, 5, 27
     - 0.967 %, 15, 5, 27

The start-up dip misses the project's 10 mV on both views (see the start-up order note).

Layout rules met
----------------

Each of these was met while the script was built, in Magic's DRC, in ``signoff run`` or in
``signoff extract``, and the script holds each fix. Check the table when a change brings one back.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Seen
     - Cause
     - Fix in the script
   * - Metal2 spacing errors (M2.b) at the outer drain strips of every multi-finger device
     - With conn_gates 1 the generator joins the gate contacts on Metal2 across the outer strips, 0.15 µm
       from their ends
     - conn_gates 0, and each finger's gate rises on its own Metal2 to a Metal3 gate line above the ring
   * - Metal overlap errors of every via (M2.c1, V2.c1 and the like) at the script's own vias
     - In Magic's IHP technology a via tile carries no enclosure, so the metals must reach 0.05 µm past it
     - Via tiles of 0.3 µm inside metal squares of 0.4 µm. The generator's strips are already via1 tiles,
       so only a Via2 tile and Metal3 are painted on them
   * - HV FET spacing to tap (pSD.i1, pSD.j1) with botc 0
     - Without the lower gate contact the generator puts its ring within 0.43 µm of the gate
     - botc 1, and the ring is tapped from its left side
   * - Metal2 minimum area (M2.d) at the lower gate contacts and at the strips of 0.5 µm wide devices
     - The unconnected lower gate pad and a 0.44 µm strip hold less than 0.144 µm² of Metal2
     - A short Metal2 tail under each lower gate pad and outward from each narrow strip. Narrow devices are
       drawn one finger each, and the pull-up stack's inner strips get no vias
   * - LVS finds every port without its devices, and 12 nets in the layout against 6
     - The port labels sat 0.8 µm above the ends of their trunks
     - Every trunk runs up to the top edge, where its label is
   * - LVS reports "the ports GND and IBIAS_N are shorted (that net is the substrate's)"
     - The Metal4 landing under the via to Cc's top plate was 1.2 µm wide and touched the trunks on both
       sides of CASC
     - A 0.4 µm Metal4 landing, with the wide pad on Metal5
   * - KLayout EXTB.b (EXTBlock space 0.31 µm) between the rppd segments
     - Magic writes no EXTBlock, and the blocks that layout/extblock.py added were 0.24 µm apart
     - layout/extblock.py closes the gaps between neighbouring segments into one block
   * - Magic's NW.b (0.62 µm) between PMOS of the same well net, and Metal3 spacing (M3.b, M3.e) between
       0.4 µm tracks at 0.6 µm pitch
     - Devices 1 µm apart, and tracks as wide as the vias
     - PMOS 1.5 µm apart, other wells 2.5 µm, and tracks 0.3 µm wide
   * - Metal4 spacing (M4.b) between trunks at the via to Cc's top plate
     - Two 0.4 µm via landings on neighbouring trunks at 0.6 µm pitch
     - Trunks at 0.7 µm pitch
   * - Magic's bent rppd (snake 1) extracted as one resistor with both ends on one net
     - The generator's bends are not read back as one body
     - R1 in 28 straight segments joined on Metal2
   * - The core start-up bench over its 3 CPU-minute limit at slow_cold (268 CPU-seconds with an earlier
       drawing of 223 fingers)
     - Magic writes every finger as its own transistor
     - layout/merge_fingers.py joins the fingers, and the benches simulate its netlist
   * - The bias and cascode benches stop with "no such vector" on the extracted core
     - Their probes name devices by schematic path (@n.xldo.xmacro.xcore.xea.xmnd.nsg13_hv_nmos[ids]), and
       Magic numbers its devices
     - layout/merge_fingers.py names each joined transistor by its schematic path, such as xea.xmnd, which
       ngspice expands to the same probe path
   * - KLayout TGO.f (ThickGateOx width 0.86 µm) on the bias generator's ring
     - The ring was drawn with the hv tap (hvpsd), which lays a 0.3 µm strip of ThickGateOx along it
     - The ring is a thin-oxide p+ tap (psd), as no device lies under it
   * - No interdigitation of 15 and 5 fingers of 11 µm on a common centroid with end dummies
     - A dummy needs VIN on both of its strips, so every drain strip then serves two fingers and each load
       needs an even count
     - 12 and 4 fingers of 13.75 µm, the same total widths, in a mirror-symmetric pattern
   * - The core over its 25,000 µm² goal once the loads row grew 3.5 µm taller with the 13.75 µm fingers
       (about 770 µm² more, computed for an earlier drawing 219 µm wide, not drawn)
     - The middle row, then 202.6 µm long, set the width
     - XMnb2 stacked on XMpf and XMpb1, which left the sink rows the longest (23,640 µm² in that drawing)
