* Calibration logic through d_cosim

.param vdd=0.5
.include @CASES@/logic_guard_word.cir

vclk clk 0 pulse(0 {vdd} 2u 20n 20n 1.98u 4u)
vrst rst_n 0 pwl(0 0 9u 0 9.02u {vdd})

* One threshold, so a slow edge never passes through X
.model logic_a2d adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20n fall_delay=20n)
.model logic_d2a dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)
.model logic_dut d_cosim simulation="ivlng" sim_args=["@VVP@"]

* Logic with its checkerboard stimulus
ain [clk rst_n q7 q6 q5 q4 q3 q2 q1 q0] [dclk drst dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] logic_a2d
adut [dclk drst dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [ddone dce dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dc2 dc1 dc0 dready dfail] logic_dut
aout [ddone dce dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dc2 dc1 dc0 dready dfail]
+ [done ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 c2 c1 c0 ready fail] logic_d2a

xguard clk ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 c2 c1 c0 q7 q6 q5 q4 q3 q2 q1 q0
+ logic_guard_word vdd={vdd}

.control
tran 0.5u 80u
set wr_singlescale
set wr_vecnames
wrdata logic_macro_cosim.txt v(ce) v(we) v(a4) v(a3) v(a2) v(a1) v(a0) v(d7) v(d0)
+ v(c2) v(c1) v(c0) v(ready) v(fail)
.endc
.end
