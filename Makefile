# Sarpik build and checks

CELLS := csa csa_ref pz shaper baseline bias
MODELS := csa pz shaper
CORNERS := typical slow slow_hot fast
CORNER ?= typical
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := $(CELLS:%=build/%.spice)

# What every bench of signoff/sarpik.toml reads: the leaf netlists, the
# compiled model and the drawn core
BENCH_INPUTS := netlist model layout

.PHONY: netlist model layout extract picture sim enc noise test check clean

netlist: $(NETLISTS)

# xschem needs ~/.xschem, which an empty HOME lacks
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; rm -f $@; exit 1; }

# Behavioural model, one Verilog-A module a block
model: $(MODELS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# Drawn CSA core; Magic writes rppd without EXTBlock, so extblock.py adds it
layout: build/layout/csa.gds

build/layout/csa.gds: layout/csa.tcl layout/draw.tcl layout/extblock.py build/csa.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -i 'error' build/layout/magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Picture of the drawn core for the documents, made from its GDS
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/csa.gds doc/csa_layout.png 1000

# DRC, LVS, csa_gain and the ENC on the extracted core in the schematic
# channel
extract: layout netlist
	signoff run signoff/csa.toml
	@cat build/signoff/csa/spec/table.md

sim:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac
	@$(MAKE) --no-print-directory $(BENCH_INPUTS)
	signoff sim signoff/sarpik.toml channel --corner $(CORNER)
	@grep -v '^peaking_ns' build/signoff/sarpik.sim.channel/spec/channel/$(CORNER)/post.log

enc: $(BENCH_INPUTS)
	signoff sim signoff/sarpik.toml enc --corner typical
	@cat build/signoff/sarpik.sim.enc/spec/enc/typical/post.log

# Margins over Vdsat of the held devices at each corner, from the schematic
.PHONY: op crossings
op: $(BENCH_INPUTS)
	@mkdir -p build/op; status=0; for corner in $(CORNERS); do \
	  echo "== op $$corner"; \
	  signoff sim signoff/sarpik.toml op --corner $$corner \
	    --out build/op/$$corner > build/op/$$corner.log 2>&1 || status=1; \
	  grep -h ' = ' build/op/$$corner/spec/op/$$corner/command.log || status=1; \
	  tail -n 2 build/op/$$corner.log; \
	done; exit $$status

# Crossings of the specification's ranges that the locked corners leave out,
# one bench and one corner a run, on the schematic; CI does not run them
crossings: $(BENCH_INPUTS)
	@status=0; for corner in ss_1v32_cold ff_1v08_hot ff_1v08_cold sf_1v08_hot \
	    sf_1v08_cold fs_1v08_hot fs_1v08_cold ss_bcs ff_wcs ff_wcs_1v08; do \
	  for bench in op csa_gain loops undershoot; do \
	    echo "== $$bench $$corner"; \
	    signoff sim crossings/sarpik_crossings.toml $$bench --corner $$corner \
	      --schematic --samples 0 --out build/crossings/$$bench.$$corner || status=1; \
	  done; \
	done; exit $$status

# Share of each block and device in the noise power of out - bl, on the
# schematic so that devices keep their names
noise:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac
	@$(MAKE) --no-print-directory $(BENCH_INPUTS)
	signoff sim $(DATASHEET) noise_budget --corner $(CORNER) --schematic --samples 0 \
	  --out build/noise/$(CORNER)
	@cat build/noise/$(CORNER)/spec/noise_budget/$(CORNER)/post.log

test:
	tclsh tests/all.tcl

check: test $(BENCH_INPUTS)
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# Datasheet: its own benches, then doc/datasheet.rst and its plots from them,
# from the sign-off run and from the model-check records. The corner sims run
# on six cores beside the ENC sweep and the noise budget on two.
DATASHEET := datasheet/sarpik_datasheet.toml
SIGNOFF_RUN ?= build/signoff/sarpik
MODEL_CHECK ?= doc/model_check

.PHONY: datasheet datasheet-inputs datasheet-sims

datasheet: datasheet-sims
	tclsh datasheet/datasheet.tcl -signoff $(SIGNOFF_RUN) -runs build/datasheet -records $(MODEL_CHECK)

# The sign-off run that the datasheet quotes, made here when it is missing
$(SIGNOFF_RUN)/spec/values.csv: | $(BENCH_INPUTS)
	signoff run signoff/sarpik.toml

datasheet-inputs: $(SIGNOFF_RUN)/spec/values.csv
	@command -v gnuplot >/dev/null || { echo "missing tool: gnuplot (Debian package gnuplot-nox)"; exit 1; }

datasheet-sims: datasheet-inputs $(BENCH_INPUTS)
	@mkdir -p build/datasheet; status=0; \
	signoff sim $(DATASHEET) ds_overload ds_power --corner $$(echo $(CORNERS) | tr ' ' ,) \
	  --samples 0 -j 6 --out build/datasheet/corners > build/datasheet/corners.log 2>&1 & corners=$$!; \
	{ signoff sim $(DATASHEET) ds_enc --corner typical,slow_hot --samples 0 -j 2 \
	    --out build/datasheet/enc > build/datasheet/enc.log 2>&1 && \
	  signoff sim $(DATASHEET) noise_budget --corner typical,slow_hot --schematic --samples 0 -j 2 \
	    --out build/datasheet/noise > build/datasheet/noise.log 2>&1; } & enc=$$!; \
	wait $$corners || status=1; wait $$enc || status=1; \
	cat build/datasheet/corners.log build/datasheet/enc.log build/datasheet/noise.log; exit $$status

# Model check at typical and slow, outside CI: the model bench, the channel
# bench and two transistor pile-up runs at each corner, against a charge
# sweep and pile-up runs of the model; records in doc/model_check
.PHONY: model-check

model-check: model netlist layout
	tclsh model_check/model_check.tcl typical slow
