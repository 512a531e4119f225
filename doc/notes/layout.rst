Layout
======

Slice
-----

``layout/dawlatch_slice.py`` draws one slice, ``dawlatch_slice``, in a 40 um column from the
kit's PCells (``SG13_dev``: nmos, pmos, cmim); wiring, taps, wells and implants are the
script's own. It runs in about 3 s:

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

``doc/slice_layout.png``: ``klayout -zz -r layout/plot.py`` on the GDS of commit 858fad9
(2026-12-21); Activ green, poly red, Metal1 to Metal4 blue, teal,
violet and amber, MIM hatched.

The slice is 40.00 x 144.60 um (5784 um2). The TP, TN and THERM lanes end 0.145 um past the
top and bottom edges, so the GDS box, and sign-off's area figure, is 40.00 x 144.89 um
(5795.4 um2). Floorplan, from the bottom edge (y in um; the script's ``Y`` table; block
sizes w x h in um):

================  ======  ==========================================================
row               y       contents
================  ======  ==========================================================
EL                0       THERM from the latch to the bottom edge
sr latch          1.4     centred, 8.15 x 10.5
channel LC        11.9    OUTP, OUTN, PD
comparator        13.3    centred, 23.91 x 15.0; the N half mirrors the P half
channel DS        28.3    SC, SCB onto the comparator's drops; XP, XN straight
                          into its risers
capacitor array   29.9    CP, CN, two units each, dummy ring; centred, 31.93 x 33.93
AS                63.83   hold capacitors (4.08 um) on AP, AN at the outer sides;
                          reset pmos pair at the axis, 2.32 x 10.0 each; above
                          them AP, AN to the tap switches, SCB (lowest), RSTB RST
                          TRKG VREFP VDD PD, SC (highest)
row A             78.48   tap bootstraps with their tap switches, 11.07 x 31.29,
                          P from x 3.5, N mirrored; lower phase buffer (RSTB, SC,
                          SCB), 7.05 x 15.0, centred between them
channel AB        109.77  TP, TN, AP, AN, VDD; TRKB TRKBD TRKS TRKSB CLKGB RST
                          VREFP TRKG PD
row B             113.67  input bootstraps with their input switches, 12.89 x
                          25.83, P from x 3.5, N mirrored; upper phase buffer
                          (TRKBD, TRKS, TRKSB, TRKG), 8.36 x 8.0, upside down over
                          their transistor rows, between the boost capacitors
bus               139.7   VINP VINN VREFP, VSS shield, PD CLKGB RST TRKB
top edge          144.6
================  ======  ==========================================================

Each bootstrap block is drawn from its outer end: the switch, the bt well, the gate and
bottom-plate devices, the start-up and pull-down devices last. Its boost capacitor stands
above the bt end, over bare field, about 4.5 um in from the outer end, narrow and tall
(5.5 um wide for the tap bootstrap, 6.0 um for the input one), so the row's middle stays
free for the phase buffer and the lanes.

Routing: blocks use Metal1 and Metal2 tracks with Metal3 joins; the slice extends those
joins into the channels between the rows, where nets run on Metal4 tracks, and through lanes
between the blocks of rows A and B. The bus runs on Metal4 across the column, so slices
abut. Lanes, P side (N mirrored):

- AP runs down the blocks' outer end (x 3.8) from the input switch past the tap switch,
  then on Metal4 across AS to its tab on the array.
- VINP rises from the input switch beside the boost capacitor to the bus; TP comes down
  from the top edge at x 3.05 to AB.
- PD comes down at x 2.5 from the bus to AB, passes row A left of TRKG (AP takes the edge
  there), returns to x 2.5 in AS and goes on down to LC.
- TRKG and RST pass row A left of the lower phase buffer, VREFP right of it at the mirror
  place of TRKG. TRKB and RST come down from the bus through the upper phase buffer's
  joins, CLKGB right of its joins, VREFP right of the buffer.
- XP rises from the array 2.5 um left of the axis into its reset pmos, and drops 2.665 um
  right of it through DS straight into the comparator's riser.
- SC (Metal3, on the axis) and SCB (Metal4, 1.0 um either side of it) cross the array
  from AS to DS.

VSS and VDD are Metal3 straps 0.8 um wide at both edges (VSS outermost). The latch's and
comparator's rails, the bootstraps' and reset pair's VSS rails reach them on Metal1; the
bootstraps' and the reset pair's VDD on Metal4 tracks in AS and AB. The lower phase
buffer's rails meet the tap bootstraps'; the upper one's VDD meets the input bootstraps'
rail by Metal1 stubs, and its VSS the bus shield. The array's Metal5 frame reaches the VSS
straps on Metal4 lines at its top and bottom. MIM plates use Metal5 and TopMetal1 only.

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
4       half of XM6, 4 um          XM11                             SCB; DP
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
- The gates contact two Metal2 bridges across the axis, XP (y 6.0) below XN (7.5); both
  bridges span the same width, and no other track runs on their four rows within 3 um. XN
  leaves its bridge 0.2 um left of the P half's outer finger, XP at the mirror place; each
  rises on Metal3 across the other's bridge end to the top edge, and on through DS to the
  array.
- The halves join on Metal4 rows. Each pair's two nets lie between the same neighbours, so
  what couples into one couples into the other; VSS shields stand between the pairs' rows,
  since LP beside LN would slow the latch (4 fF across it drawn). Shields run the full
  width and meet their Metal1 rail by Metal3 at both edges.

  ======  ========================================================================
  y       rows, from the bottom edge of the comparator
  ======  ========================================================================
  1.0     TAIL
  1.5     VSS
  2.0     DN
  2.5     VSS
  3.0     DP
  3.5     VSS
  4.0     LN
  4.5     VSS
  5.0     LP; LP and LN cross over to the other half's XM8, XM10 gates
  5.5     VSS
  10.0    VDD
  10.5    TOP
  11.0    SC
  11.5    VDD
  12.0    SCB
  ======  ========================================================================

- SC and SCB enter at the top edge twice each, 0.3 and 0.9 um either side of the axis.
  OUTP and OUTN leave at the bottom edge from the output inverters' joins.
- XM3 and XM6 are drawn as two halves, one in each half of the comparator; LVS merges them.

Matching
--------

- CP and CN are two units each (5.165 um, half the schematic's 7.305 um square), CP top
  left and bottom right, CN top right and bottom left, so both centroids sit at the array's
  centre. Units stand 8 um apart across the axis and 10 um across the channel between the
  rows, where the lines run.
- Top plates reach the channel by TopMetal1 straps, the top row's 3.3 um further out than
  the bottom row's, so that no two straps face each other; bottom plates by Metal5 tabs.
  The P and N lines cross at the axis on the same layers: each goes down from its upper
  line on Metal3, crosses on Metal1 (P above the middle, N below) and goes on down to its
  lower line on Metal2.
- XP leaves on Metal3 upwards 2.5 um left of the axis and downwards 2.665 um right of it;
  AP upwards from a tab on its top unit's top edge, 0.5 um in from the outer corner; N
  mirrored.
- The dummy ring is six MIMs 2.6 um wide on VSS, 3 um from the units: one beside each row
  at either side, one across the top and one across the bottom. Each top plate is tied to
  Metal5 0.8 um outside its MIM; the Metal5 frame is in two halves, the channel's ends
  left open.
- The input, tap and reset switches and both bootstraps are drawn once and mirrored about
  the column's axis for the N side; the hold capacitors stand at mirror places.
- SC and SCB reach the axis from the lower phase buffer on tracks that span the mirror of
  their joins too, and the joins have dangling twins at the mirror places, so both sides
  see the same of them.
- The comparator as above.

Extraction
----------

C only: ``signoff run signoff/dawlatch_slice.toml --only drc,lvs,pex`` on 2026-12-21, working
tree after commit 9237295 (netlist in build/signoff/dawlatch_slice/netlists/). Wiring
capacitance of each net, the sum of the C elements on it (fF), and its largest parts:

===========  ======  ======  ==========================================================
net          P       N       largest parts (P side)
===========  ======  ======  ==========================================================
XP, XN       12.97   13.29   VSS 6.11, AP 2.11, VREFP 1.52, XN 0.76, SC 0.67, SCB 0.43
AP, AN       15.51   15.20   VSS 7.47, XP 2.11, TP 2.01, VDD 1.69, AN 0.50, XN 0.41
DP, DN       7.89    7.88    VSS 5.31, TAIL 1.17, SC 0.37, VDD 0.25, SCB 0.21
LP, LN       12.08   12.08   VSS 8.56, LN 1.30, TOP 0.67, BP 0.46, VDD 0.42
BP, BN       2.68    2.68    VSS 1.34, OUTP 0.53, LP 0.46, VDD 0.19
OUTP, OUTN   4.98    4.90    VSS 2.13, PD 1.37, BP 0.53, VDD 0.48
TAIL         6.71            VSS 3.49, DP 1.17, DN 1.15, OUTN 0.19, XP 0.16
TOP          8.99            VDD 4.57, SC 1.89, LP 0.67, LN 0.67, SCB 0.55
SC, SCB      16.93   18.06   SC to SCB 2.47; SC: VSS 4.40, VDD 2.86, TOP 1.89, RSTB 1.57
===========  ======  ======  ==========================================================

Bootstrap nodes, under Magic's names without ``xsmp_``: ``gip``, ``gtp`` the input and tap
switch gates; ``xbip``, ``xbtp`` the input and tap bootstraps, with ``gp`` the top pmos'
gate and ``bb``, ``bt`` the boost capacitor's plates; N mirrored (``gin``, ``xbin``, ...):

=============  ======  ======  ==========================================================
net            P       N       largest parts (P side)
=============  ======  ======  ==========================================================
gip            4.54    4.53    VSS 1.63, xbip_gp 0.56, VINP 0.54, xbip_bt 0.53,
                               xbip_bb 0.50
gtp            4.84    4.84    VSS 1.85, TP 0.58, xbtp_gp 0.56, xbtp_bt 0.52, xbtp_bb 0.51
xbip_gp        4.56    4.56    xbip_bb 1.10, xbip_m 0.78, VDD 0.66, VSS 0.64, gip 0.56
xbip_bb        9.12    9.24    VSS 2.40, VINP 1.57, xbip_gp 1.10, xbip_bt 0.79, xbip_bq 0.70
xbip_bt        3.92    3.93    VSS 1.77, xbip_bb 0.79, gip 0.53, VDD 0.47
xbtp_gp        4.54    4.54    xbtp_bb 1.09, xbtp_m 0.79, VDD 0.67, VSS 0.65, gtp 0.56
xbtp_bb        9.18    9.03    VSS 2.74, TP 1.49, xbtp_gp 1.09, xbtp_bt 0.94, VDD 0.62
xbtp_bt        4.57    4.54    VSS 2.14, xbtp_bb 0.94, VDD 0.54, gtp 0.52
=============  ======  ======  ==========================================================

Phase lines, one a slice:

=======  ======  ==========================================================
net      C       largest parts
=======  ======  ==========================================================
RSTB     15.46   VSS 3.22, TRKG 2.77, VREFP 2.19, VDD 1.64, SC 1.57
TRKS     13.70   VSS 3.04, RST 2.56, TRKG 1.42, TRKSB 1.36, VDD 1.21
TRKSB    12.36   TRKBD 2.97, VSS 2.58, TRKB 2.31, TRKS 1.36, TRKG 0.97
TRKBD    11.81   TRKSB 2.97, VSS 1.89, TRKB 1.45, TRKG 1.39, TRKS 1.15
TRKG     24.57   RST 7.55, PD 4.22, RSTB 2.77, CLKGB 2.40, VSS 2.04
=======  ======  ==========================================================

The slice holds 478.0 fF of wiring in all. Between P and N, couplings to nets that move
while XP, XN or AP, AN float differ by at most 0.036 fF (XP to AN 0.378, XN to AP 0.413);
XP and XN differ by 0.025 fF to TAIL and 0.021 fF to their own drains (DP, DN), DP and DN
by 0.015 fF to TAIL, and XP, XN, AP, AN to SC, SCB, RSTB and the other phases by under
0.01 fF. Larger differences are to nets that stand still then: VSS (XN 0.34 fF more than
XP, AN 0.07 fF more than AP), VDD (AP 0.25 fF more than AN), PD (0.13 fF to AP only) and
the taps (AN to TN 0.03 fF more than AP to TP). TAIL couples to OUTN only (0.19 fF), which
moves after the decision. OUTP and OUTN differ by 0.68 fF to PD, and the latch's S and R
load them unequally; the output buffers keep both off LP and LN, which differ by at most
0.007 fF.

Status
------

=====================  ===============================  ==================================
cell                   drc                              lvs
=====================  ===============================  ==================================
dawlatch_srlatch       clean                            match, 9 devices
dawlatch_phasebuf      clean                            match, 22 devices (both parts in
                                                        one row, as ``--blocks`` writes it)
dawlatch_comparator    clean                            match, 20 devices (dummies drop
                                                        out)
dawlatch_tapboot       clean                            no match: the block holds its tap
                                                        switch and labels its input VIN,
                                                        the subcircuit T
dawlatch_inboot        clean                            no match: the block holds its
                                                        input switch, the subcircuit does
                                                        not
dawlatch_caparray      4 M4.d at the frame's VSS vias,  match, 2 devices (own test
                       which the slice's Metal4 lines   netlist)
                       to the straps cover
dawlatch_slice         clean                            match, 109 devices, 12 ports
=====================  ===============================  ==================================

The last row is ``signoff run signoff/dawlatch_slice.toml --only drc,lvs,pex`` on 2026-12-21,
working tree after commit 9237295. The block rows are the same day and tree: the GDS that
``--blocks`` writes, through ``signoff run ... --only drc,lvs`` on the uncommitted block
configurations in build/layout (``blocks.toml``, ``cmp.toml`` against ``cells/``;
``caps.toml`` against a netlist of CP and CN alone). DRC of two slices side by side was
last run on an earlier version.

``tests/faults/comparator_xn_bridge_via.patch`` was written for the earlier comparator, whose
XP and XN met on a Metal4 row, and no longer applies to the script (``git apply --check``,
2026-12-21).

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
  cover (MIM.e): the array's top-row straps stand 3.3 um further out than the bottom row's,
  so that no two face each other.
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
- Magic couples nets several um apart: the array's units stand 8 um apart so that none
  sees another's plates. A net that moves while XP, XN or AP, AN float must stand at
  the mirror place of itself, or far from both.
- Magic names inner nets by instance path, lower case: ``xsmp_ap``, ``xcmp_dp``.
