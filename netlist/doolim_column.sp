* Doolim bit column

* Sixteen bitcells on one bitline pair, with the precharge and the write-back
* sense amplifier at the foot. Row 0 sits next to the sense amplifier.
.subckt doolim_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 PRE_N SAE SAE_N OUT OUTB VDDA VDD VSS

* Cells
Xcell0 BL BLB WL0 WWL0 VDDA VSS doolim_bitcell
Xcell1 BL BLB WL1 WWL1 VDDA VSS doolim_bitcell
Xcell2 BL BLB WL2 WWL2 VDDA VSS doolim_bitcell
Xcell3 BL BLB WL3 WWL3 VDDA VSS doolim_bitcell
Xcell4 BL BLB WL4 WWL4 VDDA VSS doolim_bitcell
Xcell5 BL BLB WL5 WWL5 VDDA VSS doolim_bitcell
Xcell6 BL BLB WL6 WWL6 VDDA VSS doolim_bitcell
Xcell7 BL BLB WL7 WWL7 VDDA VSS doolim_bitcell
Xcell8 BL BLB WL8 WWL8 VDDA VSS doolim_bitcell
Xcell9 BL BLB WL9 WWL9 VDDA VSS doolim_bitcell
Xcell10 BL BLB WL10 WWL10 VDDA VSS doolim_bitcell
Xcell11 BL BLB WL11 WWL11 VDDA VSS doolim_bitcell
Xcell12 BL BLB WL12 WWL12 VDDA VSS doolim_bitcell
Xcell13 BL BLB WL13 WWL13 VDDA VSS doolim_bitcell
Xcell14 BL BLB WL14 WWL14 VDDA VSS doolim_bitcell
Xcell15 BL BLB WL15 WWL15 VDDA VSS doolim_bitcell

* Bitline wire, estimated
* 16 cells at 2.6 um on Metal2 plus 8 um to the foot, 0.2 fF/um with its neighbours
Cbl BL VSS 10f
Cblb BLB VSS 10f

* Column foot
Xpre BL BLB PRE_N VDDA doolim_precharge
Xsa BL BLB SAE SAE_N OUT OUTB VDD VSS doolim_sa

.ends doolim_column
