* Doolim row decoder

* Two static 2-to-4 predecoders (A2..A1 and A4..A3) and a NOR2 per row give SEL.
* Each row drives WL and WWL from its own rail VROW, which only a raised WL moves onto VBOOST.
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

* Row select
Xsel0 PA0N PB0N SEL0 VDD VSS doolim_nor2
Xsel1 PA1N PB0N SEL1 VDD VSS doolim_nor2
Xsel2 PA2N PB0N SEL2 VDD VSS doolim_nor2
Xsel3 PA3N PB0N SEL3 VDD VSS doolim_nor2
Xsel4 PA0N PB1N SEL4 VDD VSS doolim_nor2
Xsel5 PA1N PB1N SEL5 VDD VSS doolim_nor2
Xsel6 PA2N PB1N SEL6 VDD VSS doolim_nor2
Xsel7 PA3N PB1N SEL7 VDD VSS doolim_nor2
Xsel8 PA0N PB2N SEL8 VDD VSS doolim_nor2
Xsel9 PA1N PB2N SEL9 VDD VSS doolim_nor2
Xsel10 PA2N PB2N SEL10 VDD VSS doolim_nor2
Xsel11 PA3N PB2N SEL11 VDD VSS doolim_nor2
Xsel12 PA0N PB3N SEL12 VDD VSS doolim_nor2
Xsel13 PA1N PB3N SEL13 VDD VSS doolim_nor2
Xsel14 PA2N PB3N SEL14 VDD VSS doolim_nor2
Xsel15 PA3N PB3N SEL15 VDD VSS doolim_nor2

* Row rails
Xrail0 WL0 VROW0 VBOOST VDD VSS doolim_rowrail
Xrail1 WL1 VROW1 VBOOST VDD VSS doolim_rowrail
Xrail2 WL2 VROW2 VBOOST VDD VSS doolim_rowrail
Xrail3 WL3 VROW3 VBOOST VDD VSS doolim_rowrail
Xrail4 WL4 VROW4 VBOOST VDD VSS doolim_rowrail
Xrail5 WL5 VROW5 VBOOST VDD VSS doolim_rowrail
Xrail6 WL6 VROW6 VBOOST VDD VSS doolim_rowrail
Xrail7 WL7 VROW7 VBOOST VDD VSS doolim_rowrail
Xrail8 WL8 VROW8 VBOOST VDD VSS doolim_rowrail
Xrail9 WL9 VROW9 VBOOST VDD VSS doolim_rowrail
Xrail10 WL10 VROW10 VBOOST VDD VSS doolim_rowrail
Xrail11 WL11 VROW11 VBOOST VDD VSS doolim_rowrail
Xrail12 WL12 VROW12 VBOOST VDD VSS doolim_rowrail
Xrail13 WL13 VROW13 VBOOST VDD VSS doolim_rowrail
Xrail14 WL14 VROW14 VBOOST VDD VSS doolim_rowrail
Xrail15 WL15 VROW15 VBOOST VDD VSS doolim_rowrail

* Row drivers
Xrow0 SEL0 ACC WLEN WRPH_N WL0 WWL0 VROW0 VSS doolim_rowdrv
Xrow1 SEL1 ACC WLEN WRPH_N WL1 WWL1 VROW1 VSS doolim_rowdrv
Xrow2 SEL2 ACC WLEN WRPH_N WL2 WWL2 VROW2 VSS doolim_rowdrv
Xrow3 SEL3 ACC WLEN WRPH_N WL3 WWL3 VROW3 VSS doolim_rowdrv
Xrow4 SEL4 ACC WLEN WRPH_N WL4 WWL4 VROW4 VSS doolim_rowdrv
Xrow5 SEL5 ACC WLEN WRPH_N WL5 WWL5 VROW5 VSS doolim_rowdrv
Xrow6 SEL6 ACC WLEN WRPH_N WL6 WWL6 VROW6 VSS doolim_rowdrv
Xrow7 SEL7 ACC WLEN WRPH_N WL7 WWL7 VROW7 VSS doolim_rowdrv
Xrow8 SEL8 ACC WLEN WRPH_N WL8 WWL8 VROW8 VSS doolim_rowdrv
Xrow9 SEL9 ACC WLEN WRPH_N WL9 WWL9 VROW9 VSS doolim_rowdrv
Xrow10 SEL10 ACC WLEN WRPH_N WL10 WWL10 VROW10 VSS doolim_rowdrv
Xrow11 SEL11 ACC WLEN WRPH_N WL11 WWL11 VROW11 VSS doolim_rowdrv
Xrow12 SEL12 ACC WLEN WRPH_N WL12 WWL12 VROW12 VSS doolim_rowdrv
Xrow13 SEL13 ACC WLEN WRPH_N WL13 WWL13 VROW13 VSS doolim_rowdrv
Xrow14 SEL14 ACC WLEN WRPH_N WL14 WWL14 VROW14 VSS doolim_rowdrv
Xrow15 SEL15 ACC WLEN WRPH_N WL15 WWL15 VROW15 VSS doolim_rowdrv

.ends doolim_decoder
