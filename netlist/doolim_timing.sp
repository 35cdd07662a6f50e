* Doolim timing

* Every access is started by the falling edge of CLK and ends by itself. Each
* window ends on a replica of what it waits for: the precharge on a replica
* bitline pair, the wordline on the replica row, the sense on a replica bitline
* read by the replica row, the output latch on a replica output latch, and the
* write on a replica bitcell written beside the selected row. The rising edge
* ends an access that is still running.
.subckt doolim_timing CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SD0 SD1
+ PRE_N ACCW WLEN WRPH_N SAE0 SAE0_N SAE1 SAE1_N WDEN QLAT BOOST
+ AR0 AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 VBOOST VDDA VDD VSS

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

* Clock phases
* CLKB is on the access path and carries the latch, the request gate and the replica
* reset, so it gets a driver.
Xclkb CLK CLKB VDD VSS doolim_drv
Xclkh CLKB CLKH VDD VSS doolim_inv

* Access request, for the low half of the clock
* CER still holds the last cycle's request for a register delay after the edge. A
* stale request only starts a precharge that the replica pair cannot finish in time.
Xst1 CLKB CER STARTN VDD VSS doolim_nand2
Xst2 STARTN START VDD VSS doolim_inv

* Precharge replica pair, reset while CLK is high
Xplr RPL RPLB CLKH CLKB VDDA VSS doolim_rplreset
Xplp RPL RPLB PRE_N VDDA doolim_precharge
Xplsa RPL RPLB VSS VDD RPLO RPLOB VDD VSS doolim_sa
Xpll0 RPL RPLB VSS doolim_bitload
Xpll1 RPL RPLB VSS doolim_bitload
Xpll2 RPL RPLB VSS doolim_bitload
Xpll3 RPL RPLB VSS doolim_bitload
Xpll4 RPL RPLB VSS doolim_bitload
Xpll5 RPL RPLB VSS doolim_bitload
Xpll6 RPL RPLB VSS doolim_bitload
Xpll7 RPL RPLB VSS doolim_bitload
Xpll8 RPL RPLB VSS doolim_bitload
Xpll9 RPL RPLB VSS doolim_bitload
Xpll10 RPL RPLB VSS doolim_bitload
Xpll11 RPL RPLB VSS doolim_bitload
Xpll12 RPL RPLB VSS doolim_bitload
Xpll13 RPL RPLB VSS doolim_bitload
Xpll14 RPL RPLB VSS doolim_bitload
Xpll15 RPL RPLB VSS doolim_bitload
* A fifth more wire than a real bitline, so the replica finishes last.
Cpl RPL VSS 12f
Cplb RPLB VSS 12f
Xpld RPL PRDN VDD VSS doolim_hinv
Xplq PRDN PRDONE VDD VSS doolim_inv

* Precharge-done latch, cleared while CLK is high
* The replica pair leaks down once the precharge is off. Without the latch, its
* detector restarted the precharge late in the low half (at fast and hot), and the
* loop through PRE_N sat at the detector's threshold and chattered.
Xpdl1 PRDONE PDL PDN VDD VSS doolim_nor2
Xpdl2 CLKH PDN PDL VDD VSS doolim_nor2

* Precharge while the access has started, the replica is not yet up and no wordline is on
Xpr1 START PDN RWLL PREA VDD VSS doolim_nand3
Xpr2 PREA PREB VDD VSS doolim_drv
Xpr3 PREB PRE_N VDD VSS doolim_drv
Xpr4 PREB PRE_N VDD VSS doolim_drv
Xpr5 PREB PRE_N VDD VSS doolim_drv

* Access, from the end of the precharge until done or the rising edge
Xac1 START PDL DONEN ACCN VDD VSS doolim_nand3
Xac2 ACCN ACC VDD VSS doolim_inv

* Selected WWL low from the start of the precharge until the replica WL is down again
* The WWL falls through a four-high stack on the boosted rail. Taking it down during
* the precharge, where WL is still low, keeps that delay out of the access.
Xaw1 START DONEN SDN VDD VSS doolim_nand2
Xaw2 SDN SDA VDD VSS doolim_inv
Xaw3 SDA RWLH ACCWN VDD VSS doolim_nor2
Xaw4 ACCWN ACCW VDD VSS doolim_drv

* Write drivers only inside the access, until the replica WL is down again
Xad1 ACC RWLH ACCDN VDD VSS doolim_nor2
Xad2 ACCDN ACCD VDD VSS doolim_inv

* WL once the precharge is done and the replica WWL is down
* PDL is set only by a precharge of this low half, so it stands for START here.
Xwl1 PDL DONEN RWWLL WLENN VDD VSS doolim_nand3
Xwl2 WLENN WLEN VDD VSS doolim_drv

* Replica row, on the boosted rail like the selected row
Xrrow VDD ACCW WLEN WRPH_N RWL RWWL VBOOST VSS doolim_rowdrv
* A real wordline carries 32 access gates and 13.4 fF of wire (16 extracted columns).
Crwl RWL VSS 19f
Crwwl RWWL VSS 22f
Xrws1 RWL RWLL VDD VSS doolim_inv
Xrws2 RWLL RWLH VDD VSS doolim_inv
Xrww1 RWWL RWWLL VDD VSS doolim_inv
Xrww2 RWWLL RWWLH VDD VSS doolim_inv

* Replica bitline for the sense
* Four read stacks of four cells' width pull RBL. With sixteen cells' current on
* sixteen bitlines' capacitance, RBL falls as fast as a real bitline read by one
* nominal cell, and the replica spread is a quarter of one cell's.
Xrr0 RBL RWL VDDA VSS doolim_repread
Xrr1 RBL RWL VDDA VSS doolim_repread
Xrr2 RBL RWL VDDA VSS doolim_repread
Xrr3 RBL RWL VDDA VSS doolim_repread
Crbl RBL VSS 10f
Xcrbl RBL VSS cap_cmim w=11u l=11u
Xrp0 RBL RBL PRE_N VDDA doolim_precharge
Xrp1 RBL RBL PRE_N VDDA doolim_precharge
Xrp2 RBL RBL PRE_N VDDA doolim_precharge
Xrp3 RBL RBL PRE_N VDDA doolim_precharge
Xrp4 RBL RBL PRE_N VDDA doolim_precharge
Xrp5 RBL RBL PRE_N VDDA doolim_precharge
Xrp6 RBL RBL PRE_N VDDA doolim_precharge
Xrp7 RBL RBL PRE_N VDDA doolim_precharge
Xrp8 RBL RBL PRE_N VDDA doolim_precharge
Xrp9 RBL RBL PRE_N VDDA doolim_precharge

* Replica trip, only inside an access
Xrt1 RBL RTRIP VDD VSS doolim_inv
Xrt2 RTRIP ACC RTA VDD VSS doolim_nand2
Xrt3 RTA RT VDD VSS doolim_inv

* Sense enables: on a write only the half-selected group fires
Xs0a WER AR0N FIRE0 VDD VSS doolim_nand2
Xs0b RT FIRE0 S0A VDD VSS doolim_nand2
Xs0c S0A SAE0 VDD VSS doolim_drv
Xs0d SAE0 SAE0_N VDD VSS doolim_drv
Xs1a WER AR0 FIRE1 VDD VSS doolim_nand2
Xs1b RT FIRE1 S1A VDD VSS doolim_nand2
Xs1c S1A SAE1 VDD VSS doolim_drv
Xs1d SAE1 SAE1_N VDD VSS doolim_drv

* Sensed: every fired group of sense amplifiers has resolved
Xsd0 SD0 SD0N VDD VSS doolim_inv
Xsd1 SD1 SD1N VDD VSS doolim_inv
Xok0 SD0N FIRE0 OK0 VDD VSS doolim_nand2
Xok1 SD1N FIRE1 OK1 VDD VSS doolim_nand2
Xsn1 OK0 OK1 RT SENSEDN VDD VSS doolim_nand3
Xsn2 SENSEDN SENSED VDD VSS doolim_inv

* Read: open the output latch once sensed
* A read fires both groups, so SD0 and SD1 open the latch directly. RT and the read are
* combined ahead of the sense-done detector, and SENSED still reaches the replica output
* latch after the real outputs.
Xqw1 RT WERN RTWN VDD VSS doolim_nand2
Xqw2 RTWN RTW VDD VSS doolim_inv
Xql1 SD0 SD1 RTW QLA VDD VSS doolim_nand3
Xql2 QLA QLAT VDD VSS doolim_drv

* Write: WWL up with WL once sensed, then the boost once the replica WWL is up
Xwp1 SENSED WER ACC WPA VDD VSS doolim_nand3
Xwp2 WPA WRPH VDD VSS doolim_inv
Xwp3 WRPH WRPH_N VDD VSS doolim_drv
Xbs1 WRPH RWWLH BSA VDD VSS doolim_nand2
Xbs2 BSA BOOST VDD VSS doolim_inv

* Write drivers on through the whole write
Xwe1 ACCD WER WEA VDD VSS doolim_nand2
Xwe2 WEA WDEN VDD VSS doolim_drv

* Replica output latch and replica write driver, one bit I/O
* Its latch is also open while CLK is high, so it is cleared before every access,
* and its input is SENSED, which reaches the latch two gates after the real outputs.
Xrl1 QLAT CLKH RQLATN VDD VSS doolim_nor2
Xrl2 RQLATN RQLAT VDD VSS doolim_inv
Xrio RWB RWBB VSS VSS SENSED VSS VSS RD WDEN RQLAT RQ VDD VSS doolim_io

* Replica write cell, written with the opposite of what it holds on every write
Xrwc RWB RWBB RWL RWWL VDDA VSS RWQ RWQB doolim_repwcell
Xrwl0 RWB RWBB VSS doolim_bitload
Xrwl1 RWB RWBB VSS doolim_bitload
Xrwl2 RWB RWBB VSS doolim_bitload
Xrwl3 RWB RWBB VSS doolim_bitload
Xrwl4 RWB RWBB VSS doolim_bitload
Xrwl5 RWB RWBB VSS doolim_bitload
Xrwl6 RWB RWBB VSS doolim_bitload
Xrwl7 RWB RWBB VSS doolim_bitload
Xrwl8 RWB RWBB VSS doolim_bitload
Xrwl9 RWB RWBB VSS doolim_bitload
Xrwl10 RWB RWBB VSS doolim_bitload
Xrwl11 RWB RWBB VSS doolim_bitload
Xrwl12 RWB RWBB VSS doolim_bitload
Xrwl13 RWB RWBB VSS doolim_bitload
Xrwl14 RWB RWBB VSS doolim_bitload
Crwb RWB VSS 10f
Crwbb RWBB VSS 10f
Xrwq1 RWQ RWQN VDD VSS doolim_inv
Xrwq2 RWQN RWQS VDD VSS doolim_inv
Xrwd RWQN CLK RD VDD VSS doolim_dffn
Xrwd1 RD RDN VDD VSS doolim_inv
Xwd1 RWQS RD WBOTH0 VDD VSS doolim_nor2
Xwd2 RWQN RDN WBOTH1 VDD VSS doolim_nor2
Xwd3 WBOTH0 WBOTH1 WDONEN VDD VSS doolim_nor2
Xwd4 WDONEN WDONE VDD VSS doolim_inv

* Done, by the replica latch on a read or the replica cell on a write
Xdn1 RQ WERN DRD VDD VSS doolim_nand2
Xdn2 WDONE WER DWR VDD VSS doolim_nand2
Xdn3 DRD DWR DANY VDD VSS doolim_nand2
Xdn4 DANY ACC DNA VDD VSS doolim_nand2
Xdn5 DNA DONE VDD VSS doolim_inv

* Done latch, cleared while CLK is high
Xdl1 CLKH DONEN DL VDD VSS doolim_nor2
Xdl2 DONE DL DONEN VDD VSS doolim_nor2

* Local wire, estimated at 10 um of Metal1 a net
Cw1 CLKB VSS 2f
Cw2 CLKH VSS 2f
Cw3 START VSS 2f
Cw4 ACC VSS 3f
Cw5 PRDONE VSS 2f
Cw13 PDN VSS 2f
Cw14 PDL VSS 2f
Cw6 RT VSS 2f
Cw7 SENSED VSS 2f
Cw8 DONEN VSS 2f
Cw9 WER VSS 2f
Cw10 AR0N VSS 2f
Cw11 RD VSS 2f
Cw12 RQ VSS 2f

.ends doolim_timing
