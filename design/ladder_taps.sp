ladder taps through the header, static, no switched load
.include $ROOT/cells/dawlatch_header.spice
.include $ROOT/cells/dawlatch_ladder.spice
VDD vdd 0 {vdd}
VREFPS refp_s 0 {vrefp}
RREFP refp_s vrefp 10
VREFNS refn_s 0 {vrefn}
RREFN refn_s vrefn 10
VPD pd 0 0
VCLK clk 0 0
XHDR vdd 0 vrefp pd clk ladtop clkg clkgb lclk dawlatch_header
XLAD ladtop vrefn 0 t1 t2 t3 t4 t5 t6 t7 dawlatch_ladder
.control
op
let span = v(vrefp) - v(vrefn)
let outer = v(t7) - v(t1)
let outer_error_mv = (outer - 0.75 * span) * 1000
let header_mv = (v(vrefp) - v(ladtop)) * 1000
let ladder_ma = -i(vrefps) * 1000
let net_mw = (-v(vrefp) * i(vrefps) - v(vrefn) * i(vrefns)) * 1000
print header_mv outer_error_mv ladder_ma net_mw
.endc
.end
