Layout
======

Slice
-----

``layout/dawlatch_slice.py`` draws one slice, ``dawlatch_slice``, in a 40 um column from the
kit's PCells (``SG13_dev``: nmos, pmos, cmim); wiring, taps, wells and implants are the
script's own. It runs in about 2 s:

    python3 layout/dawlatch_slice.py            # build/gds/dawlatch_slice.gds
    python3 layout/dawlatch_slice.py --blocks   # and each block alone, labelled
    klayout -zz -r layout/plot.py               # doc/slice_layout.png

Every device size is in ``SIZES`` at the top of the script, under the schematic's subcircuit
and instance names; the script prints each difference between that table and ``cells/``
before it draws. Each block's connections are written beside its placement, as the
schematic's lines. Before writing, the script checks its own shapes for two nets closer than
a layer's space (``self-check``). The sign-off configuration is
``signoff/dawlatch_slice.toml``.

.. image:: ../slice_layout.png

``doc/slice_layout.png``: ``klayout -zz -r layout/plot.py`` on the GDS of 2026-12-21
(working tree after commit 46021d2); Activ green, poly red, Metal1 to Metal4 blue, teal,
violet and amber, MIM hatched.

The slice is 40.00 x 104.90 um (4196 um2). Floorplan, from the bottom edge (heights in um):

======================  ======  ====================================================
row                     y       contents
======================  ======  ====================================================
capacitor array         0       CP, CN in units, dummy ring; 31.2 x 26.5
channel                 26.7    THERM
sr latch                28.1    centred, 8.2 x 10.5
channel                 38.6    OUTP, OUTN, PD
comparator              40.5    centred, 23.9 x 14.0; the N half mirrors the P half
channel                 54.5    XP, XN, AP, AN, SC, SCB
switches                56.7    input, tap and reset switches, P left, N mirrored;
                                phase buffer between them; hold caps over the switches
channel                 69.2    switch gates, bootstrap phases
tap bootstraps          73.6    P left, N mirrored
channel                 84.6    bootstrap inputs and phases
input bootstraps        89.0    P left, N mirrored
bus                     100.0   VINP VINN VREFP, VSS shield, PD CLKGB RST TRKB
top edge                104.9
======================  ======  ====================================================

Routing: blocks use Metal1 and Metal2 tracks with Metal3 joins; the slice extends those
joins into channels between the rows, where nets run on Metal4 tracks, and through lanes
between the blocks of rows A and B. The bus runs on Metal4 across the column, so slices
abut (two side by side are DRC clean). TP and TN enter at the top edge on Metal3 side
lanes; THERM leaves at the bottom edge. VSS and VDD are Metal3 straps at both edges (VSS
outermost), and every row's Metal1 rails reach them. MIM plates use Metal5 and TopMetal1
only.

Ports, all labelled on metal in the top cell:

=========================================  =========  ===========================
port                                       layer      place
=========================================  =========  ===========================
VINP VINN VREFP PD CLKGB RST TRKB          Metal4     bus, across the column
TP, TN                                     Metal3     top edge, x 3.05 and 36.95
THERM                                      Metal3     bottom edge, x 37.5
VSS, VDD                                   Metal3     straps, x 0.6 and 1.7 (and mirrored)
=========================================  =========  ===========================

Comparator
----------

``cmp_half`` draws the P half left of the axis and ``comparator`` places it twice, the
second mirrored with P and N names exchanged, so every latch, buffer and reset device has
its twin at the mirror place. Columns from the outer edge to the axis:

======  =========================  ===============================  =====================
column  pmos                       nmos                             gate
======  =========================  ===============================  =====================
1       XM16                       XM15                             BP
2       XM14                       XM13                             LP
3       XM7                        XM9                              LN (from the N half)
4       half of XM6, 2.5 um        XM11                             SCB; DP
5       XM4                        half of XM3, 0.8 um              SC
6                                  dummy, 4/0.3, on VSS
7                                  quad active: DP A T B DN         XP (A), XN (B)
8                                  dummy, 4/0.3, on VSS
======  =========================  ===============================  =====================

The input pair is one ABBA quad: XM1 (A) and XM2 (B), one 4/0.3 finger of each in each
half's active, so the row reads dummy, DP A T B DN, dummy | dummy, DN B T A DP, dummy.
Actives and dummies stand 0.21 um apart (Act.b), so each finger has one neighbour at the
0.68 um pitch and one at 1.19 um, and each drain strip faces a dummy's VSS strip. Mirroring
keeps the quad's nets, not the other side's: they have names of their own in the half
(``qo``, ``qi``, ``qdo``, ``qdi``, ``qt``).

- Drains and tail rise by via stacks straight from their strips to their Metal4 rows, so no
  track crosses a finger's poly.
- The gates contact two Metal2 bridges across the axis, XP below XN, between two VSS lines
  tied to the inner dummy; both bridges span the same width, and no other track runs on
  their four rows within 3 um. XP leaves the bridges 0.2 um left of the outer finger, XN at
  the mirror place, and both climb to one Metal4 row, XP to the left edge, XN to the right,
  where the array's XP and XN lanes pass.
- The halves join on Metal4 rows, each pair between the same neighbours:

  ======  ========================================================================
  y       rows, from the bottom edge of the comparator
  ======  ========================================================================
  2.0     TAIL
  2.5     VSS
  3.0     DN, DP (3.5)
  4.0     VSS
  4.5     LN, LP (5.0); LP and LN cross over to the other half's XM8, XM10 gates
  5.5     VSS
  10.0    VDD
  10.5    XP (left), XN (right)
  11.0    VDD
  11.5    TOP, SC (12.0), SCB (12.5)
  ======  ========================================================================

- SC and SCB enter at the top edge twice each, 0.3 and 0.9 um either side of the axis.
  OUTP and OUTN leave at the bottom edge from the output inverters' joins.
- XM3 and XM6 are drawn as two halves, one in each half of the comparator; LVS merges them.

Matching
--------

- CP and CN are four units each (``UNITS``; 3.65 um for 80 fF), in rows P N N P over
  N P P N, so both centroids sit at the array's centre. Row 1's top plates leave
  upwards and row 0's downwards to Metal4 lines above and below the array; bottom plates
  drop to two Metal4 lines under each row. XP and AP leave on Metal3 under the left dummy,
  XN and AN under the right one.
- The dummy ring is four MIMs 2.6 um wide on one VSS Metal5 frame, each top plate tied to
  the frame outside its MIM.
- The input, tap and reset switches, the hold capacitors and both bootstraps are drawn once
  and mirrored about the column's axis for the N side.
- The phase buffer stands between the switches, so SC and SCB go straight down to the
  comparator; its SC chain sits in its middle and the RST and TRKG inverters at its ends,
  away from the reset switches at either side.
- The comparator as above.

Extraction
----------

C only: ``signoff run signoff/dawlatch_slice.toml --only drc,lvs,pex`` on 2026-12-21, working
tree after commit 46021d2 (netlist in build/signoff/dawlatch_slice/netlists/). Wiring
capacitance of each net, to everything (fF), and its largest parts:

===========  ======  ======  ==========================================================
net          P       N       largest parts (P side)
===========  ======  ======  ==========================================================
XP, XN       23.92   23.95   VSS 7.70, AP 5.45, XN 4.20, VDD 3.65, VREFP 0.89
AP, AN       22.41   22.23   VSS 7.23, AN 6.79, XP 5.45, TP 0.93, VINP 0.68
DP, DN       7.57    7.54    VSS 3.60, DN 1.71, TAIL 1.06, SC 0.35, SCB 0.21, XP 0.19
LP, LN       11.70   11.71   VSS 5.71, LN 3.95, TOP 0.57, BP 0.46, VDD 0.36
BP, BN       2.69    2.68    VSS 1.33, OUTP 0.53, LP 0.46
OUTP, OUTN   4.91    4.77    VSS 2.02, PD 1.34, BP 0.53, VDD 0.48
TAIL         6.09            VSS 3.30, DP 1.06, DN 1.04
TOP          8.42            VDD 3.88, SC 1.90, SCB 0.88, LP 0.57, LN 0.57
SC, SCB      10.82   8.48    SC to SCB 3.60; SC: VSS 2.97, TOP 1.90
===========  ======  ======  ==========================================================

The slice holds 463.8 fF of wiring in all. Between P and N, couplings to nets that move
while XP, XN or AP, AN float differ by at most 0.025 fF (TRKG to AN); XP and XN differ by
0.010 fF to SC, TRKG and RSTB, DP and DN by 0.016 fF to TAIL. Larger differences are to nets
that stand still then: PD (0.22 fF to XP only) and THERM (0.36 fF to XN only, moving after
the decision). The latch's S and R load OUTP and OUTN unequally; the output buffers keep
that off LP and LN.

Status
------

================================  =====  ==============================================
cell                              drc    lvs
================================  =====  ==============================================
dawlatch_srlatch                  clean  match, 9 devices
dawlatch_tapboot                  clean  match, 11 devices
dawlatch_inboot                   clean  match, 13 devices
dawlatch_phasebuf                 clean  match, 22 devices
dawlatch_comparator               clean  match, 20 devices (dummies drop out)
capacitor array, one switch side  clean  match (own test netlists)
dawlatch_slice                    clean  match, 109 devices, 12 ports
================================  =====  ==============================================

The last row is ``signoff run signoff/dawlatch_slice.toml --only drc,lvs,pex``; the blocks
were matched against ``cells/`` from the GDS that ``--blocks`` writes.
``tests/faults/comparator_xn_bridge_via.patch`` leaves out the via from the XN gate bridge
to XN's join: DRC stays clean and LVS fails.

Traps
-----

- ``ntap1`` always draws nBuLay; the script draws its own well and substrate taps
  (Activ, Cont, Metal1; pSD around the substrate tap).
- The MOS PCells leave the fingers' gates apart; a poly bar 0.07 um off the active joins
  them (Gat.d). Gate contacts sit 0.2 um clear of the active, or the pad meets the drain's
  Metal1 (M1.b).
- A poly line shared by an nmos and a pmos of different l is as wide as the shorter gate:
  the wider line meets the other active's edge (Gat.d).
- Each pmos PCell brings its own NWell and pSD; a row gets one NWell and one pSD, or the gaps
  between devices are notches (NW.b, pSD.b).
- A pmos on a bootstrapped bulk (bt) needs its own NWell and a tap on bt, 1.8 um from the
  VDD well (NW.b1).
- cmim sizes off the 5 nm grid (7.303 um) give off-grid MIM and Metal5; the script rounds to
  the grid.
- The cmim PCell's TopMetal1 is inset 0.15 um at 4.08 um but 0.57 um at 3.65 um; straps
  start from the drawn plate, or the unit's top plate floats (only LVS sees it).
- A 2 um cmim draws TopMetal1 1.26 um wide (TM1.a wants 1.64); the dummies are 2.6 um.
- TopMetal1 keeps 1.64 um from other TopMetal1 (TM1.b) and 0.6 um from a MIM it does not
  cover (MIM.e): that sets the 3.4 um pad zones and the ring's corners.
- Metal2 to Metal4 pieces need 0.144 um2 (Mn.d): lone landings get 0.39 um pads or 0.72 um
  stubs.
- Two vias of one net 0.11 um apart on one track merge into a via of the wrong size (V3.a);
  the slice places one via per net within 0.3 um.
- LVS refuses the schematic's ``cparasitic`` wire loads ("ideal elements, which can't be
  drawn"). Parallel unit capacitors merge into one schematic capacitor, a dummy with both
  plates or all terminals on VSS drops out, and parallel transistor halves merge (``ng`` is
  not compared).
- A half mirrored with P and N names exchanged turns an ABBA quad into ABAB: the quad's nets
  keep the same names in both halves.
- Magic couples nets several um apart: the phase buffer's end inverter reaches the N tap
  switch's A strip 6 um away. A net that moves while XP, XN or AP, AN float must stand at
  the mirror place of itself, or far from both.
- Magic names inner nets by instance path, lower case: ``xsmp_ap``, ``xcmp_dp``.
