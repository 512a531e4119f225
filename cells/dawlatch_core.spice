* floorplan: seven 40 um slices in a row, 280 um; the ladder runs beside the row with its
* taps 20 to 80 um from the slices; header and clock generator at the row's clock end.
* wire loads below use 0.2 fF/um of Metal2 to Metal3. The row's own lines (VINP, VINN,
* VREFP, PD, CLKGB, RST, TRKB) are the slices' bus, drawn across each column and extracted
* with it; only the 50 um from the pins, header and clock generator to the row's end is
* loaded here.

.subckt dawlatch_core VDD VSS VREFP VREFN VINP VINN CLK PD
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 LCLK SMPE SMP
XHDR VDD VSS VREFP PD CLK LADTOP CLKG CLKGB LCLK dawlatch_header
XLAD LADTOP VREFN VSS T1 T2 T3 T4 T5 T6 T7 dawlatch_ladder
XCKG VDD VSS CLK PD CLKG RST TRKB SMPE SMP dawlatch_clkgen

* slice k compares VINP - VINN with T(4+k) - T(4-k)
XS1 VDD VSS VINP VINN T1 T7 VREFP CLKGB RST TRKB PD THERM1 dawlatch_slice
XS2 VDD VSS VINP VINN T2 T6 VREFP CLKGB RST TRKB PD THERM2 dawlatch_slice
XS3 VDD VSS VINP VINN T3 T5 VREFP CLKGB RST TRKB PD THERM3 dawlatch_slice
XS4 VDD VSS VINP VINN T4 T4 VREFP CLKGB RST TRKB PD THERM4 dawlatch_slice
XS5 VDD VSS VINP VINN T5 T3 VREFP CLKGB RST TRKB PD THERM5 dawlatch_slice
XS6 VDD VSS VINP VINN T6 T2 VREFP CLKGB RST TRKB PD THERM6 dawlatch_slice
XS7 VDD VSS VINP VINN T7 T1 VREFP CLKGB RST TRKB PD THERM7 dawlatch_slice

* wire loads
XWCLK CLK VSS cparasitic c=10f
XWCLKG CLKG VSS cparasitic c=10f
XWCLKGB CLKGB VSS cparasitic c=10f
XWLCLK LCLK VSS cparasitic c=20f
XWRST RST VSS cparasitic c=10f
XWTRKB TRKB VSS cparasitic c=10f
XWINP VINP VSS cparasitic c=10f
XWINN VINN VSS cparasitic c=10f
XWSMPE SMPE VSS cparasitic c=10f
XWSMP SMP VSS cparasitic c=10f
XWTOP LADTOP VSS cparasitic c=10f
XWT1 T1 VSS cparasitic c=16f
XWT2 T2 VSS cparasitic c=12f
XWT3 T3 VSS cparasitic c=8f
XWT4 T4 VSS cparasitic c=8f
XWT5 T5 VSS cparasitic c=8f
XWT6 T6 VSS cparasitic c=12f
XWT7 T7 VSS cparasitic c=16f
XWTH1 THERM1 VSS cparasitic c=10f
XWTH2 THERM2 VSS cparasitic c=10f
XWTH3 THERM3 VSS cparasitic c=10f
XWTH4 THERM4 VSS cparasitic c=10f
XWTH5 THERM5 VSS cparasitic c=10f
XWTH6 THERM6 VSS cparasitic c=10f
XWTH7 THERM7 VSS cparasitic c=10f
.ends dawlatch_core
