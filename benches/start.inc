* start.inc: defined starting state of the whole modulator (design review R8).
* The integrators start at vcm on both sides (x1 = x2 = 0, a state the loop
* passes through at every zero crossing) with their virtual grounds at vcm too,
* so the integrating capacitors start discharged; the comparator's SR latch and
* the retiming flip-flop's master and slave start low on one side, so no latch
* starts at mid-rail. Released at t = 0 (no uic: the operating point is
* solved with these nodes held).
.ic v(xtop.x1p)=0.6 v(xtop.x1n)=0.6 v(xtop.x2p)=0.6 v(xtop.x2n)=0.6
.ic v(xtop.xi1.gp)=0.6 v(xtop.xi1.gn)=0.6 v(xtop.xi2.gp)=0.6 v(xtop.xi2.gn)=0.6
.ic v(xtop.cb)=0 v(xtop.xff.m)=0 v(xtop.xff.s)=0
