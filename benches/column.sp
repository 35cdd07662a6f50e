* Doolim bit column read testbench

* One column, drawn and extracted. Row 15 holds 1 and every other row holds 0.
* Row 15 is read first, against fifteen opposite cells, then row 14.

* Supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* Row drivers for the two rows that are read, as in doolim_rowdrv: WWL falls before WL rises
.subckt bench_driver in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bench_driver

* Access timing, in us: precharge ends, WL rises, SAE fires, the access ends
.param pre_end1=1.0 wl_up1=1.1 sae1=1.7 end1=2.3
.param pre_end2=4.0 wl_up2=4.1 sae2=4.7 end2=5.3
.param edge=30n

* Precharge, on until each access, through the driver impedance of the timing block
Vpre pre_drv 0 pwl(0 0 {pre_end1*1u} 0 {pre_end1*1u+edge} {vdd} {end1*1u+0.2u} {vdd} {end1*1u+0.2u+edge} 0
+ {pre_end2*1u} 0 {pre_end2*1u+edge} {vdd} {end2*1u+0.2u} {vdd} {end2*1u+0.2u+edge} 0)
Rpre pre_drv pre_n 20k

* Row 15 and row 14: driver inputs are the complements of WL and WWL
Vwl15 wl15_in 0 pwl(0 {vdd} {wl_up1*1u} {vdd} {wl_up1*1u+edge} 0 {end1*1u} 0 {end1*1u+edge} {vdd})
Vwwl15 wwl15_in 0 pwl(0 0 {pre_end1*1u} 0 {pre_end1*1u+edge} {vdd} {end1*1u+0.05u} {vdd} {end1*1u+0.05u+edge} 0)
Vwl14 wl14_in 0 pwl(0 {vdd} {wl_up2*1u} {vdd} {wl_up2*1u+edge} 0 {end2*1u} 0 {end2*1u+edge} {vdd})
Vwwl14 wwl14_in 0 pwl(0 0 {pre_end2*1u} 0 {pre_end2*1u+edge} {vdd} {end2*1u+0.05u} {vdd} {end2*1u+0.05u+edge} 0)
Rwl15 wl15_in wl15_gate 20k
Rwwl15 wwl15_in wwl15_gate 20k
Rwl14 wl14_in wl14_gate 20k
Rwwl14 wwl14_in wwl14_gate 20k
Xwl15 wl15_gate wl15 vdd 0 bench_driver
Xwwl15 wwl15_gate wwl15 vdd 0 bench_driver
Xwl14 wl14_gate wl14 vdd 0 bench_driver
Xwwl14 wwl14_gate wwl14 vdd 0 bench_driver

* Rows in standby: WL at 0, WWL at VDD, through their drivers' on resistance
Rwl0 wl0 0 10k
Rwl1 wl1 0 10k
Rwl2 wl2 0 10k
Rwl3 wl3 0 10k
Rwl4 wl4 0 10k
Rwl5 wl5 0 10k
Rwl6 wl6 0 10k
Rwl7 wl7 0 10k
Rwl8 wl8 0 10k
Rwl9 wl9 0 10k
Rwl10 wl10 0 10k
Rwl11 wl11 0 10k
Rwl12 wl12 0 10k
Rwl13 wl13 0 10k
Rwwl0 wwl0 vdd 10k
Rwwl1 wwl1 vdd 10k
Rwwl2 wwl2 vdd 10k
Rwwl3 wwl3 vdd 10k
Rwwl4 wwl4 vdd 10k
Rwwl5 wwl5 vdd 10k
Rwwl6 wwl6 vdd 10k
Rwwl7 wwl7 vdd 10k
Rwwl8 wwl8 vdd 10k
Rwwl9 wwl9 vdd 10k
Rwwl10 wwl10 vdd 10k
Rwwl11 wwl11 vdd 10k
Rwwl12 wwl12 vdd 10k
Rwwl13 wwl13 vdd 10k

* Sense enables from the timing block, through its driver impedance
Vsae sae_drv 0 pwl(0 0 {sae1*1u} 0 {sae1*1u+edge} {vdd} {end1*1u} {vdd} {end1*1u+edge} 0
+ {sae2*1u} 0 {sae2*1u+edge} {vdd} {end2*1u} {vdd} {end2*1u+edge} 0)
Vsaen saen_drv 0 pwl(0 {vdd} {sae1*1u} {vdd} {sae1*1u+edge} 0 {end1*1u} 0 {end1*1u+edge} {vdd}
+ {sae2*1u} {vdd} {sae2*1u+edge} 0 {end2*1u} 0 {end2*1u+edge} {vdd})
Rsae sae_drv sae 20k
Rsaen saen_drv sae_n 20k

Xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_n sae sae_n out outb vdda vdd 0 doolim_column

* Next stages: the write driver's output devices (off) on each bitline, and the
* column-select NAND input of doolim_io on OUT
XPwbl bl vdd vdd vdd sg13_lv_pmos w=0.9u l=0.25u ng=1
XNwbl bl 0 0 0 sg13_lv_nmos w=0.3u l=0.25u ng=1
XPwblb blb vdd vdd vdd sg13_lv_pmos w=0.9u l=0.25u ng=1
XNwblb blb 0 0 0 sg13_lv_nmos w=0.3u l=0.25u ng=1
XPsel sel_n out vdd vdd sg13_lv_pmos w=0.45u l=0.25u ng=1
XNsel sel_n out 0 0 sg13_lv_nmos w=0.3u l=0.25u ng=1

* Stored data
.ic v(bl)={vdd} v(blb)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
save v(vdd) v(bl) v(blb) v(sae) v(out) v(outb) v(wl15) v(wwl15) v(wl14) v(pre_n) v(xcol.xcell15.q) v(xcol.xcell14.q)
tran 5n 5.6u uic

* Swing at SAE, and the outputs 0.4 us after each SAE (times typed from the params above)
meas tran supply find v(vdd) at=0.5u
let half = supply / 2
meas tran sae_at1 when v(sae)=half rise=1
meas tran sae_at2 when v(sae)=half rise=2
let split = v(bl) - v(blb)
meas tran split1 find split at=sae_at1
meas tran split2 find split at=sae_at2
meas tran out1 find v(out) at=2.1u
meas tran outb1 find v(outb) at=2.1u
meas tran out2 find v(out) at=5.1u
meas tran outb2 find v(outb) at=5.1u
meas tran cell15 find v(xcol.xcell15.q) at=5.5u
meas tran cell14 find v(xcol.xcell14.q) at=5.5u

* A read is wrong if an output is wrong, the swing at SAE is under 100 mV, or the cell flipped
let wrong1 = (out1 lt half) + (outb1 gt half) + (split1 lt 0.1) + (cell15 lt half)
let wrong2 = (out2 gt half) + (outb2 lt half) + (-split2 lt 0.1) + (cell14 gt half)
let read_errors = (wrong1 gt 0) + (wrong2 gt 0)
let swing_mv = 1000 * split1
let swing14_mv = -1000 * split2
print read_errors swing_mv swing14_mv
.endc
.end
