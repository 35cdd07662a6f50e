* Guard word stand-in for the macro

.subckt logic_guard_word clk ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 c2 c1 c0
+ q7 q6 q5 q4 q3 q2 q1 q0 vdd=0.5

* One threshold, so a slow edge never passes through X
.model guard_a2d adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20n fall_delay=20n)
.model guard_d2a dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)
.model guard_inv d_inverter(rise_delay=1n fall_delay=1n)
.model guard_and d_and(rise_delay=1n fall_delay=1n)
.model guard_or d_or(rise_delay=1n fall_delay=1n)
.model guard_ff d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n)

* Convert the request
abridge [clk ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 c2 c1 c0]
+ [dclk dce dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dc2 dc1 dc0] guard_a2d

* Gate the low half for writes and reads of word 31
* Only word 31 is stored. The logic changes its outputs after the rising
* edge, while the inverted clock is already low, so the gated clocks do not
* glitch.
aclk dclk dclkn guard_inv
awe dwe dwen guard_inv
aselect [dce da4 da3 da2 da1 da0] dselect guard_and
awrite [dclkn dselect dwe] dwrite guard_and
aread [dclkn dselect dwen] dread guard_and

* Keep bit 0 on writes below code 2, so calibration locks code 3
apass [dc2 dc1] dpass guard_or
aweak [dwrite dpass] dwrite0 guard_and

* Store the word
aw7 dd7 dwrite null null dw7 null guard_ff
aw6 dd6 dwrite null null dw6 null guard_ff
aw5 dd5 dwrite null null dw5 null guard_ff
aw4 dd4 dwrite null null dw4 null guard_ff
aw3 dd3 dwrite null null dw3 null guard_ff
aw2 dd2 dwrite null null dw2 null guard_ff
aw1 dd1 dwrite null null dw1 null guard_ff
aw0 dd0 dwrite0 null null dw0 null guard_ff

* Hold read data until the next read
ar7 dw7 dread null null dq7 null guard_ff
ar6 dw6 dread null null dq6 null guard_ff
ar5 dw5 dread null null dq5 null guard_ff
ar4 dw4 dread null null dq4 null guard_ff
ar3 dw3 dread null null dq3 null guard_ff
ar2 dw2 dread null null dq2 null guard_ff
ar1 dw1 dread null null dq1 null guard_ff
ar0 dw0 dread null null dq0 null guard_ff
aq [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] [q7 q6 q5 q4 q3 q2 q1 q0] guard_d2a

.ends logic_guard_word
