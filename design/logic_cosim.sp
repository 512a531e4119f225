dawlatch_logic through d_cosim, two wake releases
.include benches/dawlatch_logic_cosim.spice
.model dawlatch_logic_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/dawlatch_logic_cosim.vvp"] delay=10p

vbench vbench 0 {vdd}

* clock, rising at 1 ns + 4 ns k, falling at 3 ns + 4 ns k
* LCLK runs on through sleep here, where the header would stop it.
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xclk lclk clk_src vbench 0 sg13g2_buf_4

* reset, then two releases: 50 ps after rising edge 2, 50 ps after falling edge 23
vrst rst_src 0 pwl(0 0 2.5n 0 2.55n {vdd})
vsleep sleep_src 0 pwl(0 {vdd} 9.05n {vdd} 9.1n 0 80.5n 0 80.55n {vdd}
+ 95.05n {vdd} 95.1n 0)
xrst rst_n rst_src vbench 0 sg13g2_buf_2
xsleep sleep sleep_src vbench 0 sg13g2_buf_2

* thermometer codes
* Sample k (falling edge k) carries code 0, 1 .. 7, 6 .. 1, repeating every
* 14 samples, and THERM settles 1.4 ns after the falling edge.
vth1 th1_src 0 pulse(0 {vdd} 8.375n 50p 50p 51.95n 56n)
vth2 th2_src 0 pulse(0 {vdd} 12.375n 50p 50p 43.95n 56n)
vth3 th3_src 0 pulse(0 {vdd} 16.375n 50p 50p 35.95n 56n)
vth4 th4_src 0 pulse(0 {vdd} 20.375n 50p 50p 27.95n 56n)
vth5 th5_src 0 pulse(0 {vdd} 24.375n 50p 50p 19.95n 56n)
vth6 th6_src 0 pulse(0 {vdd} 28.375n 50p 50p 11.95n 56n)
vth7 th7_src 0 pulse(0 {vdd} 32.375n 50p 50p 3.95n 56n)
xth1 therm1 th1_src vbench 0 sg13g2_buf_2
xth2 therm2 th2_src vbench 0 sg13g2_buf_2
xth3 therm3 th3_src vbench 0 sg13g2_buf_2
xth4 therm4 th4_src vbench 0 sg13g2_buf_2
xth5 therm5 th5_src vbench 0 sg13g2_buf_2
xth6 therm6 th6_src vbench 0 sg13g2_buf_2
xth7 therm7 th7_src vbench 0 sg13g2_buf_2

xlogic vbench 0 lclk rst_n sleep therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ code0 code1 code2 valid dawlatch_logic_cosim

.control
save vbench lclk sleep code0 code1 code2 valid
tran 10p 180n
linearize v(vbench) v(lclk) v(sleep) v(code0) v(code1) v(code2) v(valid)

meas tran vb find v(vbench) at=1n
let half = vb / 2
meas tran t_edge when v(lclk)=$&half rise=1
meas tran t_rel1 when v(sleep)=$&half fall=1
meas tran t_sleep when v(sleep)=$&half rise=1
meas tran t_rel2 when v(sleep)=$&half fall=2
meas tran t_valid1 when v(valid)=$&half rise=1
meas tran t_drop when v(valid)=$&half fall=1
meas tran t_valid2 when v(valid)=$&half rise=2

* code table
* CODE and VALID are read 2 ns after each rising LCLK edge. Edge k shows
* sample k - 2, whose code is the triangle value of (k - 2) mod 14.
let bits = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half)
let flags = v(valid) gt half
let step = time[1] - time[0]
let wrong = 0
let first1 = 0
let first2 = 0
let k = 2
echo "edge  time_ns  code  want  valid  sample"
while k < 44
  let te = t_edge + 4n * k
  let index = floor((te + 2n) / step + 0.5)
  let code = bits[index]
  let flag = flags[index]
  let phase = (k - 2) - 14 * floor((k - 2) / 14)
  let want = phase - 2 * (phase - 7) * (phase gt 7)
  let sample = 0
  if te gt t_rel1
    let sample = k - 1 - ceil((t_rel1 - t_edge - 2n) / 4n)
  end
  if te gt t_sleep
    let sample = 0
  end
  if te gt t_rel2
    let sample = k - 1 - ceil((t_rel2 - t_edge - 2n) / 4n)
  end
  if sample lt 1
    let sample = 0
  end
  let wrong = wrong + (code ne want)
  if flag and (first1 eq 0) and (te lt t_sleep)
    let first1 = sample
  end
  if flag and (first2 eq 0) and (te gt t_rel2)
    let first2 = sample
  end
  let te_ns = te * 1e9
  echo "$&k  $&te_ns  $&code  $&want  $&flag  $&sample"
  let k = k + 1
end

let rel1_ns = t_rel1 * 1e9
let rel2_ns = t_rel2 * 1e9
let phase1_ps = (t_rel1 - t_edge - 4n * floor((t_rel1 - t_edge) / 4n)) * 1e12
let phase2_ps = (t_rel2 - t_edge - 4n * floor((t_rel2 - t_edge) / 4n)) * 1e12
let valid1_ns = t_valid1 * 1e9
let valid2_ns = t_valid2 * 1e9
let edge1 = floor((t_valid1 - t_edge) / 4n) - floor((t_rel1 - t_edge) / 4n)
let edge2 = floor((t_valid2 - t_edge) / 4n) - floor((t_rel2 - t_edge) / 4n)
let lag1_ps = (t_valid1 - t_edge - 4n * floor((t_valid1 - t_edge) / 4n)) * 1e12
let lag2_ps = (t_valid2 - t_edge - 4n * floor((t_valid2 - t_edge) / 4n)) * 1e12
let drop_ps = (t_drop - t_sleep) * 1e12
echo "release 1 at $&rel1_ns ns, $&phase1_ps ps after a rising LCLK edge, VALID rises at $&valid1_ns ns, first flagged sample $&first1"
echo "release 2 at $&rel2_ns ns, $&phase2_ps ps after a rising LCLK edge, VALID rises at $&valid2_ns ns, first flagged sample $&first2"
echo "VALID rises on LCLK edge $&edge1 after release 1, $&lag1_ps ps behind it, and on edge $&edge2 after release 2, $&lag2_ps ps behind it"
echo "VALID falls $&drop_ps ps after SLEEP rises"
echo "wrong codes $&wrong"
if (wrong eq 0) and (first1 eq 16) and (first2 eq 15)
  echo "crossing matches the RTL"
else
  echo "crossing does not match the RTL"
end
.endc
.end
