* Doolim lone-cell read and low-clock hold
.include ../netlist/doolim_macro.inc

* Charge tolerance
* The default chgtol (1e-14 C) is far above the charge on a latch's stack node, so the
* step control lets a latch pass its metastable point inside one step and Newton
* diverges there. At 1e-16 the run goes through.
.options chgtol=1e-16

* Supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* Clock: high, low from 2 us for 1 ms, one more cycle
Vclkref clkref 0 pwl(0 1 2u 1 2.03u 0 1002u 0 1002.03u 1 1004u 1 1004.03u 0)
Bclk clkdrv 0 V = v(vdd)*v(clkref)
Rclk clkdrv clk 20k

* Read word 0 at the first falling edge and word 1 at the second
Vceref ceref 0 pwl(0 1 3u 1 3.03u 0 1003u 0 1003.03u 1)
Bce cedrv 0 V = v(vdd)*v(ceref)
Rce cedrv ce 20k
Va0ref a0ref 0 pwl(0 0 1003u 0 1003.03u 1)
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

* Row 0 holds 1 in the even columns and 0 in the odd ones, every other row the opposite
.include lone_state.inc

.control
save v(vdd) v(clk) v(xmacro.pre_n) v(xmacro.bl0) v(xmacro.blb0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xmacro.wl0) v(xmacro.wwl0)
+ v(xmacro.xarr.xcol0.xcell0_q) v(xmacro.xarr.xcol1.xcell0_q) v(xmacro.xarr.xcol2.xcell0_q) v(xmacro.xarr.xcol3.xcell0_q) v(xmacro.xarr.xcol4.xcell0_q) v(xmacro.xarr.xcol5.xcell0_q) v(xmacro.xarr.xcol6.xcell0_q) v(xmacro.xarr.xcol7.xcell0_q) v(xmacro.xarr.xcol8.xcell0_q) v(xmacro.xarr.xcol9.xcell0_q) v(xmacro.xarr.xcol10.xcell0_q) v(xmacro.xarr.xcol11.xcell0_q) v(xmacro.xarr.xcol12.xcell0_q) v(xmacro.xarr.xcol13.xcell0_q) v(xmacro.xarr.xcol14.xcell0_q) v(xmacro.xarr.xcol15.xcell0_q)
* The 10 ps step sets a small first time step for the start from uic.
tran 0.01n 1006u 0 1u uic

* Word 0 must read FF and word 1 00
meas tran supply find v(vdd) at=1u
let half = supply/2
let read_errors = 0
let hold_errors = 0
meas tran q0_word0 find v(q0) at=100u
meas tran q0_word1 find v(q0) at=1005.9u
let read_errors = read_errors + (q0_word0 lt half)
let hold_errors = hold_errors + (q0_word1 gt half)
meas tran q1_word0 find v(q1) at=100u
meas tran q1_word1 find v(q1) at=1005.9u
let read_errors = read_errors + (q1_word0 lt half)
let hold_errors = hold_errors + (q1_word1 gt half)
meas tran q2_word0 find v(q2) at=100u
meas tran q2_word1 find v(q2) at=1005.9u
let read_errors = read_errors + (q2_word0 lt half)
let hold_errors = hold_errors + (q2_word1 gt half)
meas tran q3_word0 find v(q3) at=100u
meas tran q3_word1 find v(q3) at=1005.9u
let read_errors = read_errors + (q3_word0 lt half)
let hold_errors = hold_errors + (q3_word1 gt half)
meas tran q4_word0 find v(q4) at=100u
meas tran q4_word1 find v(q4) at=1005.9u
let read_errors = read_errors + (q4_word0 lt half)
let hold_errors = hold_errors + (q4_word1 gt half)
meas tran q5_word0 find v(q5) at=100u
meas tran q5_word1 find v(q5) at=1005.9u
let read_errors = read_errors + (q5_word0 lt half)
let hold_errors = hold_errors + (q5_word1 gt half)
meas tran q6_word0 find v(q6) at=100u
meas tran q6_word1 find v(q6) at=1005.9u
let read_errors = read_errors + (q6_word0 lt half)
let hold_errors = hold_errors + (q6_word1 gt half)
meas tran q7_word0 find v(q7) at=100u
meas tran q7_word1 find v(q7) at=1005.9u
let read_errors = read_errors + (q7_word0 lt half)
let hold_errors = hold_errors + (q7_word1 gt half)

* Row 0 must keep its data through the read and 1 ms of low clock
meas tran read_cell0 find v(xmacro.xarr.xcol0.xcell0_q) at=100u
meas tran low_cell0 find v(xmacro.xarr.xcol0.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell0 gt half) ne 1)
let hold_errors = hold_errors + ((low_cell0 gt half) ne 1)
meas tran read_cell1 find v(xmacro.xarr.xcol1.xcell0_q) at=100u
meas tran low_cell1 find v(xmacro.xarr.xcol1.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell1 gt half) ne 0)
let hold_errors = hold_errors + ((low_cell1 gt half) ne 0)
meas tran read_cell2 find v(xmacro.xarr.xcol2.xcell0_q) at=100u
meas tran low_cell2 find v(xmacro.xarr.xcol2.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell2 gt half) ne 1)
let hold_errors = hold_errors + ((low_cell2 gt half) ne 1)
meas tran read_cell3 find v(xmacro.xarr.xcol3.xcell0_q) at=100u
meas tran low_cell3 find v(xmacro.xarr.xcol3.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell3 gt half) ne 0)
let hold_errors = hold_errors + ((low_cell3 gt half) ne 0)
meas tran read_cell4 find v(xmacro.xarr.xcol4.xcell0_q) at=100u
meas tran low_cell4 find v(xmacro.xarr.xcol4.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell4 gt half) ne 1)
let hold_errors = hold_errors + ((low_cell4 gt half) ne 1)
meas tran read_cell5 find v(xmacro.xarr.xcol5.xcell0_q) at=100u
meas tran low_cell5 find v(xmacro.xarr.xcol5.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell5 gt half) ne 0)
let hold_errors = hold_errors + ((low_cell5 gt half) ne 0)
meas tran read_cell6 find v(xmacro.xarr.xcol6.xcell0_q) at=100u
meas tran low_cell6 find v(xmacro.xarr.xcol6.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell6 gt half) ne 1)
let hold_errors = hold_errors + ((low_cell6 gt half) ne 1)
meas tran read_cell7 find v(xmacro.xarr.xcol7.xcell0_q) at=100u
meas tran low_cell7 find v(xmacro.xarr.xcol7.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell7 gt half) ne 0)
let hold_errors = hold_errors + ((low_cell7 gt half) ne 0)
meas tran read_cell8 find v(xmacro.xarr.xcol8.xcell0_q) at=100u
meas tran low_cell8 find v(xmacro.xarr.xcol8.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell8 gt half) ne 1)
let hold_errors = hold_errors + ((low_cell8 gt half) ne 1)
meas tran read_cell9 find v(xmacro.xarr.xcol9.xcell0_q) at=100u
meas tran low_cell9 find v(xmacro.xarr.xcol9.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell9 gt half) ne 0)
let hold_errors = hold_errors + ((low_cell9 gt half) ne 0)
meas tran read_cell10 find v(xmacro.xarr.xcol10.xcell0_q) at=100u
meas tran low_cell10 find v(xmacro.xarr.xcol10.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell10 gt half) ne 1)
let hold_errors = hold_errors + ((low_cell10 gt half) ne 1)
meas tran read_cell11 find v(xmacro.xarr.xcol11.xcell0_q) at=100u
meas tran low_cell11 find v(xmacro.xarr.xcol11.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell11 gt half) ne 0)
let hold_errors = hold_errors + ((low_cell11 gt half) ne 0)
meas tran read_cell12 find v(xmacro.xarr.xcol12.xcell0_q) at=100u
meas tran low_cell12 find v(xmacro.xarr.xcol12.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell12 gt half) ne 1)
let hold_errors = hold_errors + ((low_cell12 gt half) ne 1)
meas tran read_cell13 find v(xmacro.xarr.xcol13.xcell0_q) at=100u
meas tran low_cell13 find v(xmacro.xarr.xcol13.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell13 gt half) ne 0)
let hold_errors = hold_errors + ((low_cell13 gt half) ne 0)
meas tran read_cell14 find v(xmacro.xarr.xcol14.xcell0_q) at=100u
meas tran low_cell14 find v(xmacro.xarr.xcol14.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell14 gt half) ne 1)
let hold_errors = hold_errors + ((low_cell14 gt half) ne 1)
meas tran read_cell15 find v(xmacro.xarr.xcol15.xcell0_q) at=100u
meas tran low_cell15 find v(xmacro.xarr.xcol15.xcell0_q) at=1001u
let read_errors = read_errors + ((read_cell15 gt half) ne 0)
let hold_errors = hold_errors + ((low_cell15 gt half) ne 0)
meas tran wwl_rest min v(xmacro.wwl0) from=100u to=1001u
meas tran wl_rest max v(xmacro.wl0) from=100u to=1001u
print read_errors hold_errors
set wr_singlescale
set wr_vecnames
wrdata lone_waves.txt v(clk) v(xmacro.pre_n) v(xmacro.wl0) v(xmacro.wwl0) v(xmacro.bl0) v(xmacro.blb0) v(q0) v(xmacro.xarr.xcol0.xcell0_q) v(xmacro.xarr.xcol1.xcell0_q)
.endc
.end
