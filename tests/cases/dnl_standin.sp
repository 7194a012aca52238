* -----------------------------------------------------------------------------
* dnl_standin.sp   Ideal channel with hand-set code currents
* -----------------------------------------------------------------------------
* Stands in for the channel in benches/dnl.sp, with its ports and unit nodes.
* Holds no defaults, because a .param here would override the run's header.
* The test sets every parameter:
*   anodic_threshold_k, cathodic_threshold_k   current at threshold code k (uA)
*   anodic_gain_k, cathodic_gain_k             current at gain code k, full input (uA)
*   offset_step                                offset LSB (nA)
*   vsd_dt1 ... vsd_do4                        source-drain voltage of the unit node (V)
*   source_drop, return_drop                   H-bridge switch drops (V)
* The gain current falls with the offset code as I_IN - M_O * I_O against the
* input current that the bench draws from IIN.

.subckt channel VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT
+ T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
Rthreshold VDD   ITH   100k
Roffset    VDD   IOFS  100k
Vinput     VDD   input 0
Rinput     input IIN   100k

* -----------------------------------------------------------------------------
* Codes and phases
* -----------------------------------------------------------------------------
Bthreshold threshold_code 0 V = (v(T0) + 2 * v(T1) + 4 * v(T2)) / v(VDD)
Bgain      gain_code      0 V = (v(G0) + 2 * v(G1) + 4 * v(G2) + 8 * v(G3)) / v(VDD)
Boffset    offset_code    0 V = (v(O0) + 2 * v(O1) + 4 * v(O2)) / v(VDD)
Banodic    anodic         0 V = v(ANOD) / v(VDD)
Bcathodic  cathodic       0 V = v(CATH) / v(VDD)

* -----------------------------------------------------------------------------
* Code currents (uA)
* -----------------------------------------------------------------------------
Banodic_threshold anodic_threshold 0 V = pwl(v(threshold_code),
+ 0, {anodic_threshold_0},  1, {anodic_threshold_1},  2, {anodic_threshold_2},
+ 3, {anodic_threshold_3},  4, {anodic_threshold_4},  5, {anodic_threshold_5},
+ 6, {anodic_threshold_6},  7, {anodic_threshold_7})
Bcathodic_threshold cathodic_threshold 0 V = pwl(v(threshold_code),
+ 0, {cathodic_threshold_0}, 1, {cathodic_threshold_1}, 2, {cathodic_threshold_2},
+ 3, {cathodic_threshold_3}, 4, {cathodic_threshold_4}, 5, {cathodic_threshold_5},
+ 6, {cathodic_threshold_6}, 7, {cathodic_threshold_7})
Banodic_gain anodic_gain 0 V = pwl(v(gain_code),
+  0, {anodic_gain_0},   1, {anodic_gain_1},   2, {anodic_gain_2},   3, {anodic_gain_3},
+  4, {anodic_gain_4},   5, {anodic_gain_5},   6, {anodic_gain_6},   7, {anodic_gain_7},
+  8, {anodic_gain_8},   9, {anodic_gain_9},  10, {anodic_gain_10}, 11, {anodic_gain_11},
+ 12, {anodic_gain_12}, 13, {anodic_gain_13}, 14, {anodic_gain_14}, 15, {anodic_gain_15})
Bcathodic_gain cathodic_gain 0 V = pwl(v(gain_code),
+  0, {cathodic_gain_0},   1, {cathodic_gain_1},   2, {cathodic_gain_2},   3, {cathodic_gain_3},
+  4, {cathodic_gain_4},   5, {cathodic_gain_5},   6, {cathodic_gain_6},   7, {cathodic_gain_7},
+  8, {cathodic_gain_8},   9, {cathodic_gain_9},  10, {cathodic_gain_10}, 11, {cathodic_gain_11},
+ 12, {cathodic_gain_12}, 13, {cathodic_gain_13}, 14, {cathodic_gain_14}, 15, {cathodic_gain_15})

* input diode share
Bdiode diode 0 V = 1 - v(offset_code) * {offset_step} * 1e-9 / i(Vinput)

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------
* Drive E1 positive in the anodic phase and E2 in the cathodic one.
Boutput E2 E1 I = 1e-6 * (v(anodic) * (v(anodic_threshold) + v(anodic_gain) * v(diode))
+                       - v(cathodic) * (v(cathodic_threshold) + v(cathodic_gain) * v(diode)))
* Hold E1 above VSS by the return switch's drop; the source carries no current
* while the load loop closes on itself.
Vreturn E1 VSS {return_drop}

* -----------------------------------------------------------------------------
* Source switch, SRC above the driven electrode by its drop
* -----------------------------------------------------------------------------
Bsource src 0 V = v(E1) * v(anodic) + v(E2) * v(cathodic) + {source_drop}

* -----------------------------------------------------------------------------
* Unit nodes, below VDD by their source-drain voltage
* -----------------------------------------------------------------------------
Vdt1  VDD dt1  {vsd_dt1}
Vdt2  VDD dt2  {vsd_dt2}
Vdt4  VDD dt4  {vsd_dt4}
Vdt8  VDD dt8  {vsd_dt8}
Vdt16 VDD dt16 {vsd_dt16}
Vdg1  VDD dg1  {vsd_dg1}
Vdg2  VDD dg2  {vsd_dg2}
Vdg4  VDD dg4  {vsd_dg4}
Vdg8  VDD dg8  {vsd_dg8}
Vdg16 VDD dg16 {vsd_dg16}
Vdg32 VDD dg32 {vsd_dg32}
Vdo1  VDD do1  {vsd_do1}
Vdo2  VDD do2  {vsd_do2}
Vdo4  VDD do4  {vsd_do4}

.ends
