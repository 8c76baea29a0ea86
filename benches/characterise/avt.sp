* nfet_01v8 threshold mismatch testbench
* ------------------------------------------------------------------------
* avt.sp                            gate voltage difference of matched pairs
* ------------------------------------------------------------------------

.param iref = 10u
.param vds  = 0.9

Vds ref 0 {vds}

* ---------------------------------------------------------------- servo
* Each side of a pair carries iref at vds, held there by a high-gain loop
* on its gate, so the two gate voltages differ by the threshold difference.
.subckt servo d g ref
Ibias ref d {iref}
Eloop g 0 d ref 1000
.ends servo

* ---------------------------------------------------------------- measure
.control
set noaskquit
op
print all
.endc
.end
