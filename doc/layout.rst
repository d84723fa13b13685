=====================
Sink DAC array layout
=====================

1. Design
=========

The cathodic unit array (cell sink_array, design/sink_array.sp) is drawn as 104 unit cells, of which 63 are active and 41 are dummies, and 12 steering switches in two rows below them. An active unit is 8.0 um by 25.6 um and stacks, from the bottom, a substrate tap, the source xs (8 / 6 um), the cascode xc (12 / 1 um) and the bit switch xw (1 / 0.45 um). All are sg13_hv_nmos with vertical gates, and each gate is contacted on a poly extension below its device. The cascode and the bit switch sit above the drain of the source, so the inner nodes s and c are short straight Metal1 strips. The drain of the bit switch is brought up to Metal2 on its own diffusion strip and joins the collection net of its bit (d0 to d5).

Each bit has one output switch xo (from its d net to xn, gate on) and one dump switch xd (to dump, gate dumpon), both 2^k um wide and 0.45 um long. Each switch is drawn as one kit device with at most 8 fingers. Bits 0 and 1 have a single finger of 1 um and 2 um, and bits 2 to 5 have 1, 2, 4 and 8 fingers of 4 um. LVS merges the fingers into the single device of the schematic.

2. Floorplan
============

The units are placed on a grid of 13 columns by 8 rows. The core of 11 columns by 6 rows holds the 63 units and the three spare positions, and a ring of dummy units surrounds it. The next table gives the bit of each core position, top row first, with the spare positions marked S.

=== === === === === === === === === === === ===
Row C1  C2  C3  C4  C5  C6  C7  C8  C9  C10 C11
=== === === === === === === === === === === ===
6   5   4   5   2   5   4   5   3   5   4   5
5   3   5   4   5   1   5   4   5   3   5   4
4   S   5   4   5   3   S   5   4   5   2   5
3   5   2   5   4   5   0   3   5   4   5   S
2   4   5   3   5   4   5   1   5   4   5   3
1   5   4   5   3   5   4   5   2   5   4   5
=== === === === === === === === === === === ===

Every core position and its point mirror about the array centre hold the same bit, so the centroid of each of bits 1 to 5 lies exactly at the centre and a linear gradient cancels in each of them. Bit 0 has a single unit, which cannot sit at the centre of a grid with an even number of rows. It is placed in the centre column just below the centre, 12.8 um (half a row pitch) from it, and a spare position takes its mirror. The pairs were laid along a serpentine through the lower half, with bit 5 on every second pair, bit 4 on every fourth and so on, so each bit is spread over the whole core rather than clustered.

A dummy unit (38 in the ring and 3 at the spare positions) holds only a source and a cascode, with every terminal tied to vss on Metal1, as the schematic's xds and xdc are. LVS drops them as shorted dummies. A row of taps closes the top of the array, so every row of units has a tap strip below and above it.

The output switches form a row below the straps of the column lines (section 3) and the dump switches a second row 7.0 um below it, with the two switches of a bit one above the other. A further tap row closes the bottom. The next table gives the fingers and place of each bit's pair, with the extent of each device along its row.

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

3. Wiring
=========

The wiring layers are listed in the next table.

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

4. Ports
========

Every port is labelled on metal in the top cell, as the next table shows. The port order is that of design/sink_array.sp.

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

5. Results
==========

The next table gives the sign-off figures and the run that made each. ``signoff run`` is ``signoff run signoff/sink_array.toml``, which ended SIGNOFF PASS, and ``signoff extract`` is ``signoff extract signoff/sink_array.toml sink_array``. The fullscale bench of ``signoff run`` simulated the array as extracted by Magic (capacitance only) inside the schematic channel, so the full-scale figures are extracted results.

========================================= ======================================== ===== ===================
Figure                                    Result                                   Limit Run
========================================= ======================================== ===== ===================
sink_array.area_um2                       25,349 um2 (109.5 um x 231.5 um)               ``signoff run``
DRC, kit KLayout decks (main and maximal) 0 violations                             0     ``signoff run``
LVS, Magic and netgen                     203 devices and 13 ports match           match ``signoff run``
sink_array.wiring_fF                      1,914 fF (extracted)                           ``signoff run``
fullscale_cathodic_drawn at tt            0.044 % (extracted)                      3 %   ``signoff run``
fullscale_cathodic_drawn at slow_cold     0.033 % (extracted)                      3 %   ``signoff run``
fullscale_cathodic_drawn at fast_hot      0.070 % (extracted)                      3 %   ``signoff run``
Transistors                               305, of which 82 are dummies (extracted)       ``signoff extract``
========================================= ======================================== ===== ===================

fullscale_cathodic_drawn is the error of the sink current at code 63 against 126 uA, with the output at vdd/2. The bench averages the current over 5 us of steady state, so the wiring capacitance does not move it. On the schematic, ``signoff sim signoff/sink_array.toml fullscale --schematic`` gave values within 0.0001 percentage points of these at every corner.

Of the 305 transistors, 189 are the devices of the 63 units and 34 are the fingers of the steering switches, because Magic extracts every finger as its own device. The other 82 are the sources and cascodes of the 41 dummy units. LVS drops these, but the extracted netlist keeps them with every terminal on vss.

The next table splits the wiring capacitance of the same ``signoff run`` by net (extracted), with each capacitor counted on both of its nets. On the column lines most of it is coupling to the neighbouring line of the same kind (192 fF between d4 and d5, 184 fF between b4 and b5).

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

6. Layout fault
===============

The configuration plants one layout fault, tests/faults/unit_on_wrong_bit.patch. It types one bit 5 unit of the floorplan as bit 4, so that unit's gate and drain land on b4 and d4. Bit 5 then has 31 units and bit 4 has 17, and the GDS is rebuilt with ``make -B build/gds/sink_array.gds``. The full-scale current at code 63 does not move, because every bit is on. LVS catches it (port b4 has one gate too many and b5 one too few, and the nets d4 and d5 do not match).

7. Build
========

``make layout`` (part of ``make all``) runs ``layout/sink_array.py``, which writes ``build/gds/sink_array.gds`` from the PCells of the PDK. The GDS is a build product and is not committed. ``make picture`` redraws ``doc/sink_array_layout.png`` with ``layout/sink_array_png.py``, and ``signoff extract signoff/sink_array.toml sink_array`` writes the extracted netlist to ``build/extracted/sink_array.spice`` in a few seconds.
