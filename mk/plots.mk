# Datasheet plots at tt and the layout pictures, outside CI

BUILD ?= build
PLOTS_DIR := $(BUILD)/plots
PLOTS := delay trim supply hysteresis

.PHONY: plots plots-tools plots-test

# Debian's gnuplot-nox (no X11 or Qt) is enough: its pngcairo terminal
# draws the PNG files.
plots-tools:
	@command -v gnuplot >/dev/null 2>&1 || { \
		echo "plots: installing gnuplot-nox"; \
		apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; \
	} || { echo "plots: could not install gnuplot-nox" >&2; exit 1; }
	@gnuplot -e 'set terminal pngcairo' || { echo "plots: gnuplot has no pngcairo terminal" >&2; exit 1; }
	@test -n "$$PYTHON_EXE" || { echo "plots: PYTHON_EXE (KLayout's Python) is not set" >&2; exit 1; }

# The blocks are extracted into the plots' own folder, so that a sign-off
# report under build/signoff is left alone.
plots: build plots-tools
	rm -rf $(PLOTS_DIR)
	signoff extract signoff/comparator.toml bias core second_stage output_buffer --out $(PLOTS_DIR)/extract --to $(PLOTS_DIR)/extracted
	tclsh doc/plots.tcl -build $(BUILD)
	@for plot in $(PLOTS); do \
		echo "gnuplot -c doc/plots/$$plot.gp $(PLOTS_DIR)/$$plot.dat doc/$$plot.png"; \
		rm -f doc/$$plot.png; \
		gnuplot -c doc/plots/$$plot.gp $(PLOTS_DIR)/$$plot.dat doc/$$plot.png || exit 1; \
		test -s doc/$$plot.png || { echo "plots: gnuplot wrote no doc/$$plot.png" >&2; exit 1; }; \
	done
	"$$PYTHON_EXE" doc/layout_plot.py

# readings of the plot runs, on made-up logs and tables
plots-test:
	tclsh tests/plots/run_tests.tcl -build $(BUILD)/plots-test
