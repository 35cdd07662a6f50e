* Doolim sense-amplifier offset testbench

* One write-back sense amplifier on its precharged bitlines. A current between
* the bitlines before SAE sets the input difference, and a bisection finds the
* difference at which the latch flips. The offset is BL - BLB at SAE for that
* point, so a positive offset means BL must lead.
.include ../build/doolim_precharge.spice
.include ../build/doolim_sa.spice
.param idiff=0

* Supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* Bitlines: 16 cells' drains and 50 um of Metal2, estimated
Cbl bl 0 15f
Cblb blb 0 15f

* Precharge, then the input difference, then sense
Vpre pre_n 0 pwl(0 0 0.5u 0 0.53u {vdd})
Idiff blb bl pwl(0 0 0.6u 0 0.61u {idiff} 0.8u {idiff} 0.81u 0)
Vsae sae 0 pwl(0 0 1u 0 1.03u {vdd})
Vsaen sae_n 0 pwl(0 {vdd} 1.02u {vdd} 1.05u 0)
Xpre bl blb pre_n vdda doolim_precharge
Xsa bl blb sae sae_n out outb vdd 0 doolim_sa
Cout out 0 2f
Coutb outb 0 2f

.control
let low = -4n
let high = 4n
let step = 0
while step < 14
  let middle = (low + high) / 2
  alterparam idiff = $&middle
  reset
  tran 2n 2u uic
  let difference = v(bl) - v(blb)
  meas tran split find difference at=1.015u
  let final = v(bl)[length(time)-1] - v(blb)[length(time)-1]
  if final > 0
    let high = middle
    set split_high = $&split
  else
    let low = middle
    set split_low = $&split
  end
  let step = step + 1
end
let offset = 500 * ($split_high + $split_low)
echo "offset_mv = $&offset"
.endc
.end
