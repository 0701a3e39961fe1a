DLL lock from reset
* Tighten the charge tolerance, because at the default the pump charge per cycle at zero phase
* error came out 0.26 fC off, against 0.03 fC at 2e-15.
* Cap the step at 20 ps, which costs no more than the 50 ps that ngspice takes by itself and
* holds the last tap within about 2 ps of the converged run (make converge).
.options method=trap bypass=1 klu chgtol=2e-15
.csparam cycles=80
.csparam relock_window=0
.csparam max_step=20p
.include benches/dll_loop.inc
.end
