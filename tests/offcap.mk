.PHONY: test-offcap
test-offcap:
	tclsh tests/offcap.test
