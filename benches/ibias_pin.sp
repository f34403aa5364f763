* fringepump IBIAS pin bench
* ------------------------------------------------------------------------------
* ibias_pin.sp: IBIAS pin voltage while it sinks the reference
* ------------------------------------------------------------------------------
* The oscillator runs at the middle code with its trim bench loads, and the
* pin is fed from VDD by a current source of i_ref, which the run sets.
.include ../spice/fringepump.spice

* rshunt as in the whole-circuit benches, because the run at slow_cold, 1.32 V
* and 6 uA stopped with "timestep too small" on EN without it
.option rshunt=1e12

* supply ramp over 100 ns, EN and the reference at 200 ns
vsup      vdd      0 pwl(0 0 100n {vdd})
ven_drive en_drive 0 pwl(0 0 200n 0 201n {vdd})
ren       en_drive en 1k
ibias vdd ibias pwl(0 0 200n 0 201n {i_ref})
rbias vdd ibias 10meg
cbias vdd ibias 0.1p

* middle code
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
vtrim4 trim4 0 dc {vdd}

* clock chain with the ready detector's tail as the IREADY load
xosc   vdd 0 en ibias trim0 trim1 trim2 trim3 trim4 clk iready oscillator
xdiv   vdd 0 en clk q qb divider
xphase vdd 0 en q qb p1 p2 s1 s2 phase_generator
xready iready iready vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xp1    p1  0 cap_cmim w=3.65u l=3.65u
xp2    p2  0 cap_cmim w=3.65u l=3.65u
xs1    s1  0 cap_cmim w=3.65u l=3.65u
xs2    s2  0 cap_cmim w=3.65u l=3.65u

.csparam vdd_corner = {vdd}
.control
save v(ibias) v(clk) i(vsup)
tran 0.2n 1.5u 0 0.2n uic
rusage time

* pin over the last 500 ns, with the oscillator running
let pin_avg = -1
let pin_max = -1
let clk_edges = -1
let half = vdd_corner / 2
meas tran pin_avg avg v(ibias) from=1u to=1.5u
meas tran pin_max max v(ibias) from=1u to=1.5u
meas tran clk_edges when v(clk)=$&half rise=3 td=1u
if clk_edges gt 0
  if pin_avg gt 0
    let headroom = vdd_corner - pin_max
    echo "pin_v = $&pin_avg"
    echo "pin_max_v = $&pin_max"
    echo "headroom_v = $&headroom"
  end
end
.endc
.end
