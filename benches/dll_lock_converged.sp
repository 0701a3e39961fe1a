DLL lock from reset, converged step
* Resolve the pump's pulses with a 5 ps largest step, which costs about three times dll_lock.
.options method=trap klu chgtol=2e-15
.csparam cycles=80
.csparam relock_window=0
.csparam max_step=5p
.include benches/dll_loop.inc
.end
