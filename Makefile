# sintap -- build and run targets. `make help` lists them.
PYTHON ?= python3
CONFIG := signoff/sintap.toml

# The kit: ihp-sg13g2 as installed, with the varactor well-diode correction of IHP-Open-PDK pull
# request 1102, as an overlay in build/kit (sintap/kit.py). Every simulation runs on it.
INSTALLED_PDK_ROOT := $(if $(SINTAP_INSTALLED_PDK_ROOT),$(SINTAP_INSTALLED_PDK_ROOT),$(PDK_ROOT))
KIT := $(CURDIR)/build/kit
ONKIT := PDK_ROOT=$(KIT) SINTAP_INSTALLED_PDK_ROOT=$(INSTALLED_PDK_ROOT)

include mk/sar.mk

.PHONY: help all kit layout lvs-kit layout-png test top tables signoff clean

help:
	@echo "make kit      build build/kit: the installed kit with the varactor well-diode correction of IHP-Open-PDK pull request 1102"
	@echo "make all      build everything that the benches need from source (the kit overlay, the Icarus images of the SAR and of thr's search, the core's layout)"
	@echo "make layout   draw the layouts into build/gds (layout/draw.py: gdstk and the kit's KLayout PCells)"
	@echo "make lvs-kit  the kit's own KLayout LVS on the drawn core; record in docs/records/lvs_kit_core.txt"
	@echo "make layout-png  docs/plots/core_layout.png from build/gds/core.gds (KLayout)"
	@echo "make test     the project's own tests (pytest of sintap/, the SAR's bench and reset test)"
	@echo "make top      the whole circuit calibrating itself at typical (signoff sim ... top --corner tt)"
	@echo "make tables   regenerate the gm/I sizing tables in docs/tables (tt, ss_cold, ff_hot)"
	@echo "make signoff  signoff run on every configuration in signoff/"

THR_VVP := build/thr/thr_sa.vvp

all: kit sar $(THR_VVP) layout

kit: $(KIT)/.built

$(KIT)/.built: sintap/kit.py
	SINTAP_INSTALLED_PDK_ROOT=$(INSTALLED_PDK_ROOT) $(PYTHON) -m sintap.kit $(KIT) --installed $(INSTALLED_PDK_ROOT)
	touch $@

# the threshold bench's own successive approximation (bench-side, not IP), run by d_cosim in benches/thr.sp
$(THR_VVP): benches/thr_sa.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@.tmp benches/thr_sa.v
	mv $@.tmp $@

# layouts: build/gds/ (never committed). The kit's PCells are drawn by KLayout, one at a time.
KLAYOUT_KIT := KLAYOUT_PATH=$(INSTALLED_PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/gds/core.gds

build/gds/core.gds: layout/draw.py layout/core.py layout/pcell.py
	$(ONKIT) $(PYTHON) layout/draw.py build/gds

lvs-kit: build/gds/core.gds
	$(ONKIT) bash layout/lvs_kit.sh

layout-png: build/gds/core.gds
	$(KLAYOUT_KIT) klayout -zz -r layout/plot.py -rd gds=build/gds/core.gds -rd png=docs/plots/core_layout.png

test: all
	$(ONKIT) $(PYTHON) -m pytest -q sintap/tests
	bash benches/sar.sh

top: all
	$(ONKIT) signoff sim $(CONFIG) top --corner tt

tables:
	for c in tt ss_cold ff_hot; do $(ONKIT) $(PYTHON) -m sintap.gmid --corner $$c || exit 1; done

signoff: all
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; $(ONKIT) signoff run $$config || exit 1; done

clean:
	rm -rf build
