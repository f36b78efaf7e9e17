# known-answer tests of the divider and pump benches' control-language measures
TEST_PARTS += test-divider-meas test-pump-enable-meas test-pump-pdstart-meas

.PHONY: test-divider-meas test-pump-enable-meas test-pump-pdstart-meas

test-divider-meas:
	bash tests/meas/test_divider_meas.sh benches/divider_meas.ctl

test-pump-enable-meas:
	bash tests/meas/test_pump_enable_meas.sh benches/pump_enable.ctl

test-pump-pdstart-meas:
	bash tests/meas/test_pump_pdstart_meas.sh benches/pump_pdstart.ctl
