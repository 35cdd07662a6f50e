* Doolim macro testbench

* The whole macro with the calibration logic in d_cosim: reset, calibration,
* then a checkerboard and its inverse on row 15 and column 15.
.include ../netlist/doolim_macro.inc

* Simulator options
* ngspice sets trtol to 1 where XSPICE devices are present, and xtrtol below restores it.
.options trtol=7 klu

* Supplies, at their full value from the start
* ngspice does not converge through a ramp of the whole array from 0 V, so the
* array starts in a seeded random power-up state instead.
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
.include macro_powerup.inc

* Clock, 250 kHz, high first; reset low for two cycles
* Both come through kit standard cells, so the macro sees the edges of real logic.
Vclkraw clkraw 0 pulse({vdd} 0 2u 1n 1n 1.999u 4u)
Xclkbuf clk clkraw vdd 0 sg13g2_buf_2
Vrstraw rstraw 0 pwl(0 0 9u 0 9.001u {vdd})
Xrstbuf rst_n rstraw vdd 0 sg13g2_buf_1

* Calibration logic and the pattern source
ain [clk rst_n q7 q6 q5 q4 q3 q2 q1 q0] [dclk drst dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] tolog
alog [dclk drst dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [ddone dce dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dc2 dc1 dc0 dready dfail] logic
aout [ddone dce dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dc2 dc1 dc0 dready dfail]
+ [done ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 code2 code1 code0 ready cal_fail] fromlog
* One threshold at half the supply. A band between two thresholds gives X on a slow
* edge, and Verilog counts 0 to X and X to 1 as two rising edges of the clock.
.model tolog adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20n fall_delay=20n)
.model fromlog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
* Icarus runs in whole nanoseconds. With the default output delay of 1 ns that rounding
* makes d_cosim cut back an accepted step, and a rejected retry then moves ngspice
* behind the logic ("time reversal"). 20 ns, about a gate delay at 0.5 V, avoids it.
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/macro_logic.vvp"] delay=20n

* Logic outputs into the macro through kit standard cells
Xbce cem ce vdd 0 sg13g2_buf_1
Xbwe wem we vdd 0 sg13g2_buf_1
Xba0 a0m a0 vdd 0 sg13g2_buf_1
Xba1 a1m a1 vdd 0 sg13g2_buf_1
Xba2 a2m a2 vdd 0 sg13g2_buf_1
Xba3 a3m a3 vdd 0 sg13g2_buf_1
Xba4 a4m a4 vdd 0 sg13g2_buf_1
Xbd0 d0m d0 vdd 0 sg13g2_buf_1
Xbd1 d1m d1 vdd 0 sg13g2_buf_1
Xbd2 d2m d2 vdd 0 sg13g2_buf_1
Xbd3 d3m d3 vdd 0 sg13g2_buf_1
Xbd4 d4m d4 vdd 0 sg13g2_buf_1
Xbd5 d5m d5 vdd 0 sg13g2_buf_1
Xbd6 d6m d6 vdd 0 sg13g2_buf_1
Xbd7 d7m d7 vdd 0 sg13g2_buf_1
Xbcode0 code0m code0 vdd 0 sg13g2_buf_1
Xbcode1 code1m code1 vdd 0 sg13g2_buf_1
Xbcode2 code2m code2 vdd 0 sg13g2_buf_1

* Macro, its outputs loaded by the logic's inputs
Xmacro clk cem wem a0m a1m a2m a3m a4m d0m d1m d2m d3m d4m d5m d6m d7m code0m code1m code2m
+ q0 q1 q2 q3 q4 q5 q6 q7 vdda vdd 0 doolim_analog
Cq0 q0 0 3f
Cq1 q1 0 3f
Cq2 q2 0 3f
Cq3 q3 0 3f
Cq4 q4 0 3f
Cq5 q5 0 3f
Cq6 q6 0 3f
Cq7 q7 0 3f

.control
save v(clk) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(done)
+ v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xmacro.sae0) v(xmacro.sae1)
+ v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3) v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7)
+ v(xmacro.bl8) v(xmacro.bl9) v(xmacro.bl10) v(xmacro.bl11) v(xmacro.bl12) v(xmacro.bl13) v(xmacro.bl14) v(xmacro.bl15)
+ v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3) v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7)
+ v(xmacro.blb8) v(xmacro.blb9) v(xmacro.blb10) v(xmacro.blb11) v(xmacro.blb12) v(xmacro.blb13) v(xmacro.blb14) v(xmacro.blb15)
+ v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7)
+ v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)

* Run until the pattern is done, at most 110 cycles. A failed calibration ends the run
* at once, because the measurement counts every bit wrong after CAL_FAIL.
set xtrtol=3
stop when v(done) > 0.2
stop when v(cal_fail) > 0.2
tran 50n 440u 0 50n uic

* Record the run's cost: CPU time, iterations and time points
rusage all

* Write the record for the measurement script
let sae0 = v(xmacro.sae0)
let sae1 = v(xmacro.sae1)
let bl0 = v(xmacro.bl0)
let bl1 = v(xmacro.bl1)
let bl2 = v(xmacro.bl2)
let bl3 = v(xmacro.bl3)
let bl4 = v(xmacro.bl4)
let bl5 = v(xmacro.bl5)
let bl6 = v(xmacro.bl6)
let bl7 = v(xmacro.bl7)
let bl8 = v(xmacro.bl8)
let bl9 = v(xmacro.bl9)
let bl10 = v(xmacro.bl10)
let bl11 = v(xmacro.bl11)
let bl12 = v(xmacro.bl12)
let bl13 = v(xmacro.bl13)
let bl14 = v(xmacro.bl14)
let bl15 = v(xmacro.bl15)
let blb0 = v(xmacro.blb0)
let blb1 = v(xmacro.blb1)
let blb2 = v(xmacro.blb2)
let blb3 = v(xmacro.blb3)
let blb4 = v(xmacro.blb4)
let blb5 = v(xmacro.blb5)
let blb6 = v(xmacro.blb6)
let blb7 = v(xmacro.blb7)
let blb8 = v(xmacro.blb8)
let blb9 = v(xmacro.blb9)
let blb10 = v(xmacro.blb10)
let blb11 = v(xmacro.blb11)
let blb12 = v(xmacro.blb12)
let blb13 = v(xmacro.blb13)
let blb14 = v(xmacro.blb14)
let blb15 = v(xmacro.blb15)
let wl0 = v(xmacro.wl0)
let wl1 = v(xmacro.wl1)
let wl2 = v(xmacro.wl2)
let wl3 = v(xmacro.wl3)
let wl4 = v(xmacro.wl4)
let wl5 = v(xmacro.wl5)
let wl6 = v(xmacro.wl6)
let wl7 = v(xmacro.wl7)
let wl8 = v(xmacro.wl8)
let wl9 = v(xmacro.wl9)
let wl10 = v(xmacro.wl10)
let wl11 = v(xmacro.wl11)
let wl12 = v(xmacro.wl12)
let wl13 = v(xmacro.wl13)
let wl14 = v(xmacro.wl14)
let wl15 = v(xmacro.wl15)
set wr_singlescale
set wr_vecnames
wrdata macro_waves.txt clk ready cal_fail code0 code1 code2 ce we a0 a1 a2 a3 a4
+ d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 sae0 sae1
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc
.end
