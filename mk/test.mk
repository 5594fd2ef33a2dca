# make test: the set-up (binary, venv), the build of every cell and view
# (make all), every cargo test, the CPU time of each test binary (most
# expensive first), UNMET.md, and as the last line the sum of every cargo
# `test result:` line: `N passed, M failed`. Exits non-zero when anything
# failed or no test ran. The whole cargo output is kept in
# build/test/cargo-test.log, the CPU records in build/test/cpu-per-binary.tsv.

# Tests run a few at a time: tool tests start ngspice/magic/klayout. (Not
# nproc: it follows OMP_NUM_THREADS, which the Makefile sets to 1.)
TEST_THREADS ?= $(shell n=$$(( $$(getconf _NPROCESSORS_ONLN 2>/dev/null || echo 2) / 2 )); [ $$n -ge 1 ] || n=1; echo $$n)
TEST_DIR := $(ROOT)/build/test

# The test binaries compile while make all runs (make all is mostly one
# solver or one Magic at a time): run-cargo-tests then finds them built, or
# waits for cargo's lock until they are, and reports any compile error itself.
test: rust venv
	@mkdir -p $(TEST_DIR)
	@echo "make test: [build] make all (every cell and view), the test binaries compiling beside it"
	@set +e; cargo test --release --locked --no-run >$(TEST_DIR)/compile-beside-make-all.log 2>&1 & \
	 $(MAKE) --no-print-directory all; b=$$?; \
	 [ $$b -eq 0 ] || echo "make test: make all failed (exit $$b); running the tests anyway"; \
	 wait; \
	 echo "make test: [tests] cargo test --release, $(TEST_THREADS) test threads"; \
	 $(ROOT)/scripts/run-cargo-tests $(TEST_THREADS) $(TEST_DIR)/cargo-test.log $(TEST_DIR)/cpu-per-binary.tsv; c=$$?; \
	 $(ROOT)/scripts/cpu-table $(TEST_DIR)/cargo-test.log $(TEST_DIR)/cpu-per-binary.tsv; t=$$?; \
	 echo "==== UNMET.md ===="; cat $(ROOT)/UNMET.md; echo "=================="; \
	 $(ROOT)/scripts/test-summary $(TEST_DIR)/cargo-test.log --cargo-status $$c --build-status $$b --cpu-table-status $$t
