# Design notes

Each note below is a design failure met while building the macro, with its cause and its fix. The runs named are the ones that showed it.

## Row drivers drained VBOOST

The first booster run loaded with all sixteen row drivers lost 85.8 mV of a 183 mV step at fast_hot, code 7 (`make booster`). The final WL PMOS of each unselected row had its gate on WLB, which a NAND on VDD held at VDD, and its source on VBOOST. A boost therefore turned that PMOS on by the boost voltage in fifteen rows at once.

The WLB NAND of doolim_rowdrv now has its PMOS on VBOOST, so the gate follows the rail. The same run at code 7 now gives 41.5 mV of droop at fast_hot, still over the 20 mV target, and the rest is listed (`doc/booster.md`).

## Logic clocked twice a cycle in the macro bench

In the CI run of the macro bench, calibration never wrote word 31. Every calibration read returned the power-up data, the search ended in CAL_FAIL and bit_errors was 256 at every corner, typical included. The logic stepped its search twice a clock cycle, so WE was high only for a moment and the code advanced every two cycles instead of four. The clock bridge (adc_bridge) had a low threshold at 0.3 VDD and a high one at 0.7 VDD. On the slow clock edge it gave X between them, and Verilog takes both 0 to X and X to 1 as rising edges. The power bench's stimulus had the same bridge.

Both bridges now have one threshold at half the supply. The logic's own tests passed throughout, because their bench drives the clock with sharper edges and a 1 ns bridge delay.

## Whole-array supply ramp did not converge

A macro run that ramps VDD and VDDA from 0 V stopped in ngspice with "timestep too small" between 0.29 and 0.42 V of the ramp, whatever the ramp time. The 256 cross-coupled cells all leave their metastable point in the same few nanoseconds, and the PSP model, which has no voltage limiting in its compiled form, gives Newton steps that overshoot.

The macro bench now starts at full supply with every cell in a seeded random state (`benches/gen_powerup.py`, seed 2026), which is the state mismatch would pick at power-up. The reset and the calibration are unchanged. The supply ramp is still on the pending list.

## NaN in the transient solution after the first clock edge

The macro, leakage and lone decks stopped a few nanoseconds after the first falling clock edge (2.009 us) with "timestep too small". With `set ngdebug` every node of the Newton solution was NaN, so the reported node meant nothing. The failure did not depend on gmin, rshunt, pivtol or the KLU solver, and a maximum step of 2 ns avoided it at about 160 s of CPU a cycle. The precharge turns on at that edge and pulls every bitline from near 0 V to VDDA, while many internal stack nodes of the cells have almost no capacitance.

Capacitance on any of several groups of nodes moved the failure away in a bisection of the lone deck at fast_hot, so no single node or device is to blame. The macro, power, leakage and lone decks therefore set `cshunt=1e-14`, a 10 fF capacitor from every node to ground. With 1 fF or 0.1 fF the lone deck still stopped at 2.009 us, and with `reltol=1e-4` it stopped at the second falling edge (1004 us). The added capacitance makes every node slower and every transition cost more, so access time and active power from these benches are pessimistic. The snm and offset benches do not need it and run without it.

## Maximum step of 200 ns

`tran 200n 440u uic` stopped at the first time point. The macro bench now uses a 50 ns maximum step, which costs little because the accesses set the step for most of each cycle.

## No read at slow_cold

In the CI run of the macro bench at slow_cold the first calibration access raised WL15 only 1.9 us after the falling edge, so the rising edge ended every access before the replica tripped. SAE never fired, every calibration read failed and the search ended in CAL_FAIL with 256 bit errors. The precharge one-shot and the wordline path are built from delay stages of L = 2 um, and at ss, 0 C and 0.45 V each stage is slow enough already. The 10 fF that `cshunt` adds to every node makes them several times slower again.

The delay stages need to be sized for the slow corner with the real load, and the bench needs a way past the NaN that does not load every node. Until then the slow_cold rows stay on the pending list.

## NaN at fast_hot even with cshunt

The macro bench at fast_hot still stopped with "timestep too small" at 110 us of the CI run, after 27 cycles, so `cshunt=1e-14` is not a full cure. At fast_hot and at the other corners away from typical the log also shows "time reversal in Icarus Shim VPI" lines. They come from d_cosim when ngspice rejects a time step after the logic has already advanced, and they are a second reason to find a cure for the NaN rather than more step control. signoff takes these lines as an ngspice error and voids the run, so the macro rows at those corners give no value until the rejected steps near logic events are gone.
