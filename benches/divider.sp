divider duty cycle of Q and QB at a 20 MHz clock
* ------------------------------------------------------------------------------
* divider.sp: divider alone, duty cycle of its outputs
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vbench vbench 0 {vdd}
vdut   vdut   0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 20 MHz, shaped by two inverters sized as the oscillator's CLK buffer
.param period = 50n
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n {period/2 - 1n} {period})
rclk clk_src clk_in 1k
xc1p clk_mid clk_in  vbench vbench sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xc1n clk_mid clk_in  0      0      sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xc2p clk     clk_mid vbench vbench sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
xc2n clk     clk_mid 0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* EN rises between two clock edges, after the divider has been held in reset
ven en_src 0 pwl(0 0 105n 0 106n {vdd})
ren en_src en 1k

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
x1 vdut 0 en clk q qb divider

* Each output drives one input of the phase generator's NOR (1.2 um PMOS and
* 0.3 um NMOS gates) and the 5 fF wire of fringepump_analog.
xlqp  q_load  q  vbench vbench sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xlqn  q_load  q  0      0      sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlqbp qb_load qb vbench vbench sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xlqbn qb_load qb 0      0      sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xwq   q  0 cparasitic c=5f
xwqb  qb 0 cparasitic c=5f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
save v(q) v(qb) v(clk) v(vdut) i(vdut)

* Eight periods of Q after EN
tran 0.2n 1000n 0 0.2n
rusage time

meas tran supply find v(vdut) at=50n
let half = supply/2

* Q and QB must toggle on every rising clock edge after EN, so the bench
* counts their edges first and prints nothing for a divider that misses one.
let last   = length(time) - 1
let before = last - 1
let q_high  = v(q) gt half
let qb_high = v(qb) gt half
let clk_high = v(clk) gt half
let q_edges  = q_high[1,$&last] - q_high[0,$&before]
let qb_edges = qb_high[1,$&last] - qb_high[0,$&before]
let clk_edges = clk_high[1,$&last] - clk_high[0,$&before]
let q_rises   = mean(q_edges gt 0.5)*last
let q_falls   = mean(q_edges lt -0.5)*last
let qb_rises  = mean(qb_edges gt 0.5)*last
let qb_falls  = mean(qb_edges lt -0.5)*last
let clk_rises = mean(clk_edges gt 0.5)*last
echo "q_rises = $&q_rises"
echo "q_falls = $&q_falls"
echo "clk_rises = $&clk_rises"

* 18 clock edges after EN give 9 rises and 9 falls of each output
let counted = (abs(q_rises - 9) lt 0.5)*(abs(q_falls - 9) lt 0.5)
let counted = counted*(abs(qb_rises - 9) lt 0.5)*(abs(qb_falls - 9) lt 0.5)
let counted = counted*(abs(clk_rises - 20) lt 0.5)

* The first period of Q is start-up. Periods 2 to 8 are read one at a time,
* Q is high from its rise to its fall, QB from its rise to its next fall.
let period_k = 2
while period_k < 9
  let next_k = period_k + 1
  let q_up = -1
  let q_down = -1
  let q_next = -1
  let qb_down = -1
  let qb_up = -1
  let qb_next = -1
  meas tran q_up    when v(q)=$&half  rise=$&period_k
  meas tran q_down  when v(q)=$&half  fall=$&period_k
  meas tran q_next  when v(q)=$&half  rise=$&next_k
  meas tran qb_up   when v(qb)=$&half rise=$&period_k
  meas tran qb_down when v(qb)=$&half fall=$&period_k
  meas tran qb_next when v(qb)=$&half fall=$&next_k
  let ordered = (q_up gt 0)*(q_down gt q_up)*(q_next gt q_down)
  let ordered = ordered*(qb_down gt 0)*(qb_up gt qb_down)*(qb_next gt qb_up)
  if counted*ordered > 0.5
    let q_duty_pct  = (q_down - q_up)/(q_next - q_up)*100
    let qb_duty_pct = (qb_next - qb_up)/(qb_next - qb_down)*100
    let q_period_ns = (q_next - q_up)*1e9
    let skew_ps     = (qb_down - q_up)*1e12
    echo "q_duty_pct = $&q_duty_pct"
    echo "qb_duty_pct = $&qb_duty_pct"
    echo "q_period_ns = $&q_period_ns"
    echo "skew_ps = $&skew_ps"
  end
  let period_k = period_k + 1
end

* supply current over whole periods of Q
let i_dut = 1
meas tran i_dut avg i(vdut) from=300n to=1000n
if i_dut < 0
  let idd_ua = -i_dut*1e6
  echo "idd_ua = $&idd_ua"
end
.endc

.end
