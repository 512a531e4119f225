input bootstrap of one slice: turn-on, turn-off and the input's disturbance, three input levels
* python3 design/sim.py design/input_bootstrap.sp --corner C
* the gate drives one 3 um input switch onto 45 fF; the input comes through 50 ohm and 1 pF.
* tracking from 0.85 to 2 ns and 4.85 to 6 ns: SB falls at 0.85 ns, SBE 120 ps later and S
* one gate after that; at 2 ns SB and SBE rise together and SBD follows 120 ps later
.include $ROOT/cells/dawlatch_sampler.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vb sb_s 0 pulse({vdd} 0 0.8n 50p 50p 1.15n 4n)
ve se_s 0 pulse({vdd} 0 0.92n 50p 50p 1.03n 4n)
vd sd_s 0 pulse({vdd} 0 0.8n 50p 50p 1.27n 4n)
xbb sb_i sb_s vbench 0 sg13g2_inv_1
xib sb sb_i vbench 0 sg13g2_inv_4
xis s sb vbench 0 sg13g2_inv_1
xin sn s vbench 0 sg13g2_inv_1
xbd sd_i sd_s vbench 0 sg13g2_inv_1
xid sd sd_i vbench 0 sg13g2_inv_1

.param vi=0.6
vin src 0 {vi}
rin src vin 50
cin vin 0 1p
x1 vdd 0 vin sb s sn sd g dawlatch_inboot
xm1 vin g ap 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cap ap 0 45f

.control
save v(g) v(vin) v(x1.bb) v(x1.bt) v(ap) v(sb) v(s) v(vdd)
foreach level 0.35 0.6 0.85
  alterparam vi = $level
  reset
  tran 5p 8n
  let vsup = v(vdd)[0]
  let full = $level + 0.6*vsup
  let gate = $level + vsup/2
  let half = vsup/2
  meas tran ts when v(s)=$&half rise=2
  meas tran ton when v(g)=$&full rise=2
  meas tran gmax max v(g) from=5.8n to=6n
  meas tran bbmin min v(x1.bb) from=0.5n to=8n
  meas tran vinmin min v(vin) from=5.9n to=6.3n
  meas tran toff when v(g)=$&gate fall=2
  meas tran tsb when v(sb)=$&half rise=2
  let drive = gmax - $level
  let delay = (toff - tsb)*1e12
  let dip = ($level - vinmin)*1e3
  let ton_ps = (ton - ts)*1e12
  echo "vin $level: drive $&drive V, 60% of vdd $&ton_ps ps after S, off $&delay ps after SB, input dip $&dip mV, bottom plate low $&bbmin V"
end
.endc
.end
