* -----------------------------------------------------------------------------
* pulse_standin.sp   Ideal channel with hand-set phase currents
* -----------------------------------------------------------------------------
* Stands in for the channel in benches/pulse.sp, with its ports. Holds no
* defaults, because a .param here would override the run's header. The test
* sets every parameter:
*   cathodic_amplitude, anodic_amplitude   source current of each phase (uA)
*   spike_e2, spike_e2_at                  extra current into E2 (uA), and
*   spike_e1, spike_e1_at                  into E1, each 1 us wide from its time
* A phase's source current flows while its source switch is closed, half of
* it while DUM is closed too, as the dummy load takes the other half. The
* overlaps at the two ends of a phase then cancel, and a phase of N clocks
* delivers N clocks of its amplitude. The code inputs are not read.

.subckt channel VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT
+ T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
Rthreshold VDD ITH  100k
Roffset    VDD IOFS 100k
Rinput     VDD IIN  100k

* -----------------------------------------------------------------------------
* Sources, E2 driven in the cathodic phase and E1 in the anodic
* -----------------------------------------------------------------------------
Bcathodic VDD E2 I = {cathodic_amplitude} * 1e-6 * v(SRC2) / v(VDD)
+ * (1 - v(DUM) / (2 * v(VDD)))
Banodic   VDD E1 I = {anodic_amplitude} * 1e-6 * v(SRC1) / v(VDD)
+ * (1 - v(DUM) / (2 * v(VDD)))

* -----------------------------------------------------------------------------
* Returns and short, 100 Ohm each when closed
* -----------------------------------------------------------------------------
Breturn1 E1 VSS I = v(E1) * (v(RET1) + v(SHORT)) / (100 * v(VDD))
Breturn2 E2 VSS I = v(E2) * (v(RET2) + v(SHORT)) / (100 * v(VDD))
Rleak1   E1 VSS 1G
Rleak2   E2 VSS 1G

* -----------------------------------------------------------------------------
* Spikes
* -----------------------------------------------------------------------------
Ispike2 VDD E2 PULSE(0 {spike_e2 * 1e-6} {spike_e2_at} 5n 5n 1u 1)
Ispike1 VDD E1 PULSE(0 {spike_e1 * 1e-6} {spike_e1_at} 5n 5n 1u 1)

.ends channel
