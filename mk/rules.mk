# Sizing-rule checker tests

BUILD ?= build
RULES_ROOT := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

.PHONY: rules-test
rules-test:
	tclsh $(RULES_ROOT)/tests/rules/run_tests.tcl -build $(BUILD)/rules-test
