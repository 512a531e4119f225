probe bench
.include cells/dawlatch_header.spice
vdd vdd 0 {vdd}
vref vrefp 0 {vrefp}
vpd pd 0 0
r1 ladtop 0 1k
x1 vdd 0 vrefp pd ladtop dawlatch_header
.control
op
let vt = v(ladtop)
print vt
echo "xx = $&vt"
.endc
.end
