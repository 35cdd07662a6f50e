* Doolim active power testbench

* The calibration logic as kit standard cells and the whole macro on one supply,
* with a seeded user stimulus in d_cosim: calibration, the words that the window reads
* written, then 32 cycles with accesses on half of them.
.include ../netlist/doolim_macro.inc
.include ../build/doolim_cal_cells.spice

* Simulator options
* ngspice cuts trtol to 1 where XSPICE devices are present. xtrtol sets 3, which saves
* about a third of the run time. At 7 most corners stopped with NaN within a few cycles.
.options trtol=3 klu

* Supplies, at their full value from the start
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
.include macro_powerup.inc

* Clock, 250 kHz, high first; reset low for two cycles
Vclkref clkref 0 pulse(1 0 2u 30n 30n 1.97u 4u)
Bclk clkdrv 0 V = v(vdd)*v(clkref)
Rclk clkdrv clk 20k
Vrstref rstref 0 pwl(0 0 9u 0 9.03u 1)
Brst rstdrv 0 V = v(vdd)*v(rstref)
Rrst rstdrv rst_n 20k

* User stimulus
ain [clk ready q7 q6 q5 q4 q3 q2 q1 q0] [dclk dready dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] tostim
astim [dclk dready dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [ddone dce dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dwindow] stimulus
aout [ddone dce dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dwindow]
+ [done ce we a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 window] fromstim
* One threshold at half the supply. A band between two thresholds gives X on a slow
* edge, and Verilog counts 0 to X and X to 1 as two rising edges of the clock.
.model tostim adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20n fall_delay=20n)
.model fromstim dac_bridge(out_low=0 out_high={vdd} t_rise=30n t_fall=30n)
* Icarus runs in whole nanoseconds. With the default output delay of 1 ns that rounding
* makes d_cosim cut back an accepted step, and a rejected retry then moves ngspice
* behind the logic ("time reversal"). 20 ns, about a gate delay at 0.5 V, avoids it.
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/power_stim.vvp"] delay=20n

* Calibration logic, with CAL_REQ, FORCE and FORCE_CODE tied low
Xcal clk rst_n ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 core_ce core_we core_a0 core_a1 core_a2 core_a3 core_a4
+ core_d0 core_d1 core_d2 core_d3 core_d4 core_d5 core_d6 core_d7 ready cal_fail code0 code1 code2 vdd 0 doolim_cal_cells

* Macro
Xmacro clk core_ce core_we core_a0 core_a1 core_a2 core_a3 core_a4
+ core_d0 core_d1 core_d2 core_d3 core_d4 core_d5 core_d6 core_d7 code0 code1 code2
+ q0 q1 q2 q3 q4 q5 q6 q7 vdda vdd 0 doolim_analog

.control
save v(clk) v(done) v(ready) v(cal_fail) v(window) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdd) i(vdda)

* Run until the stimulus is done, at most 80 cycles: reset, eight codes of
* calibration, eight fill writes, the window and its tail
set xtrtol=3
stop when v(done) > 0.2
tran 50n 320u 0 50n uic

* Write the record for the measurement script
let i_vdd = -i(vdd)
let i_vdda = -i(vdda)
set wr_singlescale
set wr_vecnames
wrdata power_waves.txt clk ready cal_fail window ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 i_vdd i_vdda
.endc
.end
