DLL lock from reset, half step
* Halve dll_lock_converged's largest step and charge tolerance to show its figures converged.
.options method=trap klu chgtol=1e-15
.csparam cycles=80
.csparam relock_window=0
.csparam max_step=2.5p
.include benches/dll_loop.inc
.end
