DLL lock from reset
* Tighten the charge tolerance, because at the default the pump charge per cycle at zero phase
* error came out 0.26 fC off, against 0.03 fC at 2e-15.
* Leave device bypass off, because with it the last tap wandered by several ps from cycle to
* cycle. A 20 ps largest step costs what ngspice's own 50 ps step did and holds the last tap
* within 5 ps of the converged run (make converge).
.options method=trap klu chgtol=2e-15
.csparam cycles=80
.csparam relock_window=0
.csparam max_step=20p
.include benches/dll_loop.inc
.end
