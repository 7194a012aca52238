* -----------------------------------------------------------------------------
* compliance_standin.sp   Channel with hand-set cathodic currents
* -----------------------------------------------------------------------------
* Stands in for the channel in benches/compliance.sp, with its ports. Holds no
* defaults, because a .param here would override the run's header. The test
* sets every parameter:
*   current_low    cathodic current at the supply {vdd} (uA)
*   current_high   cathodic current at 5.0 V (uA)
* The current flows only in the cathodic drive state at full scale, threshold
* code 7, gain code 15 and offset code 0 with HOLD low, and falls with every
* high control input that stays below the supply.

.subckt channel VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT
+ T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
Rthreshold VDD ITH  100k
Roffset    VDD IOFS 100k
Rinput     VDD IIN  100k

* -----------------------------------------------------------------------------
* Drive state, one when every input is at its rail
* -----------------------------------------------------------------------------
Bhigh high 0 V = v(CATH) * v(SRC2) * v(RET1) * v(T0) * v(T1) * v(T2)
+              * v(G0) * v(G1) * v(G2) * v(G3) / pow(v(VDD), 10)
Blow  low  0 V = (1 - v(ANOD) / v(VDD)) * (1 - v(SRC1) / v(VDD)) * (1 - v(RET2) / v(VDD))
+              * (1 - v(DUM) / v(VDD)) * (1 - v(SHORT) / v(VDD)) * (1 - v(HOLD) / v(VDD))
+              * (1 - v(O0) / v(VDD)) * (1 - v(O1) / v(VDD)) * (1 - v(O2) / v(VDD))

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------
* Drive E2 positive, so that the current leaves at E2 and returns into E1.
Boutput E2 E1 I = -1e-6 * v(high) * v(low)
+               * pwl(v(VDD), {vdd}, {current_low}, 5.0, {current_high})
* Ground the load loop at one node, so that no current leaves it.
Rground E1 VSS 1G

.ends
