# Design notes

Each note below is a design failure met while building the macro, with its cause and its fix. The runs named are the ones that showed it.

## Row drivers drained VBOOST

The first booster run loaded with all sixteen row drivers lost 85.8 mV of a 183 mV step at fast_hot, code 7 (`make booster`). The final WL PMOS of each unselected row had its gate on WLB, which a NAND on VDD held at VDD, and its source on VBOOST. A boost therefore turned that PMOS on by the boost voltage in fifteen rows at once.

The WLB NAND of doolim_rowdrv now has its PMOS on VBOOST, so the gate follows the rail. The same run at code 7 now gives 41.5 mV of droop at fast_hot, still over the 20 mV target, and the rest is listed (`doc/booster.md`).

## Whole-array supply ramp did not converge

A macro run that ramps VDD and VDDA from 0 V stopped in ngspice with "timestep too small" between 0.29 and 0.42 V of the ramp, whatever the ramp time. The 256 cross-coupled cells all leave their metastable point in the same few nanoseconds, and the PSP model, which has no voltage limiting in its compiled form, gives Newton steps that overshoot.

The macro bench now starts at full supply with every cell in a seeded random state (`benches/gen_powerup.py`, seed 2026), which is the state mismatch would pick at power-up. The reset and the calibration are unchanged. The supply ramp is still on the pending list.

## NaN in the transient solution after the first clock edge

The macro, leakage and lone decks stopped a few nanoseconds after the first falling clock edge (2.009 us) with "timestep too small". With `set ngdebug` every node of the Newton solution was NaN, so the reported node meant nothing. The failure did not depend on gmin, rshunt, pivtol or the KLU solver, and a maximum step of 2 ns avoided it at about 160 s of CPU a cycle. The precharge turns on at that edge and pulls every bitline from near 0 V to VDDA, while many internal stack nodes of the cells have almost no capacitance.

Capacitance on any of several groups of nodes moved the failure away in a bisection of the lone deck at fast_hot, so no single node or device is to blame. The macro, power, leakage and lone decks therefore set `cshunt=1e-14`, a 10 fF capacitor from every node to ground. With 1 fF or 0.1 fF the lone deck still stopped at 2.009 us, and with `reltol=1e-4` it stopped at the second falling edge (1004 us). The added capacitance makes every node slower and every transition cost more, so access time and active power from these benches are pessimistic. The snm and offset benches do not need it and run without it.

## Maximum step of 200 ns

`tran 200n 440u uic` stopped at the first time point. The macro bench now uses a 50 ns maximum step, which costs little because the accesses set the step for most of each cycle.
