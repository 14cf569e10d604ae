# sintap -- build and run targets. `make help` lists them.
PYTHON ?= python3
CONFIG := signoff/sintap.toml

include mk/sar.mk

.PHONY: help all test top ffhot tables signoff clean

help:
	@echo "make all      build everything that the benches need from source (the Icarus images of the SAR and of thr's search)"
	@echo "make test     the project's own tests (pytest of sintap/, the SAR's bench and reset test)"
	@echo "make top      the whole circuit calibrating itself at typical (signoff sim ... top --corner tt)"
	@echo "make ffhot    the varactor benches at ff_hot on a shadow of the kit with its varactor well diode mended (a stand-in, not a sign-off)"
	@echo "make tables   regenerate the gm/I sizing tables in docs/tables (tt, ss_cold, ff_hot)"
	@echo "make signoff  signoff run on every configuration in signoff/"

THR_VVP := build/thr/thr_sa.vvp

all: sar $(THR_VVP)

# the threshold bench's own successive approximation (bench-side, not IP), run by d_cosim in benches/thr.sp
$(THR_VVP): benches/thr_sa.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@.tmp benches/thr_sa.v
	mv $@.tmp $@

test: all
	$(PYTHON) -m pytest -q sintap/tests
	bash benches/sar.sh

top: all
	signoff sim $(CONFIG) top --corner tt

ffhot: all
	bash benches/ffhot_standin.sh

tables:
	for c in tt ss_cold ff_hot; do $(PYTHON) -m sintap.gmid --corner $$c || exit 1; done

signoff: all
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
