* otra_loop: local loop of the OTRA integrator, broken at OUT by double injection

.include bias.inc
.include positions.inc
.include integrator.inc

* SUPPLY AND SOURCE
Vdd vdd 0 {vdd}
Vsource src next 0

* POSITIONS
* The bias generator has three OTRA outputs, so the fourth position takes the limiter's.
Xotra1_code0 src vmid next ibn1 ibp1 vdd otra_integrator rload={rload_otra1_code0}
Xotra1_code15 src vmid next ibn2 ibp2 vdd otra_integrator rload={rload_otra1_code15}
Xotra2 src vmid next ibn3 ibp3 vdd otra_integrator rload={rload_otra2}
Xotra3 src vmid next ibnl ibpl vdd otra_integrator rload={rload_otra3}

.control
set positions = ( otra1_code0 otra1_code15 otra2 otra3 )
set loop_data = otra_loop.data
.endc
.include loop_runs.inc

.end
