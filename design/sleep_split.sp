sleep_split: the core's blocks on supplies of their own, asleep with the clock running
* python3 design/sim.py design/sleep_split.sp --corner ff_hot
* as design/power_split.sp, with SLEEP high from the start and the inputs at vcm; each block's
* mean supply current over the last four clocks
.include $ROOT/cells/dawlatch_header.spice
.include $ROOT/cells/dawlatch_ladder.spice
.include $ROOT/cells/dawlatch_clkgen.spice
.include $ROOT/cells/dawlatch_slice.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/syn/dawlatch_logic_gates.spice

.param fin={31/64*250e6}
VCLK clk_s 0 PULSE(0 {vdd} 0.1n 50p 50p 1.95n 4n)
VSLEEP sleep_s 0 {vdd}
VINP inp_s 0 DC {vcm}
VINN inn_s 0 DC {vcm}
VHDR vhdr 0 {vdd}
VCKG vckg 0 {vdd}
VBUF vbuf 0 {vdd}
VSMP vsmp 0 {vdd}
VCMP vcmp 0 {vdd}
VLAT vlat 0 {vdd}
VLOG vlog 0 {vdd}
VRST rst_s 0 PWL(0 0 1n 0 1.05n {vdd})
XRSTBUF rst_n rst_s vbench 0 sg13g2_buf_2
XGATES vlog 0 LCLK rst_n pd therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ code0 code1 code2 valid dawlatch_logic_gates
XHDR vhdr 0 vrefp pd clk LADTOP CLKG CLKGB LCLK dawlatch_header
XLAD LADTOP vrefn 0 T1 T2 T3 T4 T5 T6 T7 dawlatch_ladder
XCKG vckg 0 clk pd CLKG RST TRKB SMPE SMP dawlatch_clkgen
XSMPEL smpe_o SMPE vbench 0 sg13g2_buf_4
XSMPL smp_o SMP vbench 0 sg13g2_buf_4
XB1 vbuf 0 CLKGB RST TRKB RSTB1 TRKBD1 TRKS1 TRKSB1 TRKG1 SC1 SCB1 dawlatch_phasebuf
XS1 vsmp 0 vinp vinn T1 T7 vrefp RST RSTB1 TRKB TRKS1 TRKSB1 TRKG1 TRKBD1 XP1 XN1 dawlatch_sampler
XC1 vcmp 0 XP1 XN1 SC1 SCB1 OUTP1 OUTN1 dawlatch_comparator
XL1 vlat 0 OUTP1 OUTN1 pd therm1 QB1 dawlatch_srlatch
XTHF1 thf1 therm1 vbench 0 sg13g2_inv_1
XW1a SC1 0 cparasitic c=3f
XW1b SCB1 0 cparasitic c=3f
XW1c OUTP1 0 cparasitic c=2f
XW1d OUTN1 0 cparasitic c=2f
XW1e therm1 0 cparasitic c=10f
XB2 vbuf 0 CLKGB RST TRKB RSTB2 TRKBD2 TRKS2 TRKSB2 TRKG2 SC2 SCB2 dawlatch_phasebuf
XS2 vsmp 0 vinp vinn T2 T6 vrefp RST RSTB2 TRKB TRKS2 TRKSB2 TRKG2 TRKBD2 XP2 XN2 dawlatch_sampler
XC2 vcmp 0 XP2 XN2 SC2 SCB2 OUTP2 OUTN2 dawlatch_comparator
XL2 vlat 0 OUTP2 OUTN2 pd therm2 QB2 dawlatch_srlatch
XTHF2 thf2 therm2 vbench 0 sg13g2_inv_1
XW2a SC2 0 cparasitic c=3f
XW2b SCB2 0 cparasitic c=3f
XW2c OUTP2 0 cparasitic c=2f
XW2d OUTN2 0 cparasitic c=2f
XW2e therm2 0 cparasitic c=10f
XB3 vbuf 0 CLKGB RST TRKB RSTB3 TRKBD3 TRKS3 TRKSB3 TRKG3 SC3 SCB3 dawlatch_phasebuf
XS3 vsmp 0 vinp vinn T3 T5 vrefp RST RSTB3 TRKB TRKS3 TRKSB3 TRKG3 TRKBD3 XP3 XN3 dawlatch_sampler
XC3 vcmp 0 XP3 XN3 SC3 SCB3 OUTP3 OUTN3 dawlatch_comparator
XL3 vlat 0 OUTP3 OUTN3 pd therm3 QB3 dawlatch_srlatch
XTHF3 thf3 therm3 vbench 0 sg13g2_inv_1
XW3a SC3 0 cparasitic c=3f
XW3b SCB3 0 cparasitic c=3f
XW3c OUTP3 0 cparasitic c=2f
XW3d OUTN3 0 cparasitic c=2f
XW3e therm3 0 cparasitic c=10f
XB4 vbuf 0 CLKGB RST TRKB RSTB4 TRKBD4 TRKS4 TRKSB4 TRKG4 SC4 SCB4 dawlatch_phasebuf
XS4 vsmp 0 vinp vinn T4 T4 vrefp RST RSTB4 TRKB TRKS4 TRKSB4 TRKG4 TRKBD4 XP4 XN4 dawlatch_sampler
XC4 vcmp 0 XP4 XN4 SC4 SCB4 OUTP4 OUTN4 dawlatch_comparator
XL4 vlat 0 OUTP4 OUTN4 pd therm4 QB4 dawlatch_srlatch
XTHF4 thf4 therm4 vbench 0 sg13g2_inv_1
XW4a SC4 0 cparasitic c=3f
XW4b SCB4 0 cparasitic c=3f
XW4c OUTP4 0 cparasitic c=2f
XW4d OUTN4 0 cparasitic c=2f
XW4e therm4 0 cparasitic c=10f
XB5 vbuf 0 CLKGB RST TRKB RSTB5 TRKBD5 TRKS5 TRKSB5 TRKG5 SC5 SCB5 dawlatch_phasebuf
XS5 vsmp 0 vinp vinn T5 T3 vrefp RST RSTB5 TRKB TRKS5 TRKSB5 TRKG5 TRKBD5 XP5 XN5 dawlatch_sampler
XC5 vcmp 0 XP5 XN5 SC5 SCB5 OUTP5 OUTN5 dawlatch_comparator
XL5 vlat 0 OUTP5 OUTN5 pd therm5 QB5 dawlatch_srlatch
XTHF5 thf5 therm5 vbench 0 sg13g2_inv_1
XW5a SC5 0 cparasitic c=3f
XW5b SCB5 0 cparasitic c=3f
XW5c OUTP5 0 cparasitic c=2f
XW5d OUTN5 0 cparasitic c=2f
XW5e therm5 0 cparasitic c=10f
XB6 vbuf 0 CLKGB RST TRKB RSTB6 TRKBD6 TRKS6 TRKSB6 TRKG6 SC6 SCB6 dawlatch_phasebuf
XS6 vsmp 0 vinp vinn T6 T2 vrefp RST RSTB6 TRKB TRKS6 TRKSB6 TRKG6 TRKBD6 XP6 XN6 dawlatch_sampler
XC6 vcmp 0 XP6 XN6 SC6 SCB6 OUTP6 OUTN6 dawlatch_comparator
XL6 vlat 0 OUTP6 OUTN6 pd therm6 QB6 dawlatch_srlatch
XTHF6 thf6 therm6 vbench 0 sg13g2_inv_1
XW6a SC6 0 cparasitic c=3f
XW6b SCB6 0 cparasitic c=3f
XW6c OUTP6 0 cparasitic c=2f
XW6d OUTN6 0 cparasitic c=2f
XW6e therm6 0 cparasitic c=10f
XB7 vbuf 0 CLKGB RST TRKB RSTB7 TRKBD7 TRKS7 TRKSB7 TRKG7 SC7 SCB7 dawlatch_phasebuf
XS7 vsmp 0 vinp vinn T7 T1 vrefp RST RSTB7 TRKB TRKS7 TRKSB7 TRKG7 TRKBD7 XP7 XN7 dawlatch_sampler
XC7 vcmp 0 XP7 XN7 SC7 SCB7 OUTP7 OUTN7 dawlatch_comparator
XL7 vlat 0 OUTP7 OUTN7 pd therm7 QB7 dawlatch_srlatch
XTHF7 thf7 therm7 vbench 0 sg13g2_inv_1
XW7a SC7 0 cparasitic c=3f
XW7b SCB7 0 cparasitic c=3f
XW7c OUTP7 0 cparasitic c=2f
XW7d OUTN7 0 cparasitic c=2f
XW7e therm7 0 cparasitic c=10f
XWCLK clk 0 cparasitic c=10f
XWCLKG CLKG 0 cparasitic c=10f
XWCLKGB CLKGB 0 cparasitic c=60f
XWLCLK LCLK 0 cparasitic c=20f
XWRST RST 0 cparasitic c=60f
XWTRKB TRKB 0 cparasitic c=60f
XWINP vinp 0 cparasitic c=60f
XWINN vinn 0 cparasitic c=60f
XWSMPE SMPE 0 cparasitic c=10f
XWSMP SMP 0 cparasitic c=10f
XWTOP LADTOP 0 cparasitic c=10f
XWT1 T1 0 cparasitic c=16f
XWT2 T2 0 cparasitic c=12f
XWT3 T3 0 cparasitic c=8f
XWT4 T4 0 cparasitic c=8f
XWT5 T5 0 cparasitic c=8f
XWT6 T6 0 cparasitic c=12f
XWT7 T7 0 cparasitic c=16f

.control
save v(vdd) vlog#branch vhdr#branch vckg#branch vbuf#branch vsmp#branch vcmp#branch vlat#branch vrefps#branch vrefns#branch v(vrefp) v(vrefn)
tran 50p 30.1n
let vs = v(vdd)[0]
meas tran hdr avg vhdr#branch from=14.1n to=30.1n
meas tran ckg avg vckg#branch from=14.1n to=30.1n
meas tran buf avg vbuf#branch from=14.1n to=30.1n
meas tran smp avg vsmp#branch from=14.1n to=30.1n
meas tran cmp avg vcmp#branch from=14.1n to=30.1n
meas tran lat avg vlat#branch from=14.1n to=30.1n
meas tran log avg vlog#branch from=14.1n to=30.1n
let pref = -v(vrefp)*vrefps#branch - v(vrefn)*vrefns#branch
meas tran ref avg pref from=14.1n to=30.1n
let total = -(hdr + ckg + buf + smp + cmp + lat + log)*vs + ref
let w_hdr = -hdr*vs*1e6
let w_ckg = -ckg*vs*1e6
let w_buf = -buf*vs*1e6
let w_smp = -smp*vs*1e6
let w_cmp = -cmp*vs*1e6
let w_lat = -lat*vs*1e6
let w_log = -log*vs*1e6
let w_ref = ref*1e6
let w_total = total*1e3
let i_hdr = -hdr*1e9
let i_ckg = -ckg*1e9
let i_buf = -buf*1e9
let i_smp = -smp*1e9
let i_cmp = -cmp*1e9
let i_lat = -lat*1e9
let i_log = -log*1e9
echo "sleep (nA): header $&i_hdr clkgen $&i_ckg phasebufs $&i_buf samplers $&i_smp comparators $&i_cmp latches $&i_lat logic $&i_log"
echo "power (uW): header $&w_hdr clkgen $&w_ckg phasebufs $&w_buf samplers $&w_smp comparators $&w_cmp latches $&w_lat logic $&w_log reference $&w_ref"
echo "total (mW): $&w_total"
.endc
.end
