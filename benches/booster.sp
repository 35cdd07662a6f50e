* Doolim wordline booster testbench
.option method=gear reltol=1e-4

.include ../build/doolim_inv.spice
.include ../build/doolim_nand2.spice
.include ../build/doolim_nor2.spice
.include ../build/doolim_rowdrv.spice
.include ../build/doolim_boost_switch.spice
.include ../build/doolim_boost_unit.spice
.include ../netlist/doolim_booster.sp

* drive the supply
Vdd vdd 0 {vdd}

* step the code every 2 us slot and boost each slot for 1 us
Vboost boost_src 0 pulse(0 {vdd} 0.5u 20n 20n 0.98u 2u)
Vcode0 code0_src 0 pulse(0 {vdd} 2u 20n 20n 1.98u 4u)
Vcode1 code1_src 0 pulse(0 {vdd} 4u 20n 20n 3.98u 8u)
Vcode2 code2_src 0 pulse(0 {vdd} 8u 20n 20n 7.98u 16u)

* buffer the sources through logic gates
Xboost_a boost_src boost_b vdd 0 doolim_inv
Xboost_b boost_b boost vdd 0 doolim_inv
Xcode0_a code0_src code0_b vdd 0 doolim_inv
Xcode0_b code0_b code0 vdd 0 doolim_inv
Xcode1_a code1_src code1_b vdd 0 doolim_inv
Xcode1_b code1_b code1 vdd 0 doolim_inv
Xcode2_a code2_src code2_b vdd 0 doolim_inv
Xcode2_b code2_b code2 vdd 0 doolim_inv

* boost the rail
Xbooster boost code0 code1 code2 vboost vdd 0 doolim_booster

* load the rail with 16 row drivers, row 0 selected in the write phase
* (23 fF a wordline: 16 bitcell gates and the wire)
Xrow0 vdd vdd vdd 0 wl0 wwl0 vboost 0 doolim_rowdrv
Cwl0 wl0 0 23f
Cwwl0 wwl0 0 23f
Xrow1 0 vdd vdd 0 wl1 wwl1 vboost 0 doolim_rowdrv
Cwl1 wl1 0 23f
Cwwl1 wwl1 0 23f
Xrow2 0 vdd vdd 0 wl2 wwl2 vboost 0 doolim_rowdrv
Cwl2 wl2 0 23f
Cwwl2 wwl2 0 23f
Xrow3 0 vdd vdd 0 wl3 wwl3 vboost 0 doolim_rowdrv
Cwl3 wl3 0 23f
Cwwl3 wwl3 0 23f
Xrow4 0 vdd vdd 0 wl4 wwl4 vboost 0 doolim_rowdrv
Cwl4 wl4 0 23f
Cwwl4 wwl4 0 23f
Xrow5 0 vdd vdd 0 wl5 wwl5 vboost 0 doolim_rowdrv
Cwl5 wl5 0 23f
Cwwl5 wwl5 0 23f
Xrow6 0 vdd vdd 0 wl6 wwl6 vboost 0 doolim_rowdrv
Cwl6 wl6 0 23f
Cwwl6 wwl6 0 23f
Xrow7 0 vdd vdd 0 wl7 wwl7 vboost 0 doolim_rowdrv
Cwl7 wl7 0 23f
Cwwl7 wwl7 0 23f
Xrow8 0 vdd vdd 0 wl8 wwl8 vboost 0 doolim_rowdrv
Cwl8 wl8 0 23f
Cwwl8 wwl8 0 23f
Xrow9 0 vdd vdd 0 wl9 wwl9 vboost 0 doolim_rowdrv
Cwl9 wl9 0 23f
Cwwl9 wwl9 0 23f
Xrow10 0 vdd vdd 0 wl10 wwl10 vboost 0 doolim_rowdrv
Cwl10 wl10 0 23f
Cwwl10 wwl10 0 23f
Xrow11 0 vdd vdd 0 wl11 wwl11 vboost 0 doolim_rowdrv
Cwl11 wl11 0 23f
Cwwl11 wwl11 0 23f
Xrow12 0 vdd vdd 0 wl12 wwl12 vboost 0 doolim_rowdrv
Cwl12 wl12 0 23f
Cwwl12 wwl12 0 23f
Xrow13 0 vdd vdd 0 wl13 wwl13 vboost 0 doolim_rowdrv
Cwl13 wl13 0 23f
Cwwl13 wwl13 0 23f
Xrow14 0 vdd vdd 0 wl14 wwl14 vboost 0 doolim_rowdrv
Cwl14 wl14 0 23f
Cwwl14 wwl14 0 23f
Xrow15 0 vdd vdd 0 wl15 wwl15 vboost 0 doolim_rowdrv
Cwl15 wl15 0 23f
Cwwl15 wwl15 0 23f

* add the rail wire
Cwire vboost 0 20f

* track the rail's distance from VDD
Bdev dev 0 V=abs(V(vboost)-V(vdd))

.save v(vboost) v(boost) v(dev)
.tran 1n 16.4u

* measure step and droop for each code
.meas tran peak0 max v(vboost) from=0.5u to=1.5u
.meas tran end0 find v(vboost) at=1.5u
.meas tran step_mv_code0 param='(peak0 - vdd)*1e3'
.meas tran droop_mv_code0 param='(peak0 - end0)*1e3'
.meas tran peak1 max v(vboost) from=2.5u to=3.5u
.meas tran end1 find v(vboost) at=3.5u
.meas tran step_mv_code1 param='(peak1 - vdd)*1e3'
.meas tran droop_mv_code1 param='(peak1 - end1)*1e3'
.meas tran peak2 max v(vboost) from=4.5u to=5.5u
.meas tran end2 find v(vboost) at=5.5u
.meas tran step_mv_code2 param='(peak2 - vdd)*1e3'
.meas tran droop_mv_code2 param='(peak2 - end2)*1e3'
.meas tran peak3 max v(vboost) from=6.5u to=7.5u
.meas tran end3 find v(vboost) at=7.5u
.meas tran step_mv_code3 param='(peak3 - vdd)*1e3'
.meas tran droop_mv_code3 param='(peak3 - end3)*1e3'
.meas tran peak4 max v(vboost) from=8.5u to=9.5u
.meas tran end4 find v(vboost) at=9.5u
.meas tran step_mv_code4 param='(peak4 - vdd)*1e3'
.meas tran droop_mv_code4 param='(peak4 - end4)*1e3'
.meas tran peak5 max v(vboost) from=10.5u to=11.5u
.meas tran end5 find v(vboost) at=11.5u
.meas tran step_mv_code5 param='(peak5 - vdd)*1e3'
.meas tran droop_mv_code5 param='(peak5 - end5)*1e3'
.meas tran peak6 max v(vboost) from=12.5u to=13.5u
.meas tran end6 find v(vboost) at=13.5u
.meas tran step_mv_code6 param='(peak6 - vdd)*1e3'
.meas tran droop_mv_code6 param='(peak6 - end6)*1e3'
.meas tran peak7 max v(vboost) from=14.5u to=15.5u
.meas tran end7 find v(vboost) at=15.5u
.meas tran step_mv_code7 param='(peak7 - vdd)*1e3'
.meas tran droop_mv_code7 param='(peak7 - end7)*1e3'

* measure recovery after the last pulse
.meas tran boost_fall when v(boost)='vdd/2' fall=last
.meas tran back when v(dev)=5m fall=last from=15.5u
.meas tran recover_us param='(back - boost_fall)*1e6'

.end
