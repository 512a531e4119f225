* one slice, k = +3, on the header, ladder and clock generator as schematics; the slice comes
* from the netlist that the bench is given. The six other slices are stand-in capacitors on
* the shared lines.
XHDR vdd 0 vrefp pd clk ladtop clkg clkgb lclk dawlatch_header
XLAD ladtop vrefn 0 t1 t2 t3 t4 t5 t6 t7 dawlatch_ladder
XCKG vdd 0 clk pd clkg rst trkb smpe smp dawlatch_clkgen
XS vdd 0 vinp vinn t7 t1 vrefp clkgb rst trkb pd therm dawlatch_slice

* six slices' loads on the shared lines, each the drawn slice's bus and gates (CLKGB 28 fF,
* RST 51 fF, TRKB 48 fF, VINP and VINN 20 fF a slice), and the 50 um stubs of the core
XLCLKGB clkgb 0 cparasitic c=168f
XLRST rst 0 cparasitic c=306f
XLTRKB trkb 0 cparasitic c=288f
XLINP vinp 0 cparasitic c=120f
XLINN vinn 0 cparasitic c=120f
XWCLK clk 0 cparasitic c=10f
XWCLKG clkg 0 cparasitic c=10f
XWCLKGB clkgb 0 cparasitic c=10f
XWRST rst 0 cparasitic c=10f
XWTRKB trkb 0 cparasitic c=10f
XWINP vinp 0 cparasitic c=10f
XWINN vinn 0 cparasitic c=10f
XWT1 t1 0 cparasitic c=16f
XWT7 t7 0 cparasitic c=16f
XWTH therm 0 cparasitic c=10f

* loads as in the core bench
XSMPEL smpe_o smpe vbench 0 sg13g2_buf_4
XSMPL smp_o smp vbench 0 sg13g2_buf_4
XTHF therm_o therm vbench 0 sg13g2_inv_1
XTHB therm_b therm vbench 0 sg13g2_buf_2
