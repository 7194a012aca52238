* -----------------------------------------------------------------------------
* idle_standin.sp   Channel with a hand-set supply current
* -----------------------------------------------------------------------------
* Stands in for the channel in benches/idle.sp, with its ports. Holds no
* defaults, because a .param here would override the run's header. The test
* sets every parameter:
*   static   current from VDD to VSS besides the references (uA)
* The references flow from VDD through a resistor each, so the bench's supply
* current is static plus the currents that the bench draws from the pins.

.subckt channel VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT
+ T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
Rthreshold VDD ITH  100k
Roffset    VDD IOFS 100k
Rinput     VDD IIN  100k

* -----------------------------------------------------------------------------
* Static current and load
* -----------------------------------------------------------------------------
Bstatic VDD VSS I = {static} * 1e-6
* Ground the load loop at one node, so that no current leaves it.
Rground E1 VSS 1G

.ends
