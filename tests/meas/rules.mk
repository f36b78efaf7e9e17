# known-answer tests of the divider and pump benches' control-language measures
TEST_PARTS += test-divider-meas test-pump-enable-meas test-pump-pdstart-meas
TEST_PARTS += test-pump-qnet-meas test-pump-gain-meas test-pump-tau-meas

.PHONY: test-divider-meas test-pump-enable-meas test-pump-pdstart-meas
.PHONY: test-pump-qnet-meas test-pump-gain-meas test-pump-tau-meas

test-divider-meas:
	bash tests/meas/test_divider_meas.sh benches/divider_meas.ctl

test-pump-enable-meas:
	bash tests/meas/test_pump_enable_meas.sh benches/pump_enable.ctl

test-pump-pdstart-meas:
	bash tests/meas/test_pump_pdstart_meas.sh benches/pump_pdstart.ctl

test-pump-qnet-meas:
	bash tests/meas/test_pump_qnet_meas.sh benches/pump_qnet.ctl

test-pump-gain-meas:
	bash tests/meas/test_pump_gain_meas.sh benches/pump_gain.ctl

test-pump-tau-meas:
	bash tests/meas/test_pump_tau_meas.sh benches/pump_tau.ctl

# known-answer tests of the glitch bench's measure
TEST_PARTS += test-glitch-meas

.PHONY: test-glitch-meas

test-glitch-meas:
	bash tests/meas/test_glitch_meas.sh benches/glitch.awk

# known-answer tests of the spur bench's measure
TEST_PARTS += test-spur-meas

.PHONY: test-spur-meas

test-spur-meas:
	bash tests/meas/test_spur_meas.sh benches/spur_meas.ctl

# known-answer tests of the agree bench's per-period trace and its end of run
TEST_PARTS += test-agree-trace-meas

.PHONY: test-agree-trace-meas

test-agree-trace-meas:
	bash tests/meas/test_agree_trace_meas.sh benches/agree_trace.ctl

# known-answer tests of the divider_top bench's measure
TEST_PARTS += test-divider-top-meas

.PHONY: test-divider-top-meas

test-divider-top-meas:
	bash tests/meas/test_divider_top_meas.sh benches/divider_top_meas.ctl

# known-answer tests of the phasestep bench's measure
TEST_PARTS += test-phasestep-meas

.PHONY: test-phasestep-meas

test-phasestep-meas:
	bash tests/meas/test_phasestep_meas.sh benches/phasestep_meas.ctl
