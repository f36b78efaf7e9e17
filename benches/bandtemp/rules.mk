TEST_PARTS += test-bandtemp

.PHONY: test-bandtemp
test-bandtemp:
	bash tests/bandtemp/run.sh
