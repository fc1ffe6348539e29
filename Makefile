SPEC ?= tests/cases/ldo.tcl
# Workers are single-thread ngspice processes, so count the cores this job
# may use and ignore OpenMP's thread settings, which nproc also honours.
WORKERS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

.PHONY: all size netlist layout check droop mixed test signoff clean

# Tiling scripts under layout/, in the order that their cells are used;
# a fault entry may retile fewer. SAMPLES overrides mc_runs of the spec.
TILE ?= tile bias output_cap drivers db_replicas fast_loop
SAMPLES ?=

all:
	$(MAKE) size
	$(MAKE) layout
	$(MAKE) check

size:
	tclsh capstan/capstan.tcl size $(SPEC) -workers $(WORKERS)

# after a change to the written sizes: the netlists and trip points again
netlist:
	tclsh capstan/capstan.tcl netlist $(SPEC) -workers $(WORKERS)

layout:
	tclsh capstan/capstan.tcl tile $(SPEC) -scripts "$(TILE)"

check:
	tclsh capstan/capstan.tcl check $(SPEC) -workers $(WORKERS) $(if $(SAMPLES),-samples $(SAMPLES))

# after make signoff, from the droop bench's runs
droop:
	tclsh capstan/capstan.tcl droop $(SPEC)

# after make size: the DB loop with db_td.v through d_cosim, at tt
mixed:
	tclsh capstan/capstan.tcl mixed $(SPEC) -workers $(WORKERS)

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/ldo.toml
	signoff run signoff/bias.toml

clean:
	rm -rf build
