DLL relock after a one-period reset pulse
* Run at the default charge tolerance, which costs half the time of dll_lock's. Its pump-charge
* error moves the lock point by tens of ps, so relock is counted against the error that the loop
* held before the pulse, and dll_lock gives the absolute figure.
.options method=trap bypass=1 klu
.csparam cycles=60
.csparam relock_window=55
.csparam max_step=50p
.include benches/dll_loop.inc
.end
