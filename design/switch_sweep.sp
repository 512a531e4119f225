switch conductance sweep, lv nmos, lv pmos, transmission gate and bootstrapped nmos, w = 1 um
* R2: on-conductance against node voltage at ss_cold (both terminals at the node, drain 1 mV above
* source), gates at VDD and VSS, bodies at VSS and VDD; the bootstrapped case has an ideal gate at
* node + VDD (bench source, the best a bootstrap can do). Run by design/switch_sweep.py.
* second part: gate charge per toggle, 1 um, source and drain at 0.6 V
* junctions: as=ad=0.17u*w*(ng+1)/ng, ps=pd=(ng+1)*(w/ng+0.34u), as in the cells
vdd vdd 0 {vdd}
vnode ns 0 0.6
vstep nd ns 1m
* l = 0.13 um
vin13 nd dn13 0
xn13 dn13 vdd ns 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vip13 nd dp13 0
xp13 dp13 0 ns vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vit13 nd dt13 0
xtn13 dt13 vdd ns 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp13 dt13 0 ns vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vib13 nd db13 0
eb13 gb13 ns vdd 0 1
xb13 db13 gb13 ns 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* l = 0.2 um
vin20 nd dn20 0
xn20 dn20 vdd ns 0 sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vip20 nd dp20 0
xp20 dp20 0 ns vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vit20 nd dt20 0
xtn20 dt20 vdd ns 0 sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp20 dt20 0 ns vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vib20 nd db20 0
eb20 gb20 ns vdd 0 1
xb20 db20 gb20 ns 0 sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* l = 0.3 um
vin30 nd dn30 0
xn30 dn30 vdd ns 0 sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vip30 nd dp30 0
xp30 dp30 0 ns vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vit30 nd dt30 0
xtn30 dt30 vdd ns 0 sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp30 dt30 0 ns vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vib30 nd db30 0
eb30 gb30 ns vdd 0 1
xb30 db30 gb30 ns 0 sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* l = 0.5 um
vin50 nd dn50 0
xn50 dn50 vdd ns 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vip50 nd dp50 0
xp50 dp50 0 ns vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vit50 nd dt50 0
xtn50 dt50 vdd ns 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp50 dt50 0 ns vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vib50 nd db50 0
eb50 gb50 ns vdd 0 1
xb50 db50 gb50 ns 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate charge: gate ramped 0 to VDD (nmos) and VDD to 0 (pmos)
vg gn 0 pwl(0 0 1n 0 1.1n {vdd})
egp gp 0 vdd gn 1
vqn13 gn gn13 0
xqn13 qs gn13 qs 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vqp13 gp gp13 0
xqp13 qs gp13 qs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vqn20 gn gn20 0
xqn20 qs gn20 qs 0 sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vqp20 gp gp20 0
xqp20 qs gp20 qs vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vqn30 gn gn30 0
xqn30 qs gn30 qs 0 sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vqp30 gp gp30 0
xqp30 qs gp30 qs vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vqn50 gn gn50 0
xqn50 qs gn50 qs 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vqp50 gp gp50 0
xqp50 qs gp50 qs vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vqs qs 0 0.6
.control
save all
dc vnode 0.3 0.9 0.01
wrdata sweep.dat i(vin13) i(vip13) i(vit13) i(vib13) i(vin20) i(vip20) i(vit20) i(vib20) i(vin30) i(vip30) i(vit30) i(vib30) i(vin50) i(vip50) i(vit50) i(vib50)
tran 5p 2.5n
meas tran qn13 integ i(vqn13) from=0.9n to=2.5n
meas tran qp13 integ i(vqp13) from=0.9n to=2.5n
meas tran qn20 integ i(vqn20) from=0.9n to=2.5n
meas tran qp20 integ i(vqp20) from=0.9n to=2.5n
meas tran qn30 integ i(vqn30) from=0.9n to=2.5n
meas tran qp30 integ i(vqp30) from=0.9n to=2.5n
meas tran qn50 integ i(vqn50) from=0.9n to=2.5n
meas tran qp50 integ i(vqp50) from=0.9n to=2.5n
echo "$&qn13 $&qp13 $&qn20 $&qp20 $&qn30 $&qp30 $&qn50 $&qp50" > charge.dat
.endc
.end
