* Doolim read access: two reads, the second timed
.include ../netlist/doolim_macro.inc

* Charge tolerance
* As in the lone bench: at the default chgtol the step control cannot see a latch's
* stack node, and Newton diverges where a latch passes its metastable point.
.options chgtol=1e-16

* Supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* Clock: high, low from 2 us to 4 us and from 6 us to 8 us
Vclkref clkref 0 pwl(0 1 2u 1 2.03u 0 4u 0 4.03u 1 6u 1 6.03u 0 8u 0 8.03u 1)
Bclk clkdrv 0 V = v(vdd)*v(clkref)
Rclk clkdrv clk 20k

* Read word 1 (00) at the first falling edge and word 0 (FF) at the second
* The timed read is the second, so every block starts it from a real access and not
* from the uic start.
Bce cedrv 0 V = v(vdd)
Rce cedrv ce 20k
Va0ref a0ref 0 pwl(0 1 5u 1 5.03u 0)
Ba0 a0drv 0 V = v(vdd)*v(a0ref)
Ra0 a0drv a0 20k

Xmacro clk ce 0 a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 vdda vdd 0 doolim_analog
Cq0 q0 0 3f
Cq1 q1 0 3f
Cq2 q2 0 3f
Cq3 q3 0 3f
Cq4 q4 0 3f
Cq5 q5 0 3f
Cq6 q6 0 3f
Cq7 q7 0 3f

* Row 0 of the lone bench: word 0 holds FF and word 1 holds 00
.include lone_state.inc

.control
save v(vdd) v(clk) v(xmacro.pre_n) v(xmacro.wl0) v(xmacro.sae0) v(xmacro.qlat) v(xmacro.bl0) v(xmacro.blb0)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* The 10 ps step sets a small first time step for the start from uic.
tran 0.01n 8.2u 0 1u uic

* Time every bit from the falling edge to its last crossing of half the supply
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran edge when v(clk)=half fall=2
meas tran wl_at when v(xmacro.wl0)=half rise=1 from=edge
meas tran sae_at when v(xmacro.sae0)=half rise=1 from=edge
meas tran bl_at_sae find v(xmacro.bl0) at=sae_at
meas tran blb_at_sae find v(xmacro.blb0) at=sae_at
let wl_ns = (wl_at - edge)*1e9
let sae_ns = (sae_at - edge)*1e9
let swing_mv = (bl_at_sae - blb_at_sae)*1e3
let access_ns = 0
let read_errors = 0
meas tran q0_at when v(q0)=half cross=last from=edge
meas tran q0_first find v(q0) at=5.99u
meas tran q0_end find v(q0) at=7.99u
let access_ns = max(access_ns, (q0_at - edge)*1e9)
let read_errors = read_errors + (q0_first gt half) + (q0_end lt half)
meas tran q1_at when v(q1)=half cross=last from=edge
meas tran q1_first find v(q1) at=5.99u
meas tran q1_end find v(q1) at=7.99u
let access_ns = max(access_ns, (q1_at - edge)*1e9)
let read_errors = read_errors + (q1_first gt half) + (q1_end lt half)
meas tran q2_at when v(q2)=half cross=last from=edge
meas tran q2_first find v(q2) at=5.99u
meas tran q2_end find v(q2) at=7.99u
let access_ns = max(access_ns, (q2_at - edge)*1e9)
let read_errors = read_errors + (q2_first gt half) + (q2_end lt half)
meas tran q3_at when v(q3)=half cross=last from=edge
meas tran q3_first find v(q3) at=5.99u
meas tran q3_end find v(q3) at=7.99u
let access_ns = max(access_ns, (q3_at - edge)*1e9)
let read_errors = read_errors + (q3_first gt half) + (q3_end lt half)
meas tran q4_at when v(q4)=half cross=last from=edge
meas tran q4_first find v(q4) at=5.99u
meas tran q4_end find v(q4) at=7.99u
let access_ns = max(access_ns, (q4_at - edge)*1e9)
let read_errors = read_errors + (q4_first gt half) + (q4_end lt half)
meas tran q5_at when v(q5)=half cross=last from=edge
meas tran q5_first find v(q5) at=5.99u
meas tran q5_end find v(q5) at=7.99u
let access_ns = max(access_ns, (q5_at - edge)*1e9)
let read_errors = read_errors + (q5_first gt half) + (q5_end lt half)
meas tran q6_at when v(q6)=half cross=last from=edge
meas tran q6_first find v(q6) at=5.99u
meas tran q6_end find v(q6) at=7.99u
let access_ns = max(access_ns, (q6_at - edge)*1e9)
let read_errors = read_errors + (q6_first gt half) + (q6_end lt half)
meas tran q7_at when v(q7)=half cross=last from=edge
meas tran q7_first find v(q7) at=5.99u
meas tran q7_end find v(q7) at=7.99u
let access_ns = max(access_ns, (q7_at - edge)*1e9)
let read_errors = read_errors + (q7_first gt half) + (q7_end lt half)
print access_ns read_errors wl_ns sae_ns swing_mv
set wr_singlescale
set wr_vecnames
wrdata access_waves.txt v(clk) v(xmacro.pre_n) v(xmacro.wl0) v(xmacro.sae0) v(xmacro.qlat) v(xmacro.bl0) v(xmacro.blb0) v(q0)
.endc
.end
