* trim search against a behavioural oscillator
* ------------------------------------------------------------------------------
* trim_search_model.sp: known-answer deck for trim_search.ctl
* ------------------------------------------------------------------------------
* Q runs at (BASE + SLOPE * code) MHz at 27 C and 1.2 V and CLK at twice that.
* Both speed up with temperature (TC per kelvin) and in proportion to the
* supply, so a search at the wrong conditions finds another code.
.temp {temp}
.param vdd={vdd}
.csparam vdd_corner = {{vdd}}

* supply
vsup       vdd_set 0       dc {{vdd}}
vtrimdelta vdd     vdd_set dc 0

* code
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k
rload0 trim0 0 1g
rload1 trim1 0 1g
rload2 trim2 0 1g
rload3 trim3 0 1g
rload4 trim4 0 1g

* oscillator model
bcode code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)) / v(vdd)
bfreq freq 0 v = 1e6 * ({base} + {slope} * v(code)) * (1 + {tc} * (temper - 27)) * v(vdd) / 1.2
bq    q    0 v = {swing} * 0.5 * v(vdd) * (1 + tanh(30 * sin(2 * pi * v(freq) * time)))
bclk  clk  0 v = {swing} * 0.5 * v(vdd) * (1 + tanh(30 * sin(4 * pi * v(freq) * time)))

.control
set trim_scripts = "$ROOT/benches"
set trim_probe = "{probe}"
set trim_ratio = {ratio}
set trim_tran = "{tran}"
{retry}
set trim_from = 0.2u
source $ROOT/benches/trim_search.ctl
echo "model_code = $&trim_code"
echo "model_fsw_mhz = $&trim_fsw_mhz"

* probe at the corner after the search
tran 0.1n 1.2u
let corner_first = -1
let corner_second = -1
let corner_half = vdd_corner / 2
meas tran corner_first when v(q)=$&corner_half rise=1 from=0.2u
meas tran corner_second when v(q)=$&corner_half rise=2 from=0.2u
if corner_first > 0 & corner_second > 0
  let corner_mhz = 1 / (corner_second - corner_first) / 1e6
  echo "model_corner_mhz = $&corner_mhz"
end
.endc
.end
