# Sequencer for d_cosim

# vlnggen names the library after the first source ending in .v, so the
# wrapper keeps that suffix and comes first.
COSIM_TOP := wake_cosim
COSIM_SOURCES := rtl/wake_cosim.v rtl/wake_sequencer.sv
COSIM_LIBRARY := build/cosim/$(COSIM_TOP).so

.PHONY: cosim

cosim: $(COSIM_LIBRARY)

# Build the shared library with vlnggen
# vlnggen writes into its working directory and exits 0 even when Verilator
# or g++ fails, so the old library is removed first and the new one is tested.
$(COSIM_LIBRARY): $(COSIM_SOURCES) mk/cosim.mk
	@mkdir -p $(@D)
	@rm -f $@
	@echo "vlnggen: $(COSIM_TOP) from $(COSIM_SOURCES)"
	cd $(@D) && ngspice vlnggen -- --top-module $(COSIM_TOP) -Wall \
	  $(addprefix ../../,$(COSIM_SOURCES)) </dev/null
	@test -s $@ || { echo "vlnggen: no $@" >&2; exit 1; }
