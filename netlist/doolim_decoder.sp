* Doolim row decoder

* Two static 2-to-4 predecoders (A2..A1 and A4..A3) feed the row drivers, which select
* their row and switch it alone onto VBOOST.
.subckt doolim_decoder A1 A2 A3 A4 ACC WLEN WRPH_N
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VBOOST VDD VSS

* Address complements
Xa1n A1 A1N VDD VSS doolim_inv
Xa2n A2 A2N VDD VSS doolim_inv
Xa3n A3 A3N VDD VSS doolim_inv
Xa4n A4 A4N VDD VSS doolim_inv

* Low predecoder, active low
Xpa0 A1N A2N PA0N VDD VSS doolim_nand2
Xpa1 A1 A2N PA1N VDD VSS doolim_nand2
Xpa2 A1N A2 PA2N VDD VSS doolim_nand2
Xpa3 A1 A2 PA3N VDD VSS doolim_nand2

* High predecoder, active low
Xpb0 A3N A4N PB0N VDD VSS doolim_nand2
Xpb1 A3 A4N PB1N VDD VSS doolim_nand2
Xpb2 A3N A4 PB2N VDD VSS doolim_nand2
Xpb3 A3 A4 PB3N VDD VSS doolim_nand2

* Shared WWL foot
* It stays at VDD between accesses, so no idle row's WWL pull-down has a voltage across it.
Xfoot ACC FOOT VDD VSS doolim_drv

* Row drivers
Xrow0 PA0N PB0N ACC WLEN WRPH_N FOOT WL0 WWL0 VBOOST VDD VSS doolim_rowdrv
Xrow1 PA1N PB0N ACC WLEN WRPH_N FOOT WL1 WWL1 VBOOST VDD VSS doolim_rowdrv
Xrow2 PA2N PB0N ACC WLEN WRPH_N FOOT WL2 WWL2 VBOOST VDD VSS doolim_rowdrv
Xrow3 PA3N PB0N ACC WLEN WRPH_N FOOT WL3 WWL3 VBOOST VDD VSS doolim_rowdrv
Xrow4 PA0N PB1N ACC WLEN WRPH_N FOOT WL4 WWL4 VBOOST VDD VSS doolim_rowdrv
Xrow5 PA1N PB1N ACC WLEN WRPH_N FOOT WL5 WWL5 VBOOST VDD VSS doolim_rowdrv
Xrow6 PA2N PB1N ACC WLEN WRPH_N FOOT WL6 WWL6 VBOOST VDD VSS doolim_rowdrv
Xrow7 PA3N PB1N ACC WLEN WRPH_N FOOT WL7 WWL7 VBOOST VDD VSS doolim_rowdrv
Xrow8 PA0N PB2N ACC WLEN WRPH_N FOOT WL8 WWL8 VBOOST VDD VSS doolim_rowdrv
Xrow9 PA1N PB2N ACC WLEN WRPH_N FOOT WL9 WWL9 VBOOST VDD VSS doolim_rowdrv
Xrow10 PA2N PB2N ACC WLEN WRPH_N FOOT WL10 WWL10 VBOOST VDD VSS doolim_rowdrv
Xrow11 PA3N PB2N ACC WLEN WRPH_N FOOT WL11 WWL11 VBOOST VDD VSS doolim_rowdrv
Xrow12 PA0N PB3N ACC WLEN WRPH_N FOOT WL12 WWL12 VBOOST VDD VSS doolim_rowdrv
Xrow13 PA1N PB3N ACC WLEN WRPH_N FOOT WL13 WWL13 VBOOST VDD VSS doolim_rowdrv
Xrow14 PA2N PB3N ACC WLEN WRPH_N FOOT WL14 WWL14 VBOOST VDD VSS doolim_rowdrv
Xrow15 PA3N PB3N ACC WLEN WRPH_N FOOT WL15 WWL15 VBOOST VDD VSS doolim_rowdrv

.ends doolim_decoder
