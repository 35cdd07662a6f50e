* Doolim analog macro

* Every block of the macro but the calibration logic. The logic's signals enter
* through two-inverter buffers, as they would from a standard-cell block.
.subckt doolim_analog CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 CODE0 CODE1 CODE2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDDA VDD VSS

* Input buffers
Xbclk1 CLK CLKI VDD VSS doolim_inv
* CLKC clocks sixteen registers and the timing block, so it gets a driver.
Xbclk2 CLKI CLKC VDD VSS doolim_drv
Xbce1 CE CEI VDD VSS doolim_inv
Xbce2 CEI CEC VDD VSS doolim_inv
Xbwe1 WE WEI VDD VSS doolim_inv
Xbwe2 WEI WEC VDD VSS doolim_inv
Xba01 A0 A0I VDD VSS doolim_inv
Xba02 A0I A0C VDD VSS doolim_inv
Xba11 A1 A1I VDD VSS doolim_inv
Xba12 A1I A1C VDD VSS doolim_inv
Xba21 A2 A2I VDD VSS doolim_inv
Xba22 A2I A2C VDD VSS doolim_inv
Xba31 A3 A3I VDD VSS doolim_inv
Xba32 A3I A3C VDD VSS doolim_inv
Xba41 A4 A4I VDD VSS doolim_inv
Xba42 A4I A4C VDD VSS doolim_inv
Xbd01 D0 D0I VDD VSS doolim_inv
Xbd02 D0I D0C VDD VSS doolim_inv
Xbd11 D1 D1I VDD VSS doolim_inv
Xbd12 D1I D1C VDD VSS doolim_inv
Xbd21 D2 D2I VDD VSS doolim_inv
Xbd22 D2I D2C VDD VSS doolim_inv
Xbd31 D3 D3I VDD VSS doolim_inv
Xbd32 D3I D3C VDD VSS doolim_inv
Xbd41 D4 D4I VDD VSS doolim_inv
Xbd42 D4I D4C VDD VSS doolim_inv
Xbd51 D5 D5I VDD VSS doolim_inv
Xbd52 D5I D5C VDD VSS doolim_inv
Xbd61 D6 D6I VDD VSS doolim_inv
Xbd62 D6I D6C VDD VSS doolim_inv
Xbd71 D7 D7I VDD VSS doolim_inv
Xbd72 D7I D7C VDD VSS doolim_inv
Xbc01 CODE0 CODE0I VDD VSS doolim_inv
Xbc02 CODE0I CODE0C VDD VSS doolim_inv
Xbc11 CODE1 CODE1I VDD VSS doolim_inv
Xbc12 CODE1I CODE1C VDD VSS doolim_inv
Xbc21 CODE2 CODE2I VDD VSS doolim_inv
Xbc22 CODE2I CODE2C VDD VSS doolim_inv

* Timing and registers
Xtim CLKC CEC WEC A0C A1C A2C A3C A4C D0C D1C D2C D3C D4C D5C D6C D7C SD0 SD1
+ PRE_N ACCW WLEN WRPH_N SAE0 SAE0_N SAE1 SAE1_N WDEN QLAT BOOST
+ AR0 AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 VBOOST VDDA VDD VSS doolim_timing

* Row decoder and drivers
Xdec AR1 AR2 AR3 AR4 ACCW WLEN WRPH_N
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VBOOST VDD VSS doolim_decoder

* Boost guard, on for every word but 31
* The search writes only word 31, so it finds its code without the guard, and the cells of
* word 31 have passed one code below the locked one. Every other cell gets the guard unit
* on top of the locked code, for the cell-to-cell spread of the boost that a write needs.
Xgd1 AR0 AR1 AR2 GDA VDD VSS doolim_nand3
Xgd2 AR3 AR4 GDB VDD VSS doolim_nand2
Xgd3 GDA GDB GUARD_N VDD VSS doolim_nor2
Xgd4 GUARD_N GUARD VDD VSS doolim_inv

* Wordline booster
Xbst BOOST GUARD CODE0C CODE1C CODE2C VBOOST VDD VSS doolim_booster

* Array, with the sense-done detector
Xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_N SAE0 SAE0_N SAE1 SAE1_N
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
+ SD0 SD1 VDDA VDD VSS doolim_array

* Column I/O, one per bit
Xio0 BL0 BLB0 BL1 BLB1 OUT0 OUT1 AR0 DR0 WDEN QLAT Q0 VDD VSS doolim_io
Xio1 BL2 BLB2 BL3 BLB3 OUT2 OUT3 AR0 DR1 WDEN QLAT Q1 VDD VSS doolim_io
Xio2 BL4 BLB4 BL5 BLB5 OUT4 OUT5 AR0 DR2 WDEN QLAT Q2 VDD VSS doolim_io
Xio3 BL6 BLB6 BL7 BLB7 OUT6 OUT7 AR0 DR3 WDEN QLAT Q3 VDD VSS doolim_io
Xio4 BL8 BLB8 BL9 BLB9 OUT8 OUT9 AR0 DR4 WDEN QLAT Q4 VDD VSS doolim_io
Xio5 BL10 BLB10 BL11 BLB11 OUT10 OUT11 AR0 DR5 WDEN QLAT Q5 VDD VSS doolim_io
Xio6 BL12 BLB12 BL13 BLB13 OUT12 OUT13 AR0 DR6 WDEN QLAT Q6 VDD VSS doolim_io
Xio7 BL14 BLB14 BL15 BLB15 OUT14 OUT15 AR0 DR7 WDEN QLAT Q7 VDD VSS doolim_io

* Control wire across the sixteen columns, estimated: 65 um of Metal2 at 0.2 fF/um
Cpre PRE_N VSS 13f
Csae0 SAE0 VSS 13f
Csae0n SAE0_N VSS 13f
Csae1 SAE1 VSS 13f
Csae1n SAE1_N VSS 13f
Cwden WDEN VSS 13f
Cqlat QLAT VSS 13f
Car0 AR0 VSS 13f

* Decoder controls along the sixteen rows, estimated: 40 um of Metal2
Cacc ACCW VSS 8f
Cwlen WLEN VSS 8f
Cwrph WRPH_N VSS 8f

.ends doolim_analog
