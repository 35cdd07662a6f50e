* Doolim power-up: supply ramp, then a write and a read

* Timing, decoder, booster, I/O and the array's periphery, with column 0 whole and
* row 0 elsewhere. A ramp of all 256 cells does not converge (supply_ramp).
.include ../netlist/doolim_decoder.sp
.include ../netlist/doolim_booster.sp
.include ../netlist/doolim_timing.sp
.include ../netlist/doolim_sdone.sp
.include ../netlist/doolim_analog.sp
.include powerup_rows.inc

* As in the lone bench: the default chgtol cannot see a latch's stack node
.options chgtol=1e-16

* Supplies: 0 V to full supply in 20 us
Vramp ramp 0 pwl(0 0 20u 1)
Bdd vdd 0 V = {vdd}*v(ramp)
Bdda vdda 0 V = {vdd}*v(ramp)

* Clock high through the ramp, then low from 22 us to 24 us and from 26 us to 28 us
Vclkref clkref 0 pwl(0 1 22u 1 22.03u 0 24u 0 24.03u 1 26u 1 26.03u 0 28u 0 28.03u 1)
Bclk clkdrv 0 V = v(vdd)*v(clkref)
Rclk clkdrv clk 20k

* Write 55 to word 0 at the first falling edge, read it at the second; code 3
Vceref ceref 0 pwl(0 0 21u 0 21.03u 1)
Vweref weref 0 pwl(0 0 21u 0 21.03u 1 25u 1 25.03u 0)
Bce cedrv 0 V = v(vdd)*v(ceref)
Rce cedrv ce 20k
Bwe wedrv 0 V = v(vdd)*v(weref)
Rwe wedrv we 20k
Bone onedrv 0 V = v(vdd)
Rone onedrv one 20k

Xmacro clk ce we 0 0 0 0 0 one 0 one 0 one 0 one 0 one one 0 q0 q1 q2 q3 q4 q5 q6 q7 vdda vdd 0 doolim_analog
Cq0 q0 0 3f
Cq1 q1 0 3f
Cq2 q2 0 3f
Cq3 q3 0 3f
Cq4 q4 0 3f
Cq5 q5 0 3f
Cq6 q6 0 3f
Cq7 q7 0 3f

.control
save v(vdd) v(clk) v(xmacro.pre_n) v(xmacro.boost) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* The 10 ps step sets a small first time step for the start from uic
tran 0.01n 28.2u 0 1u uic
rusage totiter

* Nothing may be on once the supply is up, before the first access
meas tran supply find v(vdd) at=21u
let left_on = 0
meas tran wl0_max max v(xmacro.wl0) from=20.5u to=21.9u
let left_on = left_on + (wl0_max gt 0.1*supply)
meas tran wl1_max max v(xmacro.wl1) from=20.5u to=21.9u
let left_on = left_on + (wl1_max gt 0.1*supply)
meas tran wl2_max max v(xmacro.wl2) from=20.5u to=21.9u
let left_on = left_on + (wl2_max gt 0.1*supply)
meas tran wl3_max max v(xmacro.wl3) from=20.5u to=21.9u
let left_on = left_on + (wl3_max gt 0.1*supply)
meas tran wl4_max max v(xmacro.wl4) from=20.5u to=21.9u
let left_on = left_on + (wl4_max gt 0.1*supply)
meas tran wl5_max max v(xmacro.wl5) from=20.5u to=21.9u
let left_on = left_on + (wl5_max gt 0.1*supply)
meas tran wl6_max max v(xmacro.wl6) from=20.5u to=21.9u
let left_on = left_on + (wl6_max gt 0.1*supply)
meas tran wl7_max max v(xmacro.wl7) from=20.5u to=21.9u
let left_on = left_on + (wl7_max gt 0.1*supply)
meas tran wl8_max max v(xmacro.wl8) from=20.5u to=21.9u
let left_on = left_on + (wl8_max gt 0.1*supply)
meas tran wl9_max max v(xmacro.wl9) from=20.5u to=21.9u
let left_on = left_on + (wl9_max gt 0.1*supply)
meas tran wl10_max max v(xmacro.wl10) from=20.5u to=21.9u
let left_on = left_on + (wl10_max gt 0.1*supply)
meas tran wl11_max max v(xmacro.wl11) from=20.5u to=21.9u
let left_on = left_on + (wl11_max gt 0.1*supply)
meas tran wl12_max max v(xmacro.wl12) from=20.5u to=21.9u
let left_on = left_on + (wl12_max gt 0.1*supply)
meas tran wl13_max max v(xmacro.wl13) from=20.5u to=21.9u
let left_on = left_on + (wl13_max gt 0.1*supply)
meas tran wl14_max max v(xmacro.wl14) from=20.5u to=21.9u
let left_on = left_on + (wl14_max gt 0.1*supply)
meas tran wl15_max max v(xmacro.wl15) from=20.5u to=21.9u
let left_on = left_on + (wl15_max gt 0.1*supply)
meas tran pre_min min v(xmacro.pre_n) from=20.5u to=21.9u
meas tran boost_max max v(xmacro.boost) from=20.5u to=21.9u
let left_on = left_on + (pre_min lt 0.9*supply) + (boost_max gt 0.1*supply)

* The first read after the ramp must return 55
let read_errors = 0
meas tran q0_read find v(q0) at=27.99u
let read_errors = read_errors + (q0_read lt supply/2)
meas tran q1_read find v(q1) at=27.99u
let read_errors = read_errors + (q1_read gt supply/2)
meas tran q2_read find v(q2) at=27.99u
let read_errors = read_errors + (q2_read lt supply/2)
meas tran q3_read find v(q3) at=27.99u
let read_errors = read_errors + (q3_read gt supply/2)
meas tran q4_read find v(q4) at=27.99u
let read_errors = read_errors + (q4_read lt supply/2)
meas tran q5_read find v(q5) at=27.99u
let read_errors = read_errors + (q5_read gt supply/2)
meas tran q6_read find v(q6) at=27.99u
let read_errors = read_errors + (q6_read lt supply/2)
meas tran q7_read find v(q7) at=27.99u
let read_errors = read_errors + (q7_read gt supply/2)
print left_on read_errors
.endc
.end
