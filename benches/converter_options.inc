* Converter step control
* Any XSPICE instance in a deck roughly doubles the time points that ngspice takes for the same
* core, and the looser charge tolerance brings the count back to that of the plain benches.
.options method=trap bypass=1 klu chgtol=1e-12
