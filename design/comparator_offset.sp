comparator input offset, bisection on the differential input
.include cells/dawlatch_comparator.spice
.include cells/dawlatch_srlatch.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cs=250f
.csparam vcmin={vrefp}

vdc vddc 0 {vdd}
vdl vddl 0 {vdd}
vbench vbench 0 {vdd}

* one decision: sc rises at 3 ns
vpsc psc 0 pulse({vdd} 0 2.975n 50p 50p 1.45n 4n)
vpscb pscb 0 pulse(0 {vdd} 2.975n 50p 50p 1.45n 4n)
xisc sc psc vbench 0 sg13g2_inv_4
xiscb scb pscb vbench 0 sg13g2_inv_4
xwsc sc 0 cparasitic c=2f
xwscb scb 0 cparasitic c=2f

* inputs: 250 fF plates, set through a bench switch, floating while sc is high
vsw swc 0 pulse(0 1 0.8n 20p 20p 1.86n 4n)
.model swm sw vt=0.5 vh=0.1 ron=200 roff=1e12
vinp sp 0 {vrefp}
vinn sn 0 {vrefp}
s1 sp xp swc 0 swm
s2 sn xn swc 0 swm
cxp xp 0 {cs}
cxn xn 0 {cs}

vpd pdi 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpd pdi pd 1k

x1 vddc 0 xp xn sc scb outp outn dawlatch_comparator
x2 vddl 0 outp outn pd q qb dawlatch_srlatch
xff ffq 0 q vbench vbench 0 sg13g2_dfrbpq_1
xbuf bufx q vbench 0 sg13g2_buf_2
xwq q 0 cparasitic c=5f

.control
save v(outp) v(outn) v(q)
let lo = -20m
let hi = 20m
let bracket = 0

* bracket ends first, then 12 halvings to 10 uV
let vd = lo
let k = 0
while k < 14
  if k = 1
    let vd = hi
  end
  if k > 1
    let vd = (lo + hi)/2
  end
  let vp = vcmin + vd/2
  let vn = vcmin - vd/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 2p 4.4n
  let dout = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  set dsv = $&dout
  setplot const
  let dout = $dsv
  if k = 0
    if dout < 0
      let bracket = bracket + 1
    end
  end
  if k = 1
    if dout > 0
      let bracket = bracket + 1
    end
  end
  if k > 1
    if dout > 0
      let hi = vd
    else
      let lo = vd
    end
  end
  destroy all
  let k = k + 1
end
let vos = (lo + hi)/2*1000
if bracket = 2
  echo "offset_mv = $&vos"
else
  echo "offset_mv = failed, no trip inside +-20 mV"
end
.endc
.end
