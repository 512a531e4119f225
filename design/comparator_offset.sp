comparator offset referred to AP - AN, bisection with the sr latch low and high before the test
.include cells/dawlatch_comparator.spice
.include cells/dawlatch_srlatch.spice
.include design/comparator_fixture.sp

.param big=0.2
.csparam halfbig={big/2}

vdc vddc 0 {vdd}
vdl vddl 0 {vdd}
vds vdds 0 {vdd}
vbench vbench 0 {vdd}
vref vrefp 0 {vrefp}

* two cycles as in comparator_decision.sp: a far-side decision sets the latch, then the test
vswx swx 0 pulse(0 1 0.1n 20p 20p 1.38n 4n)
vswa swa 0 pulse(0 1 0.1n 20p 20p 2.1n 4n)
vck ck 0 pulse(0 {vdd} 1.93n 30p 30p 1.92n 4n)
xick clkg ck vbench 0 sg13g2_inv_2
xclk vdds 0 clkg sc scb dawlatch_cmp_clock

* ap - an = 2 vpre in cycle 0, whose sign chooses the latch state, then 2 vt from 5.6 ns;
* both are altered by the search
vpre pre 0 pwl(0 0 1.6n 0 1.65n {big/2} 4.15n {big/2} 4.2n 0)
vtp spa pre pwl(0 0 5.6n 0 5.65n 0)
vtn sna npre pwl(0 0 5.6n 0 5.65n 0)
epre npre 0 pre 0 -1
vcp sp spa {vcm}
vcn sn sna {vcm}
xfix vbench 0 vrefp xp xn ap an sp sn swx swa clkg dawlatch_cmp_fixture

vpd pdi 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpd pdi pd 1k

x1 vddc 0 xp xn sc scb outp outn dawlatch_comparator
x2 vddl 0 outp outn pd q qb dawlatch_srlatch
xwop outp 0 cparasitic c=2f
xwon outn 0 cparasitic c=2f
xinv invy q vbench 0 sg13g2_inv_1
xbuf bufx q vbench 0 sg13g2_buf_2
xwq q 0 cparasitic c=10f

.control
save v(outp) v(outn) v(q)
let res = vector(2)
let st = 0
while st < 2
  * st 0: far side low, q low before the test; st 1: far side high, q high
  let sgn = 2*st - 1
  let vpk = sgn*halfbig
  alter @vpre[pwl] = [ 0 0 1.6n 0 1.65n $&vpk 4.15n $&vpk 4.2n 0 ]
  let lo = -30m
  let hi = 30m
  let bracket = 0
  let qok = 1
  let k = 0
  * both ends first, then 10 halvings to 0.06 mV
  while k < 12
    let vd = (lo + hi)/2
    if k = 0
      let vd = lo
    end
    if k = 1
      let vd = hi
    end
    let vh = vd/2
    let vhn = -vd/2
    alter @vtp[pwl] = [ 0 0 5.6n 0 5.65n $&vh ]
    alter @vtn[pwl] = [ 0 0 5.6n 0 5.65n $&vhn ]
    tran 10p 7.8n
    let dout = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
    meas tran qpre find v(q) at=5.9n
    set dsv = $&dout
    set qpv = $&qpre
    setplot const
    let dout = $dsv
    let qpre = $qpv
    if st = 0
      if qpre > 0.3
        let qok = 0
      end
    else
      if qpre < 0.7
        let qok = 0
      end
    end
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
  if bracket = 2
    let res[st] = (lo + hi)/2*1000
  else
    let res[st] = 999
  end
  if qok = 0
    let res[st] = 998
  end
  let st = st + 1
end
let r0 = res[0]
let r1 = res[1]
* 999: no trip point inside +-30 mV; 998: the far-side decision did not set the latch
if r0 > 900
  echo "offset_q_low_mv = failed"
else
  echo "offset_q_low_mv = $&r0"
end
if r1 > 900
  echo "offset_q_high_mv = failed"
else
  echo "offset_q_high_mv = $&r1"
end
if r0 + r1 > 900
  echo "offset_mv = failed"
else
  let vos = (r0 + r1)/2
  let dq = r1 - r0
  echo "offset_mv = $&vos latch_state_shift_mv = $&dq"
end
.endc
.end
