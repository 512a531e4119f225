sleep_devices: header and clock generator asleep at dc, CLK low then high
* python3 design/sim.py design/sleep_devices.sp --corner ff_hot
* each block on a supply of its own, with the slices' line loads; the mean of the two
* operating points is its sleep current without the clock's displacement currents, which a
* transient at 50 ps steps integrates with an error of the same order (design failures).
* show gives each device's channel (ids), gate (ige) and bulk (ibe) current: an off device
* leaks through ids, a large on device through ige, a junction through ibe
.include $ROOT/cells/dawlatch_header.spice
.include $ROOT/cells/dawlatch_ladder.spice
.include $ROOT/cells/dawlatch_clkgen.spice

VCLK clk 0 0
VPD pd 0 {vdd}
VHDR vhdr 0 {vdd}
VCKG vckg 0 {vdd}
VREFPS vrefp 0 {vrefp}
VREFNS vrefn 0 {vrefn}
XHDR vhdr 0 vrefp pd clk LADTOP CLKG CLKGB LCLK dawlatch_header
XLAD LADTOP vrefn 0 T1 T2 T3 T4 T5 T6 T7 dawlatch_ladder
XCKG vckg 0 clk pd CLKG RST TRKB SMPE SMP dawlatch_clkgen
XWCLKGB CLKGB 0 cparasitic c=210f
XWRST RST 0 cparasitic c=370f
XWTRKB TRKB 0 cparasitic c=330f
XWLCLK LCLK 0 cparasitic c=60f

.control
op
let h = -vhdr#branch*1e9
let c = -vckg#branch*1e9
let r = (abs(vrefps#branch) + abs(vrefns#branch))*1e9
let vh = v(vhdr)
set hdr_low = $&h
set ckg_low = $&c
set ref_low = $&r
echo "clk low"
show all : ids ige ibe
alter VCLK dc = $&vh
op
let hdr = (-vhdr#branch*1e9 + $hdr_low)/2
let ckg = (-vckg#branch*1e9 + $ckg_low)/2
let ref = ((abs(vrefps#branch) + abs(vrefns#branch))*1e9 + $ref_low)/2
echo "clk high, at $&v(clk) V"
show all : ids ige ibe
echo "asleep (nA, mean of clk low and high): header $&hdr clkgen $&ckg references $&ref"
.endc
.end
