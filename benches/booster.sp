* Doolim wordline booster testbench
.option method=gear reltol=1e-4

.include ../build/doolim_bitcell.spice
.include ../build/doolim_inv.spice
.include ../build/doolim_nand2.spice
.include ../build/doolim_nor2.spice
.include ../build/doolim_drv.spice
.include ../build/doolim_rowdrv.spice
.include ../build/doolim_rowrail.spice
.include ../build/doolim_boost_switch.spice
.include ../build/doolim_boost_unit.spice
.include ../netlist/doolim_decoder.sp
.include ../netlist/doolim_booster.sp

* Supplies, one each so that decoder and booster currents read apart
Vdd vdd 0 {vdd}
Vdec vdec 0 {vdd}
Vbst vbst 0 {vdd}
Vdda vdda 0 {vdd}

* Select row 15 for the whole run
Xa1 vdd a1_b vdd 0 doolim_inv
Xa1b a1_b a1 vdd 0 doolim_inv
Xa2 vdd a2_b vdd 0 doolim_inv
Xa2b a2_b a2 vdd 0 doolim_inv
Xa3 vdd a3_b vdd 0 doolim_inv
Xa3b a3_b a3 vdd 0 doolim_inv
Xa4 vdd a4_b vdd 0 doolim_inv
Xa4b a4_b a4 vdd 0 doolim_inv

* One write access in each 2.5 us slot from 2 us on: ACC, WLEN 50 ns later, WRPH_N low
* from 0.4 us for 1.03 us, then WLEN and WRPH_N end together and ACC 50 ns later.
Vacc acc_src 0 pulse(0 {vdd} 2u 20n 20n 1.63u 2.5u)
Vwlen wlen_src 0 pulse(0 {vdd} 2.05u 20n 20n 1.38u 2.5u)
Vwrph wrph_src 0 pulse({vdd} 0 2.4u 20n 20n 1.03u 2.5u)

* Step the code between slots: codes 0 to 7 in slots 0 to 7, then code 7 with the guard in slot 8
Vcode0 code0_src 0 pwl(0 0 4.2u 0 4.22u {vdd} 6.7u {vdd} 6.72u 0 9.2u 0 9.22u {vdd} 11.7u {vdd} 11.72u 0
+ 14.2u 0 14.22u {vdd} 16.7u {vdd} 16.72u 0 19.2u 0 19.22u {vdd})
Vcode1 code1_src 0 pwl(0 0 6.7u 0 6.72u {vdd} 11.7u {vdd} 11.72u 0 16.7u 0 16.72u {vdd})
Vcode2 code2_src 0 pwl(0 0 11.7u 0 11.72u {vdd})
Vguard guard_src 0 pwl(0 0 21.7u 0 21.72u {vdd})

* Drive the timing signals as doolim_timing does, through an inverter and a doolim_drv
Xacc_a acc_src acc_b vdd 0 doolim_inv
Xacc_b acc_b acc vdd 0 doolim_drv
Xwlen_a wlen_src wlen_b vdd 0 doolim_inv
Xwlen_b wlen_b wlen vdd 0 doolim_drv
Xwrph_a wrph_src wrph_b vdd 0 doolim_inv
Xwrph_b wrph_b wrph_n vdd 0 doolim_drv

* Raise BOOST in the write phase once the replica WWL is up, as doolim_timing does.
* A fixed delay let the switch open while a slow WWL was still drawing on the rail.
Xrww1 rwwl rwwl_l vdd 0 doolim_inv
Xrww2 rwwl_l rwwl_h vdd 0 doolim_inv
Xbs1 wrph_b rwwl_h boost_a vdd 0 doolim_nand2
Xbs2 boost_a boost vdd 0 doolim_inv

* Buffer the code and the guard through two inverters each
Xcode0_a code0_src code0_b vdd 0 doolim_inv
Xcode0_b code0_b code0 vdd 0 doolim_inv
Xcode1_a code1_src code1_b vdd 0 doolim_inv
Xcode1_b code1_b code1 vdd 0 doolim_inv
Xcode2_a code2_src code2_b vdd 0 doolim_inv
Xcode2_b code2_b code2 vdd 0 doolim_inv
Xguard_a guard_src guard_b vdd 0 doolim_inv
Xguard_b guard_b guard vdd 0 doolim_inv

* Booster, with an ammeter between its rail and the row drivers
Xbooster boost guard code0 code1 code2 vboost vbst 0 doolim_booster
Vrail vboost vrail 0

* Decoder and its 16 rows
Xdec a1 a2 a3 a4 acc wlen wrph_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vrail vdec 0 doolim_decoder

* Replica row of doolim_timing, always selected and on the rail itself
Xreplica vdec acc wlen wrph_n rwl rwwl vrail 0 doolim_rowdrv
Crwl rwl 0 15f
Crwwl rwwl 0 18f

* Load the selected row with its 16 cells, each on its own bitline pair with the column's wire.
* The idle rows stay static, so they carry only their wordline wire. With the whole array on
* shared bitlines, ngspice stops with NaN at the first access at fast_hot.
Xcell0 bl0 blb0 wl15 wwl15 vdda 0 doolim_bitcell
Xcell1 bl1 blb1 wl15 wwl15 vdda 0 doolim_bitcell
Xcell2 bl2 blb2 wl15 wwl15 vdda 0 doolim_bitcell
Xcell3 bl3 blb3 wl15 wwl15 vdda 0 doolim_bitcell
Xcell4 bl4 blb4 wl15 wwl15 vdda 0 doolim_bitcell
Xcell5 bl5 blb5 wl15 wwl15 vdda 0 doolim_bitcell
Xcell6 bl6 blb6 wl15 wwl15 vdda 0 doolim_bitcell
Xcell7 bl7 blb7 wl15 wwl15 vdda 0 doolim_bitcell
Xcell8 bl8 blb8 wl15 wwl15 vdda 0 doolim_bitcell
Xcell9 bl9 blb9 wl15 wwl15 vdda 0 doolim_bitcell
Xcell10 bl10 blb10 wl15 wwl15 vdda 0 doolim_bitcell
Xcell11 bl11 blb11 wl15 wwl15 vdda 0 doolim_bitcell
Xcell12 bl12 blb12 wl15 wwl15 vdda 0 doolim_bitcell
Xcell13 bl13 blb13 wl15 wwl15 vdda 0 doolim_bitcell
Xcell14 bl14 blb14 wl15 wwl15 vdda 0 doolim_bitcell
Xcell15 bl15 blb15 wl15 wwl15 vdda 0 doolim_bitcell

Cbl0 bl0 0 10f
Cblb0 blb0 0 10f
Cbl1 bl1 0 10f
Cblb1 blb1 0 10f
Cbl2 bl2 0 10f
Cblb2 blb2 0 10f
Cbl3 bl3 0 10f
Cblb3 blb3 0 10f
Cbl4 bl4 0 10f
Cblb4 blb4 0 10f
Cbl5 bl5 0 10f
Cblb5 blb5 0 10f
Cbl6 bl6 0 10f
Cblb6 blb6 0 10f
Cbl7 bl7 0 10f
Cblb7 blb7 0 10f
Cbl8 bl8 0 10f
Cblb8 blb8 0 10f
Cbl9 bl9 0 10f
Cblb9 blb9 0 10f
Cbl10 bl10 0 10f
Cblb10 blb10 0 10f
Cbl11 bl11 0 10f
Cblb11 blb11 0 10f
Cbl12 bl12 0 10f
Cblb12 blb12 0 10f
Cbl13 bl13 0 10f
Cblb13 blb13 0 10f
Cbl14 bl14 0 10f
Cblb14 blb14 0 10f
Cbl15 bl15 0 10f
Cblb15 blb15 0 10f

* Wordline wire, as in doolim_array
Cwl0 wl0 0 9.6f
Cwwl0 wwl0 0 9.6f
Cwl1 wl1 0 9.6f
Cwwl1 wwl1 0 9.6f
Cwl2 wl2 0 9.6f
Cwwl2 wwl2 0 9.6f
Cwl3 wl3 0 9.6f
Cwwl3 wwl3 0 9.6f
Cwl4 wl4 0 9.6f
Cwwl4 wwl4 0 9.6f
Cwl5 wl5 0 9.6f
Cwwl5 wwl5 0 9.6f
Cwl6 wl6 0 9.6f
Cwwl6 wwl6 0 9.6f
Cwl7 wl7 0 9.6f
Cwwl7 wwl7 0 9.6f
Cwl8 wl8 0 9.6f
Cwwl8 wwl8 0 9.6f
Cwl9 wl9 0 9.6f
Cwwl9 wwl9 0 9.6f
Cwl10 wl10 0 9.6f
Cwwl10 wwl10 0 9.6f
Cwl11 wl11 0 9.6f
Cwwl11 wwl11 0 9.6f
Cwl12 wl12 0 9.6f
Cwwl12 wwl12 0 9.6f
Cwl13 wl13 0 9.6f
Cwwl13 wwl13 0 9.6f
Cwl14 wl14 0 9.6f
Cwwl14 wwl14 0 9.6f
Cwl15 wl15 0 9.6f
Cwwl15 wwl15 0 9.6f

.control
save v(vdd) v(vboost) v(boost) v(acc) v(wlen) v(wl15) v(wwl15) v(wl14) v(wwl14) i(vdec) i(vrail) i(vbst)

* Cap the step at 5 ns: with 10 ns steps into a kick, ngspice stops with NaN at slow_cold.
tran 2n 24.5u 0 5n

* Read the supply back, since a parameter is no vector
meas tran vdd find v(vdd) at=1u

* Standby leakage of the decoder with its rows, and of the booster alone
meas tran decoder_vdd avg i(vdec) from=1u to=1.9u
meas tran decoder_rail avg i(vrail) from=1u to=1.9u
meas tran booster_vdd avg i(vbst) from=1u to=1.9u
let standby_decoder_na = (decoder_rail - decoder_vdd) * 1e9
let standby_booster_na = -(booster_vdd + decoder_rail) * 1e9
echo "standby_decoder_na = $&standby_decoder_na"
echo "standby_booster_na = $&standby_booster_na"

* Wordline speed in the first access
let half = vdd / 2
let wl_high = 0.9 * vdd
let wwl_low = 0.1 * vdd
meas tran t_acc when v(acc)=$&half rise=1
meas tran t_wwl when v(wwl15)=$&wwl_low fall=1
meas tran t_wlen when v(wlen)=$&half rise=1
meas tran t_wl when v(wl15)=$&wl_high rise=1
let acc_to_wwl_ns = (t_wwl - t_acc) * 1e9
let wlen_to_wl_ns = (t_wl - t_wlen) * 1e9
echo "acc_to_wwl_ns = $&acc_to_wwl_ns"
echo "wlen_to_wl_ns = $&wlen_to_wl_ns"

* Step and droop of the selected WWL for each slot, and the rail's own peak
let slot = 0
while slot < 9
  let start = 2.45u + 2.5u * slot
  let stop = start + 0.98u
  meas tran peak max v(wwl15) from=$&start to=$&stop
  meas tran last find v(wwl15) at=$&stop
  meas tran rail max v(vboost) from=$&start to=$&stop
  let step_mv = (peak - vdd) * 1e3
  let droop_mv = (peak - last) * 1e3
  let rail_mv = (rail - vdd) * 1e3
  if slot < 8
    echo "step_mv_code$&slot = $&step_mv"
    echo "droop_mv_code$&slot = $&droop_mv"
    echo "rail_mv_code$&slot = $&rail_mv"
  else
    echo "step_mv_code7_guard = $&step_mv"
    echo "droop_mv_code7_guard = $&droop_mv"
    echo "rail_mv_code7_guard = $&rail_mv"
  end
  let slot = slot + 1
end

* Idle row 14 during the last boost
meas tran idle_wwl max v(wwl14) from=22.45u to=23.43u
meas tran idle_wl max v(wl14) from=22.45u to=23.43u
let idle_wwl_mv = (idle_wwl - vdd) * 1e3
let idle_wl_mv = idle_wl * 1e3
echo "idle_wwl_mv = $&idle_wwl_mv"
echo "idle_wl_mv = $&idle_wl_mv"

* Recovery of the rail after the last boost
let dev = abs(v(vboost) - vdd)
meas tran boost_fall when v(boost)=$&half fall=last
meas tran back when dev=5m fall=last from=23.45u
let recover_us = (back - boost_fall) * 1e6
echo "recover_us = $&recover_us"
.endc

.end
