* Synthesised calibration logic at 0.5 V, tt

.param vdd=0.5
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include @PDK_ROOT@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @BUILD@/doolim_cal_cells.spice
.include @CASES@/logic_guard_word.cir

vvdd VDD 0 {vdd}
vvss VSS 0 0
vclk clk 0 pulse(0 {vdd} 2u 20n 20n 1.98u 4u)
vrst rst_n 0 pwl(0 0 9u 0 9.02u {vdd})

* User and test inputs stay idle
xcal clk rst_n VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ q0 q1 q2 q3 q4 q5 q6 q7 ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ ready fail c0 c1 c2 VDD VSS doolim_cal_cells

xguard clk ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 c2 c1 c0 q7 q6 q5 q4 q3 q2 q1 q0
+ logic_guard_word vdd={vdd}

.control
tran 0.5u 64u
set wr_singlescale
set wr_vecnames
wrdata logic_cells_check.txt v(ready) v(fail) v(c2) v(c1) v(c0) v(ce) v(we) v(a4) v(a0) v(d7) v(d0) v(q0) v(q7)
.endc
.end
