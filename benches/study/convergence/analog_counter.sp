* analog edge counter of the lock bench's convergence study
* ----------------------------------------------------------------------
* analog_counter.sp   bench lines in place of the lock bench's XSPICE counter
* ----------------------------------------------------------------------

* Not a deck of its own. These lines stood in place of the lines of benches/lock.sp from
* "bench counter of fvco's rising edges" to the end of bcount, for the study of the plan's
* default tolerances ("QUARP TunePLL core", section 9.7). Any XSPICE 'A' device makes
* ngspice reduce trtol from 7 to 1 (it prints "Reducing trtol to 1 for xspice 'A' devices"),
* so the lock bench with its XSPICE counter runs at a truncation-error tolerance seven times
* tighter than the default. With these lines the run keeps trtol at 7, and the control's
* v(count) reads the same: one volt per rising edge of fvco.
*
* A copy of fvco drives a bench capacitor of 10 aF; a behavioural source puts the rising
* part of its current into 12 aF, so count climbs 1 V for each rise of 1.2 V. Both charges
* are far below chgtol, so the counter sets no step of its own.

efv     fvcopy  0  fvco 0 1
cfv     fvcopy  fvsense 10a
vfv     fvsense 0  dc 0
bcnt    0 count i = max(i(vfv), 0)
ccnt    count   0  12a
rcnt    count   0  1e20
