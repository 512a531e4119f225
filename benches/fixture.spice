* measured supply and reference; vbench feeds the instruments and no figure counts it
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
VREFPS refp_s 0 {vrefp}
RREFP refp_s vrefp 10
VREFNS refn_s 0 {vrefn}
RREFN refn_s vrefn 10
VCMS vcm 0 {vcm}

* input through 50 ohm, loaded by the mdac's eight 125 fF sampling capacitors a side
RINP inp_s vinp 50
RINN inn_s vinn 50
XMDACP1 vinp vcm cap_cmim w=9.13u l=9.13u
XMDACP2 vinp vcm cap_cmim w=9.13u l=9.13u
XMDACP3 vinp vcm cap_cmim w=9.13u l=9.13u
XMDACP4 vinp vcm cap_cmim w=9.13u l=9.13u
XMDACP5 vinp vcm cap_cmim w=9.13u l=9.13u
XMDACP6 vinp vcm cap_cmim w=9.13u l=9.13u
XMDACP7 vinp vcm cap_cmim w=9.13u l=9.13u
XMDACP8 vinp vcm cap_cmim w=9.13u l=9.13u
XMDACN1 vinn vcm cap_cmim w=9.13u l=9.13u
XMDACN2 vinn vcm cap_cmim w=9.13u l=9.13u
XMDACN3 vinn vcm cap_cmim w=9.13u l=9.13u
XMDACN4 vinn vcm cap_cmim w=9.13u l=9.13u
XMDACN5 vinn vcm cap_cmim w=9.13u l=9.13u
XMDACN6 vinn vcm cap_cmim w=9.13u l=9.13u
XMDACN7 vinn vcm cap_cmim w=9.13u l=9.13u
XMDACN8 vinn vcm cap_cmim w=9.13u l=9.13u

* clock, sleep and reset through kit buffers on the bench supply, 50 ps source edges
XCLKBUF clk clk_s vbench 0 sg13g2_buf_4
XPDBUF pd sleep_s vbench 0 sg13g2_buf_2
