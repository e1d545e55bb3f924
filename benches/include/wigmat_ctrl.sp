* ============================================================================
* wigmat_ctrl.sp: SPICE view of the counter under d_cosim
* ============================================================================

* The counter runs in Icarus; the bridges turn its pins into VDDD levels.
* The input bridge has one threshold: a band between two thresholds reads
* as X, and Verilog counts 1 to X and X to 0 as two falling edges.
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=1e-12
.model ctrl_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-12 fall_delay=1e-12
.model ctrl_out dac_bridge out_low=0 out_high={vddd} t_rise=150p t_fall=150p

.subckt wigmat_ctrl EN RST_N READY DEC TEST CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ CODE3 CODE2 CODE1 CODE0 DEC_OUT VDDD VSS
ain  [EN RST_N READY DEC TEST CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0]
+    [en_d rst_d ready_d dec_d test_d ci3_d ci2_d ci1_d ci0_d] ctrl_in
actl [en_d rst_d ready_d dec_d test_d ci3_d ci2_d ci1_d ci0_d] [c3 c2 c1 c0 dec_out_d] ctrl_cosim
aout [c3 c2 c1 c0 dec_out_d] [CODE3 CODE2 CODE1 CODE0 DEC_OUT] ctrl_out
.ends
