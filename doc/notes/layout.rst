Layout
======

Slice
-----

``layout/dawlatch_slice.py`` draws one slice, ``dawlatch_slice``, in a 40 um column from the
kit's PCells (``SG13_dev``: nmos, pmos, cmim); wiring, taps, wells and implants are the
script's own. It runs in about 3 s:

    python3 layout/dawlatch_slice.py            # build/gds/dawlatch_slice.gds
    python3 layout/dawlatch_slice.py --blocks   # and each block alone, labelled

Every device size is in ``SIZES`` at the top of the script, under the schematic's subcircuit
and instance names; the script prints each difference between that table and ``cells/``
before it draws. Each block's connections are written beside its placement, as the
schematic's lines. Before writing, the script checks its own shapes for two nets closer than
a layer's space (``self-check``). The sign-off configuration is
``signoff/dawlatch_slice.toml``.

Floorplan, from the bottom edge (heights in um, 2026-12-21):

======================  ======  ====================================================
row                     y       contents
======================  ======  ====================================================
capacitor array         0       CP, CN in units, dummy ring; 31.2 x 26.5
sr latch                28.1    centred; THERM leaves down the right side lane
comparator              38.8    reserved, 26 x 14 (see below)
switches                55.0    input, tap and reset switches, P left, N mirrored;
                                phase buffer between them; hold caps over the switches
tap bootstraps          71.4    P left, N mirrored
input bootstraps        87.3    P left, N mirrored
bus                     98.8    VINP VINN VREFP, VSS shield, PD CLKGB RST TRKB TRKE
top edge                104.2
======================  ======  ====================================================

Routing: blocks use Metal1 and Metal2 tracks with Metal3 joins; the slice extends those
joins into channels between the rows, where nets run on Metal4 tracks, and through lanes
between the blocks of rows A and B. The bus runs on Metal4 across the column, so slices
abut. TP and TN enter at the top edge on Metal3 side lanes; THERM leaves at the bottom edge.
VSS and VDD are Metal3 straps at both edges (VSS outermost), and every row's Metal1 rails
reach them. MIM plates use Metal5 and TopMetal1 only.

Ports, all labelled on metal in the top cell:

=========================================  =========  ===========================
port                                       layer      place
=========================================  =========  ===========================
VINP VINN VREFP PD CLKGB RST TRKB TRKE     Metal4     bus, across the column
TP, TN                                     Metal3     top edge, x 3.05 and 36.95
THERM                                      Metal3     bottom edge, x 37.5
VSS, VDD                                   Metal3     straps, x 0.6 and 1.7 (and mirrored)
=========================================  =========  ===========================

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
  comparator; the bootstrap phases run up through lanes between the bootstraps.

Extracted wiring, C only (``signoff`` pex on the slice without comparator, 2026-12-21):
XP 18.0 fF, XN 17.9 fF, AP 22.2 fF, AN 22.0 fF; XP to XN 3.1 fF and AP to AN 6.8 fF, from
the array's Metal4 lines under the other side's plates. The bus's VSS line keeps TRKE off
VINN (0.1 fF; 6.7 fF without it). 411 fF of wiring in all.

Comparator
----------

Not drawn yet: the schematic is being resized. Its place is x 7 to 33, y 38.8 to 52.8
(``CMP_X``, ``CMP_H``), and the slice's wires end inside its edge on Metal3:

==========  ============  ==============================================
net         x             side
==========  ============  ==============================================
XP, XN      7.5, 32.5     top, 1 um in; from the array and reset switches
SC, SCB     19.4, 20.6    top, 1 um in; from the phase buffer
OUTP, OUTN  19.0, 21.0    bottom, 1 um in; to the latch's S and R
==========  ============  ==============================================

The input pair goes in as an ABBA quad with dummies on VSS (shorted dummies drop out of
LVS), the latch pairs mirrored about the axis.

Status
------

================================  =====  ==============================================
cell                              drc    lvs
================================  =====  ==============================================
dawlatch_srlatch                  clean  match, 12 devices
dawlatch_tapboot                  clean  match, 11 devices
dawlatch_inboot                   clean  match, 13 devices
dawlatch_phasebuf                 clean  match, 20 devices
capacitor array, one switch side  clean  match (own test netlists)
slice without comparator          clean  match, 90 devices, 19 ports
dawlatch_slice                    clean  fails: wire loads in the schematic; no comparator
================================  =====  ==============================================

Blocks were matched against ``cells/`` with the wire loads taken out, from the GDS that
``--blocks`` writes; ``signoff run signoff/dawlatch_slice.toml --only drc,lvs`` gives the
last row.

Traps
-----

- ``ntap1`` always draws nBuLay; the script draws its own well and substrate taps
  (Activ, Cont, Metal1; pSD around the substrate tap).
- The MOS PCells leave the fingers' gates apart; a poly bar 0.07 um off the active joins
  them (Gat.d). Gate contacts sit 0.2 um clear of the active, or the pad meets the drain's
  Metal1 (M1.b).
- Each pmos PCell brings its own NWell and pSD; a row gets one NWell and one pSD, or the gaps
  between devices are notches (NW.b, pSD.b).
- A pmos on a bootstrapped bulk (bt) needs its own NWell and a tap on bt, 1.8 um from the
  VDD well (NW.b1).
- cmim sizes off the 5 nm grid (7.303 um) give off-grid MIM and Metal5; the script rounds to
  the grid (7.305 um, within LVS's 1%).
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
  drawn"). Parallel unit capacitors merge into one schematic capacitor, and a dummy with
  both plates on VSS drops out.
- Magic names inner nets by instance path, lower case: ``xsmp_ap``, ``xsmp_xbtp_bb``.
