# correlator for ngspice d_cosim

COSIM_DIR := build/cosim
COSIM_WORK := $(COSIM_DIR)/vlnggen
COSIM_SOURCES := rtl/correlator.sv rtl/correlator_cosim.sv
COSIM_COPIES := $(foreach copy,0 1 2 3,$(COSIM_DIR)/correlator_cosim_$(copy).so)

# inherited compiler flags are dropped so that nothing like -march=native
# reaches the library
COSIM_ENV := env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u OPT \
	-u OPT_FAST -u OPT_SLOW -u OPT_GLOBAL -u MAKEFLAGS -u MFLAGS

.PHONY: cosim
cosim: $(COSIM_COPIES)

# vlnggen names the library after the first *.v argument and writes a bare
# ".so" when there is none, so the result is renamed. It also exits with 0
# when Verilator or g++ fails, hence the check for the file.
$(COSIM_DIR)/correlator_cosim.so: $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(COSIM_ENV) ngspice vlnggen -- --build-jobs 2 \
		--top-module correlator_cosim $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/vlnggen.log; \
		echo "vlnggen made no library, see $(COSIM_WORK)/vlnggen.log"; exit 1; }
	mv $(COSIM_WORK)/.so $@

# d_cosim keeps state per loaded library, so every instance in a deck loads
# its own copy. A link would be the same library to dlopen.
$(COSIM_COPIES): $(COSIM_DIR)/correlator_cosim.so
	cp $< $@
