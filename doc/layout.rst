=================
DAC array layouts
=================

Both DAC arrays are drawn by short KLayout scripts from the PCells of the PDK, on one common-centroid grid of unit cells with a ring of dummies. Each unit stacks its source, cascode and bit switch, the bit lines run over the columns on Metal3, and the steering switches of each bit sit in two rows below the array. The sink array is sg13_hv_nmos on the substrate and the source array sg13_hv_pmos in one NWell. Both are simulated as extracted (capacitance only) in every bench of the channel, from the project's own extraction, in which each device's fingers are one instance with m.

1. Unit grid
============

The units are placed on a grid of 13 columns by 8 rows. The core of 11 columns by 6 rows holds the 63 units of bits 0 to 5 and three positions marked E, and a ring of dummy units surrounds it. The E positions hold the three balance-only units of the source array and dummies in the sink array. Both arrays use the floorplan of layout/unit_grid.py, whose positions are given in the next table, top row first.

=== === === === === === === === === === === ===
Row C1  C2  C3  C4  C5  C6  C7  C8  C9  C10 C11
=== === === === === === === === === === === ===
6   5   4   5   2   5   4   5   3   5   4   5
5   3   5   4   5   1   5   4   5   3   5   4
4   E   5   4   5   3   E   5   4   5   2   5
3   5   2   5   4   5   0   3   5   4   5   E
2   4   5   3   5   4   5   1   5   4   5   3
1   5   4   5   3   5   4   5   2   5   4   5
=== === === === === === === === === === === ===

Every core position and its point mirror about the array centre hold the same bit, so the centroid of each of bits 1 to 5 lies exactly at the centre and a linear gradient cancels in each of them. Bit 0 has a single unit, which cannot sit at the centre of a grid with an even number of rows. It is placed in the centre column just below the centre, half a row pitch from it, and an E position takes its mirror. The pairs were laid along a serpentine through the lower half, with bit 5 on every second pair, bit 4 on every fourth and so on, so each bit is spread over the whole core rather than clustered.

The grid, its floorplan and the kit cells and vias that both arrays use are in layout/unit_grid.py. The pitch, the unit cell and the wiring are each array's own.

2. Sink array
=============

2.1 Units and steering
----------------------

The cathodic unit array (cell sink_array, design/sink_array.sp) is drawn as 104 unit cells on the grid of section 1, of which 63 are active and 41 are dummies, and 12 steering switches in two rows below them. An active unit is 8.0 um by 25.6 um and stacks, from the bottom, a substrate tap, the source xs (8 / 6 um), the cascode xc (12 / 1 um) and the bit switch xw (1 / 0.45 um). All are sg13_hv_nmos with vertical gates, and each gate is contacted on a poly extension below its device. The cascode and the bit switch sit above the drain of the source, so the inner nodes s and c are short straight Metal1 strips. The drain of the bit switch is brought up to Metal2 on its own diffusion strip and joins the collection net of its bit (d0 to d5).

Each bit has one output switch xo (from its d net to xn, gate on) and one dump switch xd (to dump, gate dumpon), both 2^k um wide and 0.45 um long. Each switch is drawn as one kit device with at most 8 fingers. Bits 0 and 1 have a single finger of 1 um and 2 um, and bits 2 to 5 have 1, 2, 4 and 8 fingers of 4 um. LVS merges the fingers into the single device of the schematic.

A dummy unit of the sink array (38 in the ring and 3 at the E positions) holds only a source and a cascode, with every terminal tied to vss on Metal1, as the schematic's xds and xdc are. LVS drops them as shorted dummies. A row of taps closes the top of the array, so every row of units has a tap strip below and above it.

The output switches form a row below the straps of the column lines (section 2.2) and the dump switches a second row 7.0 um below it, with the two switches of a bit one above the other. A further tap row closes the bottom. The next table gives the fingers and place of each bit's pair, with the extent of each device along its row.

=== ======= ================= =========== ===========
Bit Fingers Finger width (um) Core column Extent (um)
=== ======= ================= =========== ===========
5   8       4                 C1          6.9
4   4       4                 C5          3.6
3   2       4                 C7          2.0
2   1       4                 C8          1.1
1   1       2                 C9          1.1
0   1       1                 C10         1.1
=== ======= ================= =========== ===========

2.2 Wiring
----------

The wiring layers of the sink array are listed in the next table.

========= ================================================ =========================
Layer     Use                                              Width
========= ================================================ =========================
Metal1    inner nodes, dummy ties and steering diffusions  0.16 um
Metal1    d bars and drain lines of the steering rows      0.3 um
Metal1    tap strips below the unit and steering rows      0.24 um
Metal2    row lines vbn and vcn                            0.3 um, one each a row
Metal2    straps joining the column lines below            0.3 um on a 0.8 um pitch
Metal2    gate lines on and dumpon                         0.3 um
Metal3    column lines b0 to b5 and d0 to d5               0.3 um on a 0.65 um pitch
Metal3    d lines from the straps to the steering rows     0.3 um
Metal3    buses xn, dump and vss                           2.0 um
Metal3    buses vbn and vcn                                1.0 um
========= ================================================ =========================

Each core column has a slot for twelve Metal3 lines, b0 to b5 over the left half of the unit and d0 to d5 over the right half. A column gets lines only for the bits that it holds, which are at most four, so it carries at most eight lines. A b line runs up to the gate of the last bit switch that it drives in its column, and a d line up to the drain of that switch. Twelve Metal2 straps below the array join the lines of all columns, the b straps nearest the array and the d straps below them. Every line ends on its own strap, so the b0 slot of every column is free below the b straps. The d line of each bit runs down in one of these slots from its strap to the d diffusions of its output and dump switches.

In a steering switch the even diffusions are d and join above the device, and the odd ones join the drain line of their row below it. The gate fingers meet on a poly bar between the device and the drain line, contacted to the gate line at the left end. The on and dumpon lines reach only these 12 devices.

The row lines of vbn and vcn run left to their buses beside the array. The drain lines of the steering rows run right to the xn and dump buses, which are short and cover only the steering rows. Each of these buses carries up to 126 uA, and a d net at most 64 uA (bit 5). Every tap strip reaches the vss bus on the left through a stacked via. One ThickGateOx rectangle covers the whole array.

2.3 Ports
---------

Every port of the sink array is labelled on metal in the top cell, as the next table shows. The port order is that of design/sink_array.sp.

====== ======= =================================================
Port   Layer   Place
====== ======= =================================================
b0-b5  Metal2  straps below the array, left end
on     Metal2  gate line of the output row, left end
dumpon Metal2  gate line of the dump row, left end
vbn    Metal3  bus on the left
vcn    Metal3  bus on the left, outermost
xn     Metal3  bus right of the steering rows
dump   Metal3  bus right of the steering rows, outermost
vss    Metal3  bus on the left, next to the array
====== ======= =================================================

3. Source array
===============

3.1 Units
---------

The anodic unit array (cell source_array, design/source_array.sp) is drawn as 104 unit cells on the grid of section 1, of which 66 are active and 38 are dummies, and 18 steering switches in two rows below them. An active unit is 8.6 um by 26.4 um and stacks, from the bottom, the source xs (16 / 3 um), the cascode xc (24 / 1 um) and the bit switch xw (2 / 0.4 um), all sg13_hv_pmos. The source and the cascode are drawn with two fingers each (8 um and 12 um wide), so the unit keeps the aspect of the sink unit. The middle diffusion of both devices is the inner node s, and the cascode sits above the source with its middle diffusion over the source's, so s is one straight Metal1 strip. The outer diffusions of the source go down to the n-tap row on vdd. The outer diffusions of the cascode join on a Metal1 bar above it as c, which rises to the bit switch. The two fingers of each device meet on a poly bar below it, contacted at one end to its row line (vbp under the source, vcp under the cascode, both on Metal2). The bit switch is contacted above itself, and its drain is brought up to Metal2 and joins the collection net of its bit (d0 to d5).

The mirror that sets the unit current copies a whole unit in the bias block. Its source and cascode are two fingers in the schematic too, since a unit of two 8 um fingers carries about 0.35 % more current than one 16 um device (doc/failures.rst, note 20).

The three balance-only units sit at the E positions, e0 in row 3 (C11) and e1 and e2 in row 4 (C1 and C6). Each has its own gate line (e0n to e2n) and collection net (f0 to f2). A dummy unit (the 38 of the ring) holds a source and a cascode with every terminal tied to vdd on Metal1, as the schematic's xds and xdc are. LVS drops them as shorted dummies.

3.2 Steering
------------

Each bit and each balance-only unit has an output switch xo (from its collection net to xp, gate onn) and a dump switch xd (to dump, gate dumpn), 2 um wide for every unit that it carries and 0.4 um long. They are drawn as in the sink array, in an output row below the straps and a dump row 11.0 um below it, with fingers of at most 8 um. The next table gives the fingers and place of each pair.

==== ======= ================= =========== ===========
Unit Fingers Finger width (um) Core column Extent (um)
==== ======= ================= =========== ===========
5    8       8                 C1          6.5
4    4       8                 C3          3.4
3    2       8                 C5          1.9
2    1       8                 C6          1.1
1    1       4                 C7          1.1
0    1       2                 C8          1.1
e0   1       2                 C9          1.1
e1   1       2                 C10         1.1
e2   1       2                 C11         1.1
==== ======= ================= =========== ===========

3.3 Well, taps and guard ring
-----------------------------

The whole array, steering rows included, lies in one NWell on vdd, covered by one ThickGateOx rectangle. An n-tap row 0.6 um high runs below every row of units, above the last row and below the dump row. Two n-tap columns 0.6 um wide close these rows at both ends, so the taps form a ring around the array, which is its guard ring, and a grid through it. The rows stop at the columns, because the contacts of overlapping kit taps would merge. No PMOS diffusion lies more than 18.8 um from a tap (in the output row), against the 20 um that the kit's deck asks of NMOS diffusion and a substrate tap (LU.b).

The array has no vss port, so it has no substrate tap. The substrate ring between the NWell and any NMOS beside it belongs to the level that places the array. In the extracted netlist the array's substrate is a node of its own, which sign-off ties to ground.

3.4 Wiring
----------

The wiring layers of the source array are listed in the next table.

========= ================================================= =========================
Layer     Use                                               Width
========= ================================================= =========================
Metal1    inner nodes, dummy ties and steering diffusions   0.16 um
Metal1    c bars, and drain lines of the steering rows      0.3 um
Metal1    tap strips along the n-tap rows                   0.4 um
Metal2    row lines vbp and vcp                             0.3 um, one each a row
Metal2    straps joining the column lines below             0.3 um on a 0.8 um pitch
Metal2    gate lines onn and dumpn                          0.3 um
Metal3    column lines b0n to b5n, e0n to e2n, d0 to d5,    0.3 um on a 0.65 um pitch
          f0 to f2
Metal3    collection lines from the straps to the steering  0.3 um
          rows
Metal3    buses xp, dump and vdd                            2.0 um
Metal3    buses vbp and vcp                                 1.0 um
========= ================================================= =========================

Each core column has the same twelve Metal3 slots as in the sink array. No column holds both a bit-1 unit and a balance-only unit, so the e lines take the slot of b1n and the f lines that of d1. The eighteen straps hold the gate lines first (b0n to b5n, e0n to e2n) and the collection lines below them, and the collection line of each steering pair runs down in the b0n slot of its column, which is free below the b0n strap. Every tap row reaches the vdd bus on the left through a stacked via.

3.5 Ports
---------

Every port of the source array is labelled on metal in the top cell, as the next table shows. The port order is that of design/source_array.sp.

======== ======= =================================================
Port     Layer   Place
======== ======= =================================================
b0n-b5n  Metal2  straps below the array, left end
e0n-e2n  Metal2  straps below the array, left end
onn      Metal2  gate line of the output row, left end
dumpn    Metal2  gate line of the dump row, left end
vbp      Metal3  bus on the left
vcp      Metal3  bus on the left, outermost
xp       Metal3  bus right of the steering rows
dump     Metal3  bus right of the steering rows, outermost
vdd      Metal3  bus on the left, next to the array
======== ======= =================================================

4. Results
==========

The next table gives the sign-off figures of both arrays. Each comes from ``signoff run signoff/sink_array.toml`` or ``signoff run signoff/source_array.toml`` in the run of .ci/run on a clean clone of commit 12a3902 (2026-12-25), both of which ended SIGNOFF PASS, except the transistor counts, which come from ``signoff extract``. The fullscale bench of each run simulated its array as extracted by Magic (capacitance only) inside the schematic channel, so the full-scale figures are extracted results.

========================================== ===================== ===================== =====
Figure                                     Sink array            Source array          Limit
========================================== ===================== ===================== =====
area                                       25,349 um2            29,976 um2
outline                                    109.5 um x 231.5 um   119.1 um x 251.6 um
DRC, kit KLayout decks (main and maximal)  0 violations          0 violations          0
LVS, Magic and netgen                      203 devices, 13 ports 218 devices, 16 ports match
wiring capacitance (extracted)             1,914 fF              2,455 fF
full-scale error at code 63, tt            0.044 %               0.130 %               3 %
full-scale error at code 63, slow_cold     0.033 %               0.068 %               3 %
full-scale error at code 63, fast_hot      0.070 %               0.300 %               3 %
transistors (extracted)                    305, 82 dummies       522, 152 dummies
========================================== ===================== ===================== =====

The full-scale rows are fullscale_cathodic_drawn and fullscale_anodic_drawn, the error of each array's current at code 63 against 126 uA with the output at vdd/2. The bench averages the current over 5 us of steady state, so the wiring capacitance does not move it. On the schematics, ``signoff sim signoff/sink_array.toml fullscale --schematic`` and the same for the source array gave values within 0.0001 percentage points of these at every corner. Magic extracts every finger as its own device, so the source array's 522 transistors are 132 sources, 132 cascodes and 66 switches of the 66 units, 40 fingers of the steering switches and 152 dummy fingers.

The next table splits the wiring capacitance of the sink array's run by net (extracted), with each capacitor counted on both of its nets. On the column lines most of it is coupling to the neighbouring line of the same kind (192 fF between d4 and d5, 184 fF between b4 and b5).

=================== ============ ========== ============
Net                 Wiring (fF)  Net        Wiring (fF)
=================== ============ ========== ============
vss                 839          d2         72
vbn                 511          b2         67
d4                  352          d1         44
b4                  334          b1         41
b5                  314          d0         37
d5                  314          b0         27
s and c of units    235          dump       19
vcn                 225          xn         17
d3                  180          on         16
b3                  169          dumpon     15
=================== ============ ========== ============

The same split for the source array is given in the next table. Here vdd carries the sources' outer diffusions, the tap rows and the well, and the array's own substrate node takes 54 fF.

=================== ============ ========== ============
Net                 Wiring (fF)  Net        Wiring (fF)
=================== ============ ========== ============
vdd                 1,033        b2n        70
vbp                 618          substrate  54
s and c of units    414          d0         51
vcp                 400          d1         48
d4                  370          b1n        41
b4n                 354          e0n-e2n    29 to 40
b5n                 338          f0-f2      32 to 37
d5                  332          dump       27
d3                  193          xp         25
b3n                 181          onn        22
d2                  77           dumpn      22
=================== ============ ========== ============

5. Layout faults
================

signoff/sink_array.toml plants tests/faults/unit_on_wrong_bit.patch. It types one bit 5 unit of the shared floorplan as bit 4, so that unit's gate and drain land on b4 and d4. Bit 5 then has 31 units and bit 4 has 17, and the GDS is rebuilt with ``make -B build/gds/sink_array.gds``. The full-scale current at code 63 does not move, because every bit is on. LVS catches it (port b4 has one gate too many and b5 one too few, and the nets d4 and d5 do not match).

signoff/source_array.toml plants tests/faults/balance_drain_on_d0.patch. It gives the collection lines of the balance-only units the d0 slot in place of d1, the slip of one slot in the table of lines. In column C6, which holds the bit 0 unit and e2, the lines f2 and d0 then lie on one track and are shorted, and the GDS is rebuilt with ``make -B build/gds/source_array.gds``. LVS catches it.

6. Build
========

``make layout`` (part of ``make all``) runs ``layout/sink_array.py`` and ``layout/source_array.py``, which write ``build/gds/sink_array.gds`` and ``build/gds/source_array.gds`` from the PCells of the PDK. The GDS files are build products and are not committed. ``make picture`` redraws ``doc/sink_array_layout.png`` and ``doc/source_array_layout.png`` with ``layout/array_png.py``, and ``signoff extract signoff/NAME.toml NAME`` writes an extracted netlist to ``build/extracted/NAME.spice`` in a few seconds.

``make extract`` (also part of ``make all``) runs ``layout/extract_merged.py``, which flattens each array's GDS, keeps only its pin labels, extracts it with Magic (capacitance only, every finger a device) and joins the fingers that share every node and size into one instance with m, with their junction areas and perimeters summed on each node. It writes ``build/merged/NAME.spice``, which signoff/stimdriver.toml gives sign-off as the array's extraction. The arrays' own configurations sign off on sign-off's extraction, finger by finger. The sink array's 305 transistors become 203 instances and the source array's 522 become 218, the counts that LVS reports, with the same wiring capacitance (doc/failures.rst, note 32).
