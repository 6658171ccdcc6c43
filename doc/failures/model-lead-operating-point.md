# Operating point of the lead resistor's block run

## Failure
The model's block run that reads RL and its bypass (benches/model_lead.sp: 1 uA forced into CIN with the plate held, once with the switch open and once with the bypass on) was first written with reltol=1e-6 and vntol=1e-10 to read the small drops precisely. gmin and source stepping then failed, and ngspice fell back to a transient operating point, which the bench's log check refuses.

## Fix
The run uses ngspice's default tolerances, which read the same drops across RL and across the bypass to five digits.
