* ----------------------------------------------------------------------
* dummy_tie.inc
* Leakage of one dummy of M1 for each way of tying it
* ----------------------------------------------------------------------

* One dummy of the mirror_pair (2.5/10) at the row end beside a drain
* held at 2.35 V, with its gate on VSS. Its shared side is half of the
* 0.38 um diffusion between the gates (0.475 um2), its outer side the
* 0.34 um end (0.85 um2). Tied to the rail, its outer side sits on VSS;
* tied to the shared net, both sides sit on the drain; the last case is
* the shared tie with the outer side given the drain net's Metal1 area
* of 36.02 um2, as the extracted netlist of the block gives it.
vrail    rail    0  2.35
xrail    rail    0  0       0  sg13_hv_nmos w=2.5u l=10u ad=0.475p pd=2.88u as=0.85p ps=5.68u
vshared  shared  0  2.35
xshared  shared  0  shared  0  sg13_hv_nmos w=2.5u l=10u ad=0.475p pd=2.88u as=0.85p ps=5.68u
vmetal   metal   0  2.35
xmetal   metal   0  metal   0  sg13_hv_nmos w=2.5u l=10u ad=0.475p pd=2.88u as=36.02p ps=183.58u

.option abstol=1e-16 gmin=1e-15 reltol=1e-6

.control
set num_threads=1
op
let rail_pa = -i(vrail) * 1e12
let shared_pa = -i(vshared) * 1e12
let metal_pa = -i(vmetal) * 1e12
print rail_pa shared_pa metal_pa
.endc
