* Doolim analog macro and its leaves, for the testbenches

* Leaves, netlisted from cells/ by make
.include ../build/doolim_bitcell.spice
.include ../build/doolim_repread.spice
.include ../build/doolim_repwcell.spice
.include ../build/doolim_bitload.spice
.include ../build/doolim_hinv.spice
.include ../build/doolim_rplreset.spice
.include ../build/doolim_precharge.spice
.include ../build/doolim_sa.spice
.include ../build/doolim_io.spice
.include ../build/doolim_rowdrv.spice
.include ../build/doolim_rowrail.spice
.include ../build/doolim_inv.spice
.include ../build/doolim_nand2.spice
.include ../build/doolim_nand3.spice
.include ../build/doolim_nor2.spice
.include ../build/doolim_drv.spice
.include ../build/doolim_dffn.spice
.include ../build/doolim_boost_switch.spice
.include ../build/doolim_boost_unit.spice

* Levels
.include doolim_column.sp
.include doolim_array.sp
.include doolim_decoder.sp
.include doolim_booster.sp
.include doolim_timing.sp
.include doolim_sdone.sp
.include doolim_analog.sp
