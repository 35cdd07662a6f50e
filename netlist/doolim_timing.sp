* Doolim timing

* Every access is a self-timed sequence started by the falling edge of CLK: a
* precharge pulse, WWL low then WL high, the replica bitline firing the sense
* amplifiers, then the output latch (read) or the write phase with the boost
* (write), and a done latch that ends the access by itself. The rising edge
* also ends an access that is still running.
.subckt doolim_timing CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7
+ PRE_N ACCW WLEN WRPH_N SAE0 SAE0_N SAE1 SAE1_N WDEN QLAT BOOST
+ AR0 AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 VDDA VDD VSS

* Falling-edge input registers
Xffce CE CLK CER VDD VSS doolim_dffn
Xffwe WE CLK WER VDD VSS doolim_dffn
Xffa0 A0 CLK AR0 VDD VSS doolim_dffn
Xffa1 A1 CLK AR1 VDD VSS doolim_dffn
Xffa2 A2 CLK AR2 VDD VSS doolim_dffn
Xffa3 A3 CLK AR3 VDD VSS doolim_dffn
Xffa4 A4 CLK AR4 VDD VSS doolim_dffn
Xffd0 D0 CLK DR0 VDD VSS doolim_dffn
Xffd1 D1 CLK DR1 VDD VSS doolim_dffn
Xffd2 D2 CLK DR2 VDD VSS doolim_dffn
Xffd3 D3 CLK DR3 VDD VSS doolim_dffn
Xffd4 D4 CLK DR4 VDD VSS doolim_dffn
Xffd5 D5 CLK DR5 VDD VSS doolim_dffn
Xffd6 D6 CLK DR6 VDD VSS doolim_dffn
Xffd7 D7 CLK DR7 VDD VSS doolim_dffn
Xwen WER WERN VDD VSS doolim_inv
Xa0n AR0 AR0N VDD VSS doolim_inv

* Precharge pulse from the falling edge
* The registers settle inside this pulse, so the access below never sees a stale CER.
Xclkb CLK CLKB VDD VSS doolim_inv
Xpd1 CLKB PD1 VDD VSS doolim_dly
Xpd2 PD1 PD2 VDD VSS doolim_dly
Xpd3 PD2 PD3 VDD VSS doolim_dly
Xpd4 PD3 CLKBD VDD VSS doolim_dly
Xpdn CLKBD CLKBDN VDD VSS doolim_inv
Xpre CLKB CLKBDN PREA VDD VSS doolim_nand2
Xpreb PREA PREB VDD VSS doolim_inv
Xpred PREB PRE_N VDD VSS doolim_drv

* Access, held until done or the rising edge
Xacc1 CLKB CLKBD CER ACC1 VDD VSS doolim_nand3
Xacc2 PRE_N DONEN ACC2 VDD VSS doolim_nand2
Xacc3 ACC1 ACC2 ACC3 VDD VSS doolim_nor2
Xacc4 ACC3 ACCN VDD VSS doolim_inv
Xacc5 ACCN ACC VDD VSS doolim_inv

* WWL falls before WL rises, and WL falls before WWL rises
Xwd1 ACC ACCDN VDD VSS doolim_dly
Xwd2 ACCN ACCDN WLA VDD VSS doolim_nor2
Xwd3 WLA WLB VDD VSS doolim_inv
Xwd4 WLB WLEN VDD VSS doolim_drv
Xwd5 ACCN ACCDN ACCWA VDD VSS doolim_nand2
Xwd6 ACCWA ACCWB VDD VSS doolim_inv
Xwd7 ACCWB ACCW VDD VSS doolim_drv

* Replica row and column
* One hard-wired cell discharges RBL, fifteen idle ones and a dummy sense amplifier load it
* like a real bitline, so the trip follows the read current over process, supply and temperature.
Xrrow VDD ACCW WLEN VDD RWL RWWL VDD VSS doolim_rowdrv
Crwl RWL VSS 20f
Crwwl RWWL VSS 20f
Xrc0 RBL RBLB RWL VDDA VSS doolim_repcell
Xrc1 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc2 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc3 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc4 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc5 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc6 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc7 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc8 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc9 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc10 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc11 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc12 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc13 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc14 RBL RBLB VSS VDDA VSS doolim_repcell
Xrc15 RBL RBLB VSS VDDA VSS doolim_repcell
Crbl RBL VSS 10f
Crblb RBLB VSS 10f
Xrpre RBL RBLB PRE_N VDDA doolim_precharge
Xrsa RBL RBLB VSS VDD ROUT ROUTB VDD VSS doolim_sa

* Replica trip, only inside an access
Xrt1 RBL RTRIP VDD VSS doolim_inv
Xrt2 RTRIP ACCW RTA VDD VSS doolim_nand2
Xrt3 RTA RT VDD VSS doolim_inv

* Sense enables: on a write only the half-selected group fires
Xs0a WER AR0N S0SEL VDD VSS doolim_nand2
Xs0b RT S0SEL S0A VDD VSS doolim_nand2
Xs0c S0A SAE0 VDD VSS doolim_drv
Xs0d SAE0 SAE0_N VDD VSS doolim_drv
Xs1a WER AR0 S1SEL VDD VSS doolim_nand2
Xs1b RT S1SEL S1A VDD VSS doolim_nand2
Xs1c S1A SAE1 VDD VSS doolim_drv
Xs1d SAE1 SAE1_N VDD VSS doolim_drv

* Sense amplifier settling
Xts1 RT TS1 VDD VSS doolim_dly
Xts2 TS1 RTS VDD VSS doolim_dly

* Output latch open on a read
Xql1 RTS WERN ACC QLA VDD VSS doolim_nand3
Xql2 QLA QLAT VDD VSS doolim_drv

* Write phase, then the boost
Xwp1 RTS WER ACC WPA VDD VSS doolim_nand3
Xwp2 WPA WRPH VDD VSS doolim_inv
Xwp3 WRPH WRPH_N VDD VSS doolim_drv
Xbs1 WRPH BSD VDD VSS doolim_dly
Xbs2 BSD ACCN BOOST VDD VSS doolim_nor2

* Access length after the sense
Xtp1 RTS TP1 VDD VSS doolim_dly
Xtp2 TP1 TP2 VDD VSS doolim_dly
Xtp3 TP2 TP3 VDD VSS doolim_dly
Xtp4 TP3 TP4 VDD VSS doolim_dly
Xtp5 TP4 TP5 VDD VSS doolim_dly
Xtp6 TP5 RTX VDD VSS doolim_dly

* Done latch, cleared while CLK is high
Xdn1 RTX ACC DNA VDD VSS doolim_nand2
Xdn2 DNA DONE VDD VSS doolim_inv
Xdl1 CLK DONEN DL VDD VSS doolim_nor2
Xdl2 DONE DL DONEN VDD VSS doolim_nor2

* Write drivers on through the whole write
Xwe1 ACCW WER WEA VDD VSS doolim_nand2
Xwe2 WEA WDEN VDD VSS doolim_drv

.ends doolim_timing
