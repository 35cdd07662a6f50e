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

* Wordline wire across the column, estimated
* 7.1 um of poly and Metal1 a row, 0.84 fF in the extracted column
Cwl0 WL0 VSS 0.85f
Cwwl0 WWL0 VSS 0.85f
Cwl1 WL1 VSS 0.85f
Cwwl1 WWL1 VSS 0.85f
Cwl2 WL2 VSS 0.85f
Cwwl2 WWL2 VSS 0.85f
Cwl3 WL3 VSS 0.85f
Cwwl3 WWL3 VSS 0.85f
Cwl4 WL4 VSS 0.85f
Cwwl4 WWL4 VSS 0.85f
Cwl5 WL5 VSS 0.85f
Cwwl5 WWL5 VSS 0.85f
Cwl6 WL6 VSS 0.85f
Cwwl6 WWL6 VSS 0.85f
Cwl7 WL7 VSS 0.85f
Cwwl7 WWL7 VSS 0.85f
Cwl8 WL8 VSS 0.85f
Cwwl8 WWL8 VSS 0.85f
Cwl9 WL9 VSS 0.85f
Cwwl9 WWL9 VSS 0.85f
Cwl10 WL10 VSS 0.85f
Cwwl10 WWL10 VSS 0.85f
Cwl11 WL11 VSS 0.85f
Cwwl11 WWL11 VSS 0.85f
Cwl12 WL12 VSS 0.85f
Cwwl12 WWL12 VSS 0.85f
Cwl13 WL13 VSS 0.85f
Cwwl13 WWL13 VSS 0.85f
Cwl14 WL14 VSS 0.85f
Cwwl14 WWL14 VSS 0.85f
Cwl15 WL15 VSS 0.85f
Cwwl15 WWL15 VSS 0.85f

* Column foot
Xpre BL BLB PRE_N VDDA doolim_precharge
Xsa BL BLB SAE SAE_N OUT OUTB VDD VSS doolim_sa

.ends doolim_column
