# Sarpik build and checks

CELLS := csa csa_ref pz shaper baseline bias
CORNERS := typical slow slow_hot fast
CORNER ?= typical
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: netlist sim enc test check clean

netlist: $(NETLISTS)

# xschem needs ~/.xschem, which an empty HOME lacks
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

sim:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac
	@$(MAKE) --no-print-directory netlist
	signoff sim signoff/sarpik.toml channel --corner $(CORNER)
	@grep -v '^peaking_ns' build/signoff/sarpik.sim.channel/spec/channel/$(CORNER)/post.log

enc: netlist
	signoff sim signoff/sarpik.toml enc --corner typical
	@cat build/signoff/sarpik.sim.enc/spec/enc/typical/post.log

test:
	tclsh tests/all.tcl

check: test netlist
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
