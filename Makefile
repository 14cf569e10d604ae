# sintap -- build and run targets. `make help` lists them.
PYTHON ?= python3
CONFIG := signoff/sintap.toml

# The kit: ihp-sg13g2 as installed, with the varactor well-diode correction of IHP-Open-PDK pull
# request 1102, as an overlay in build/kit (sintap/kit.py). Every simulation runs on it.
INSTALLED_PDK_ROOT := $(if $(SINTAP_INSTALLED_PDK_ROOT),$(SINTAP_INSTALLED_PDK_ROOT),$(PDK_ROOT))
KIT := $(CURDIR)/build/kit
ONKIT := PDK_ROOT=$(KIT) SINTAP_INSTALLED_PDK_ROOT=$(INSTALLED_PDK_ROOT)

include mk/sar.mk
include mk/flow.mk

.PHONY: spurs fresh-venv help all py-deps kit layout lvs-kit layout-png test top tables signoff clean records top-ends top-ramp top-mc thr-200 thr-agree crossings crossings-top powerup blocks pn-terms model-record curves pn-plot line-currents line-table irdrop

help:
	@echo "make py-deps  install the Python packages that the project imports (numpy, gdstk, pytest) where they are missing"
	@echo "make kit      build build/kit: the installed kit with the varactor well-diode correction of IHP-Open-PDK pull request 1102"
	@echo "make all      build everything that the benches need from source (the kit overlay, the Icarus images of the SAR and of thr's search, the SAR through the OpenROAD flow, the layouts, the DAC's merged extraction, the model's .osdi)"
	@echo "make flow     the SAR through the kit's stock OpenROAD flow (flow/run.sh) into build/flow: gate netlist, routed layout"
	@echo "make flow-bench  the flow bench (flow/bench.sh): violations, slack at the slow and fast corners, size"
	@echo "make layout   draw the layouts into build/gds (layout/draw.py: gdstk and the kit's KLayout PCells) and their LEF abstracts into build/lef (layout/lef.py)"
	@echo "make lvs-kit  the kit's own KLayout LVS on the drawn core and tail DAC (bash layout/lvs_kit.sh CELL); records in doc/records/lvs_kit_core.txt and lvs_kit_taildac.txt, failures too"
	@echo "make layout-png  doc/plots/X_layout.png of each drawn block and sar_layout.png (the flow's routed SAR) from their GDS (KLayout)"
	@echo "make test     the project's own tests (pytest of sintap/, the SAR's bench and reset test)"
	@echo "make top      the whole circuit calibrating itself at typical (signoff sim ... top --corner tt)"
	@echo "make tables   regenerate the gm/I sizing tables in doc/tables (tt, ss_cold, ff_hot)"
	@echo "make signoff  signoff run on every configuration in signoff/"
	@echo "records outside CI (each writes doc/records/NAME.txt with benches/record.sh, failures too; J cores, default $(J)):"
	@echo "make top-ends  calibrated amplitude, Vce and Vbc at the ends of the bank and VTUNE range, every corner"
	@echo "make top-ramp  R6: the whole circuit with VCC ramping from 0 after EN (150 and 300 ns), every corner"
	@echo "make top-mc    the loop under mismatch: top over 10 fixed seeds at each corner"
	@echo "make thr-200   the threshold over 200 fixed-seed mismatch samples at tt"
	@echo "make crossings each block's shortest bench at slow-cold high supply, fast-hot low supply, and passives against transistors"
	@echo "make crossings-top  the whole circuit at those four crossing corners"
	@echo "make thr-agree R16: thr without mismatch against the closed loop's threshold in top, each corner"
	@echo "make spurs     R30: the carrier's sidebands at +-40 and +-80 MHz, comparator held after DONE and clocked on, tt"
	@echo "make fresh-venv R31: make top in a clean clone from a fresh virtual environment"
	@echo "make blocks    the block benches (tank, detector, detbias, taildac) at every corner, for the datasheet's block table"
	@echo "make model-record  the model bench at every corner: agreement, fitted parameters, amplitude at all 32 codes, frequency table"
	@echo "make pn-terms  the phase-noise estimate with its terms at every corner (the pn bench)"
	@echo "make curves    the model's long curves: the model and tune benches at every corner (record curves), doc/plots/model_amplitude.png and model_frequency.png, the model against the tune bench (doc/records/curves_freq.txt)"
	@echo "make pn-plot   doc/plots/phase_noise.png: the phase-noise estimate against offset with its terms, from record pn_terms"
	@echo "make logic-power  the SAR's VDDL power, its gate netlist in transistors alone (the gates bench), every corner"
	@echo "make line-currents  the drawn blocks' pin currents, oscillating at code 31, every corner (the currents bench; the line table takes ff_hot), and the comparator's power (comparator_x)"
	@echo "make line-table  the datasheet's table of heavy drawn lines: widths and cuts measured on the layouts, currents from record line_currents, the kit's DC limits (layout/currents.py)"
	@echo "make irdrop    the tail DAC's IR drop along VSS and TAIL and the bit weights' spread it leaves, at codes 16 and 31, this drawing and the one before R38 (layout/irdrop.py)"
	@echo "make powerup   R19: the varactor gates after VCC ramps from 0 (tank and inductor alone), every corner, four ramp times"

THR_VVP := build/thr/thr_sa.vvp
DAC_MERGED := build/extracted/taildac_merged.spice

MODEL_OSDI := build/model/sintap.osdi

all: py-deps kit sar flow $(THR_VVP) layout $(DAC_MERGED) $(MODEL_OSDI)

# the Python packages that the project imports, installed from PyPI where this Python lacks one
# (gdstk is not part of a fresh Python); matplotlib only for the plots' targets
PY_PACKAGES := numpy gdstk pytest
py-deps:
	@for package in $(PY_PACKAGES); do \
	  $(PYTHON) -c "import $$package" 2>/dev/null || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "installing the Python packages:$$missing"; \
	  $(PYTHON) -m pip install -q $$missing || exit 1; \
	fi

kit: $(KIT)/.built

$(KIT)/.built: sintap/kit.py
	SINTAP_INSTALLED_PDK_ROOT=$(INSTALLED_PDK_ROOT) $(PYTHON) -m sintap.kit $(KIT) --installed $(INSTALLED_PDK_ROOT)
	touch $@

# the threshold bench's own successive approximation (bench-side, not IP), run by d_cosim in benches/thr.sp
$(THR_VVP): benches/thr_sa.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@.tmp benches/thr_sa.v
	mv $@.tmp $@

# the Verilog-A model of the VCO's amplitude and frequency (the model bench fits and runs it)
$(MODEL_OSDI): model/sintap.va
	@mkdir -p $(dir $@)
	openvaf model/sintap.va -o $@

# layouts: build/gds/ (never committed). The kit's PCells are drawn by KLayout, one at a time.
KLAYOUT_KIT := KLAYOUT_PATH=$(INSTALLED_PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := core taildac buffer detector comparator
layout: $(foreach block,$(DRAWN),build/gds/$(block).gds build/lef/$(block).lef)

# each drawn block's LEF abstract, from its GDS (layout/lef.py)
build/lef/%.lef: build/gds/%.gds layout/lef.py
	$(PYTHON) layout/lef.py $< $* $@

build/gds/core.gds: layout/draw.py layout/core.py layout/pcell.py
	$(ONKIT) $(PYTHON) layout/draw.py build/gds core

build/gds/taildac.gds: layout/draw.py layout/taildac.py
	$(ONKIT) $(PYTHON) layout/draw.py build/gds taildac

# the detector and its two halves, drawn as cells of their own, in one run
build/gds/detector.gds build/gds/detector_hold.gds build/gds/detector_bias.gds &: layout/draw.py layout/detector.py layout/core.py layout/pcell.py
	$(ONKIT) $(PYTHON) layout/draw.py build/gds detector

build/gds/comparator.gds: layout/draw.py layout/comparator.py layout/core.py layout/pcell.py
	$(ONKIT) $(PYTHON) layout/draw.py build/gds comparator

build/gds/buffer.gds: layout/draw.py layout/buffer.py layout/core.py layout/pcell.py
	$(ONKIT) $(PYTHON) layout/draw.py build/gds buffer

# The tail DAC's extraction for the whole-circuit rows: Magic's flat netlist (signoff extract) with
# its parallel fingers merged into m-devices and shorted dummies dropped (layout/merge.py); every
# capacitance is kept. signoff/sintap.toml names it as the DAC's `extracted` netlist, and the
# signoff run matches it against the schematic and Magic's capacitance. (Extracted through
# signoff/taildac.toml: signoff/sintap.toml names this file, so it can't be read before it exists.)
$(DAC_MERGED): build/gds/taildac.gds layout/merge.py ip/taildac.sp
	$(ONKIT) signoff extract signoff/taildac.toml taildac
	$(PYTHON) layout/merge.py build/extracted/taildac.spice $@

# The kit's own KLayout LVS, a second opinion beside signoff's Magic/netgen LVS: one record a cell
# (doc/records/lvs_kit_CELL.txt), a failure recorded too, and make goes on to the next cell.
lvs-kit: build/gds/core.gds build/gds/taildac.gds
	-$(ONKIT) bash layout/lvs_kit.sh core
	-$(ONKIT) bash layout/lvs_kit.sh taildac

layout-png: $(foreach block,$(DRAWN),build/gds/$(block).gds) $(FLOW_NETLIST)
	$(KLAYOUT_KIT) klayout -zz -r layout/plot.py -rd gds=build/gds/core.gds -rd png=doc/plots/core_layout.png
	$(KLAYOUT_KIT) klayout -zz -r layout/plot.py -rd gds=build/gds/taildac.gds -rd png=doc/plots/taildac_layout.png
	$(KLAYOUT_KIT) klayout -zz -r layout/plot.py -rd gds=build/gds/detector.gds -rd png=doc/plots/detector_layout.png -rd size=800x640
	$(KLAYOUT_KIT) klayout -zz -r layout/plot.py -rd gds=build/gds/comparator.gds -rd png=doc/plots/comparator_layout.png -rd size=700x600
	$(KLAYOUT_KIT) klayout -zz -r layout/plot.py -rd gds=build/gds/buffer.gds -rd png=doc/plots/buffer_layout.png -rd size=700x560
	$(KLAYOUT_KIT) klayout -zz -r layout/plot.py -rd gds=$(FLOW_RESULTS)/6_final.gds -rd png=doc/plots/sar_layout.png -rd size=700x700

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

# ---- records outside CI: long sweeps whose results are kept in doc/records/ ----------------
# Each runs `signoff sim` through benches/record.sh (doc/records/NAME.txt, failures too), which
# appends the table of its runs (sintap/records.py, RECORD_TABLE) with the misses listed. A miss is
# recorded and make goes on to the next record; `make records` runs them all.
J ?= 2
CORNERS := tt,ss_cold,ff_hot
TABLE = $(PYTHON) -m sintap.records

records: line-currents top-ends top-ramp top-mc thr-agree thr-200 crossings crossings-top powerup blocks pn-terms model-record spurs fresh-venv

top-ends: all
	-RECORD_TABLE="top amp_v code cal_cycles vce_max_v vbc_max_v f0_ghz --bound amp_v:0.40:0.65 --bound cal_cycles::8 --bound vce_max_v::1.5 --bound vbc_max_v::0.4" bash benches/record.sh top_ends "calibrated amplitude and Vce/Vbc at the ends of the bank and VTUNE range (drawn blocks extracted: core, tail DAC, detector, comparator, buffer; tank schematic)" \
	  top --corner $(CORNERS) --at bank=0,3 --at vtune=0.2,1.2 -j $(J)

top-ramp: all
	-RECORD_TABLE="top amp_v code cal_cycles fail vce_max_v vbc_max_v --bound amp_v:0.40:0.65 --bound cal_cycles::8 --bound fail:0:0" bash benches/record.sh top_ramp "R6: calibration with VCC ramping from 0 to its corner value over 150 or 300 ns from EN (drawn blocks extracted: core, tail DAC, detector, comparator, buffer; tank schematic)" \
	  top --corner $(CORNERS) --at vcc0=0 --at tramp=150n,300n -j $(J)

top-mc: all
	-RECORD_TABLE="top amp_v code cal_cycles vce_max_v vbc_max_v thr_loop_mv --bound amp_v:0.40:0.65 --bound cal_cycles::8 --bound vce_max_v::1.5 --bound vbc_max_v::0.4" bash benches/record.sh top_mc "the loop under mismatch: 10 fixed-seed samples at each corner (drawn blocks extracted: core, tail DAC, detector, comparator, buffer; tank schematic)" \
	  top --corner $(CORNERS) --samples 10 -j $(J)

thr-200: all
	-RECORD_TABLE="thr threshold_mv --bound threshold_mv:455:545" bash benches/record.sh thr_200 "the detector-plus-comparator threshold over 200 fixed-seed mismatch samples at tt, nominal supplies (detector and comparator extracted)" \
	  thr --corner tt --samples 200 --at vdd=1.5 --at vddl=1.2 -j $(J)

# the drawn blocks' pin currents at code 31 (the most tail current), every corner: the heavy lines'
# currents (layout/currents.py reads ff_hot, where they are largest)
line-currents: all
	-RECORD_TABLE="currents amp_v i_cp_ma i_cn_ma i_tail_ma i_dac_vcc_ma i_dac_vss_ma i_buf_vcc_ma i_buf_vss_ma i_det_vcc_ma i_det_vss_ma" bash benches/record.sh line_currents "the drawn blocks' pin currents, oscillating at code 31 (drawn blocks extracted: core, tail DAC, detector, buffer; tank schematic)" \
	  currents --corner $(CORNERS) -j $(J)
	-RECORD_CONFIG=signoff/comparator.toml RECORD_TABLE="comparator_x power_uw held_uw" bash benches/record.sh comparator_power "the comparator's VDDL power while clocked at 40 MHz and held after DONE (extracted; below the current table's 0.1 mA)" \
	  comparator_x --corner $(CORNERS) -j $(J)

# the datasheet's table of heavy lines (generated between its markers), from the drawing and the record
line-table: layout
	$(ONKIT) $(PYTHON) layout/currents.py table --datasheet doc/datasheet.md

# The tail DAC's IR drop, computed from its drawing (layout/irdrop.py), for this drawing and for
# the one before its redraw for current (R38), into doc/records/irdrop.txt.
IRDROP_BEFORE := b3fe837
irdrop: kit
	@mkdir -p build/irdrop
	git show $(IRDROP_BEFORE):layout/taildac.py > build/irdrop/taildac_before_r38.py
	{ echo "# irdrop: the tail DAC's IR drop and bit weights at codes 16 and 31, 0.277 mA a unit (ff_hot)"; \
	  echo "# Generated by make irdrop (layout/irdrop.py; do not edit by hand); commit: $$(git rev-parse --short HEAD)"; \
	  echo; echo "## this drawing (layout/taildac.py)"; \
	  $(ONKIT) $(PYTHON) layout/irdrop.py || exit 1; \
	  echo; echo "## the drawing before R38 (layout/taildac.py at $(IRDROP_BEFORE))"; \
	  $(ONKIT) $(PYTHON) layout/irdrop.py --layout build/irdrop/taildac_before_r38.py || exit 1; \
	} > doc/records/irdrop.txt
	@echo "record: doc/records/irdrop.txt"

# crossings: each block's shortest bench at the four crossing corners of benches/crossings.toml
crossings: all
	-RECORD_CONFIG=benches/crossings.toml bash benches/record.sh crossings "each block's shortest bench at the crossing corners (drawn blocks extracted: core, tail DAC, detector, comparator, buffer; tank schematic)" \
	  tank startup taildac detector thr tune --corner ss_cold_hiv,ff_hot_lov,ss_bcs,ff_wcs -j $(J)

# the whole circuit at the four crossing corners: calibration where a block misses a figure there
crossings-top: all
	-RECORD_CONFIG=benches/crossings.toml RECORD_TABLE="top amp_v code cal_cycles fail vce_max_v vbc_max_v power_mw --bound amp_v:0.40:0.65 --bound cal_cycles::8 --bound fail:0:0 --bound vce_max_v::1.5 --bound vbc_max_v::0.4" bash benches/record.sh crossings_top "the whole circuit at the crossing corners (drawn blocks extracted: core, tail DAC, detector, comparator, buffer; tank schematic)" \
	  top --corner ss_cold_hiv,ff_hot_lov,ss_bcs,ff_wcs -j $(J)

# the block benches at the three corners: the datasheet's block table quotes this record
blocks: all
	-RECORD_TABLE="tank fres_b0_v4_ghz fres_b3_v0_ghz cap_ratio overlap_min_pct zcm_2f0_ohm --bound zcm_2f0_ohm::20 ; detector trip_mv dtrip_rvref_mv slew_mv_ns ripple_mv sink_vds_min_v trip_m40_mv trip_85_mv --bound slew_mv_ns:21: --bound ripple_mv::4.5 ; detbias pm_deg ugf_mhz gm_db start_pct isink_ua pwr_mw --bound pm_deg:45: --bound start_pct:95:105 ; taildac ts_worst_ns i_lsb_ma i16_ma i_fs_ma --bound ts_worst_ns::5" bash benches/record.sh blocks "the block benches at every corner (tank schematic with the blocks as loads; the drawn blocks extracted, detbias's broken loop from the detector's drawn halves)" \
	  tank detector detbias taildac --corner $(CORNERS) -j $(J)

# the model bench at the three corners: the agreement row's figures, the fitted parameters, the
# model's amplitude at all 32 codes (BANK 01, VTUNE 0.7 V) and its frequency at the tune bench's points
MODEL_CODES := amodel_c0_v amodel_c1_v amodel_c2_v amodel_c3_v amodel_c4_v amodel_c5_v amodel_c6_v amodel_c7_v amodel_c8_v amodel_c9_v amodel_c10_v amodel_c11_v amodel_c12_v amodel_c13_v amodel_c14_v amodel_c15_v amodel_c16_v amodel_c17_v amodel_c18_v amodel_c19_v amodel_c20_v amodel_c21_v amodel_c22_v amodel_c23_v amodel_c24_v amodel_c25_v amodel_c26_v amodel_c27_v amodel_c28_v amodel_c29_v amodel_c30_v amodel_c31_v
MODEL_FREQS := fmodel_b0_v0 fmodel_b0_v1 fmodel_b0_v2 fmodel_b0_v3 fmodel_b0_v4 fmodel_b1_v0 fmodel_b1_v1 fmodel_b1_v2 fmodel_b1_v3 fmodel_b1_v4 fmodel_b2_v0 fmodel_b2_v1 fmodel_b2_v2 fmodel_b2_v3 fmodel_b2_v4 fmodel_b3_v0 fmodel_b3_v1 fmodel_b3_v2 fmodel_b3_v3 fmodel_b3_v4
model-record: all
	-RECORD_TABLE="model amp_err_pct amp_err_code amp_model_v amp_tran_v sar_final_code --bound amp_err_pct::10 ; model fit_i_b0_ma fit_i_b4_ma fit_kvcc_per_v fit_rp_ohm fit_gcore_ms fit_n_tap fit_vt_mv fit_alim_v ; model $(MODEL_CODES) ; model $(MODEL_FREQS)" bash benches/record.sh model "the model bench at every corner: the model against the transistors at the SAR's codes, its fitted parameters, amplitude at 32 codes and frequency over 4 banks x 5 VTUNE (model; transistor runs with the drawn blocks extracted, tank schematic)" \
	  model --corner $(CORNERS) -j $(J)

# the model's long curves at the three corners: the model bench (amplitude at all 32 codes, BANK 01,
# VTUNE 0.7 V, with its static-code transistor runs at the SAR's codes; frequency over 4 banks x 21
# VTUNE points) and the tune bench (the transistors at 4 banks x 5 VTUNE points, code 16) in one
# record, its two plots, and the model's frequency against the tune bench's at its 20 points
CURVE_SAR := $(foreach k,1 2 3 4 5,sar_step$(k)_code sar_step$(k)_tran_v)
CURVE_FINE := $(foreach b,0 1 2 3,$(foreach mv,200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200,fmodel_b$(b)_t$(mv)))
TUNE_FOSC := vtune_v0 vtune_v1 vtune_v2 vtune_v3 vtune_v4 $(foreach b,0 1 2 3,$(foreach k,0 1 2 3 4,fosc_b$(b)_v$(k)))
TUNE_VPK := $(foreach b,0 1 2 3,$(foreach k,0 1 2 3 4,vpk_b$(b)_v$(k)))
curves: all
	-RECORD_TABLE="model amp_err_pct sar_final_code $(CURVE_SAR) --bound amp_err_pct::10 ; model $(MODEL_CODES) ; model $(CURVE_FINE) ; tune $(TUNE_FOSC) ; tune $(TUNE_VPK)" bash benches/record.sh curves "the model's long curves: the model bench (amplitude at 32 codes with the transistor runs at the SAR's codes; frequency over 4 banks x 21 VTUNE points) and the tune bench's transistor points, every corner (model; transistor runs with the drawn blocks extracted, tank schematic)" \
	  model tune --corner $(CORNERS) -j $(J)
	$(PYTHON) -m sintap.plots amp doc/records/curves.txt
	{ echo "# curves_freq: the model's frequency (model bench) against the tune bench's transistor runs (code 16; drawn blocks extracted, tank schematic) at 4 banks x 5 VTUNE points, each corner"; \
	  echo "# Generated by: python3 -m sintap.plots freq doc/records/curves.txt (make curves), which also draws doc/plots/model_frequency.png"; \
	  echo "# date: $$(date -u +%Y-%m-%d) UTC; commit: $$(git rev-parse --short HEAD); runs in doc/records/curves.txt"; \
	  $(PYTHON) -m sintap.plots freq doc/records/curves.txt; } > doc/records/curves_freq.txt 2>&1; \
	  status=$$?; cat doc/records/curves_freq.txt; exit $$status

pn-plot:
	$(PYTHON) -m sintap.plots pn doc/records/pn_terms.txt

# the phase-noise estimate with every term printed, at the three corners
pn-terms: all
	-bash benches/record.sh pn_terms "the phase-noise estimate and its terms at the calibrated code (drawn blocks extracted: core, tail DAC, detector, comparator, buffer; tank schematic)" \
	  pn --corner $(CORNERS) -j $(J)

# the logic's VDDL power at every corner: the flow's gate netlist as the kit's cells in transistors,
# alone (bench gates); top runs the same netlist in d_cosim, where it draws nothing. One record a
# corner: signoff sim refuses this deck at several corners at once, since it has no VCC ({vdd}).
.PHONY: logic-power
logic-power: all
	-for c in tt ss_cold ff_hot; do \
	  RECORD_TABLE="gates code done fail cal_cycles logic_power_uw logic_power_cal_uw --bound fail:0:0 --bound cal_cycles::8" bash benches/record.sh logic_power_$$c "the SAR's VDDL power after DONE (535-570 ns, top's power window) and over the calibration at $$c: the flow's gate netlist as the kit's cells in transistors with routed wire capacitance, alone, bench comparator (the comparator extracted)" \
	    gates --corner $$c & \
	done; wait

# R19: the power-up condition (VCC in range for 80 us before EN): the varactor gates within 5 mV of
# their final value at that time, every corner, for VCC ramps of 0.1 to 100 us
powerup: all
	-RECORD_TABLE="powerup gate_step_mv gate_err_mv t_settle_us --bound gate_err_mv::5" bash benches/record.sh powerup "R19: the varactor gates after VCC ramps from 0, tank and inductor alone, core off (schematic)" \
	  powerup --corner $(CORNERS) --at tramp=100n,1u,10u,100u -j $(J)

# R30: the carrier's sidebands at +-40 and +-80 MHz in a 900 ns run (the last 300 ns, after DONE at
# about 500 ns), with the comparator held in reset after DONE (stop = 1) and with DONE kept from it
# (stop = 0, clocked on as before R30), tt
spurs: all
	-RECORD_TABLE="top amp_v code done sideband_m80_dbc sideband_m40_dbc sideband_p40_dbc sideband_p80_dbc" bash benches/record.sh spurs "R30: the carrier's sidebands at +-40 and +-80 MHz over the last 300 ns of a 900 ns run, stop = 1 (comparator held after DONE) and stop = 0 (clocked on), tt (drawn blocks extracted)" \
	  top --corner tt --at tstop=900n --at stop=1,0 -j $(J)

# R31: `make top` in a clean clone of HEAD from a fresh virtual environment, which has none of the
# Python packages that the project imports (make py-deps installs them)
fresh-venv:
	bash benches/fresh_venv.sh

# R16: thr's threshold without mismatch against the closed loop's (top's thr_loop_mv), each corner
thr-agree: all
	-bash benches/record.sh thr_nominal "thr without mismatch at each corner (detector and comparator extracted), for R16" thr --corner $(CORNERS) --samples 0 -j $(J)
	-bash benches/record.sh top_corners "top at each corner (drawn blocks extracted): the closed loop's threshold thr_loop_mv, for R16" top --corner $(CORNERS) -j $(J)
	-{ echo "# thr_agree: R16, thr against the closed loop, within 10 mV at each corner (drawn blocks extracted in both)"; \
	   echo "# Generated by: python3 -m sintap.records agree build/records/thr_nominal build/records/top_corners (make thr-agree)"; \
	   echo "# date: $$(date -u +%Y-%m-%d) UTC; commit: $$(git rev-parse --short HEAD); runs in doc/records/thr_nominal.txt and top_corners.txt"; \
	   $(TABLE) agree build/records/thr_nominal build/records/top_corners --tol 10; } > doc/records/thr_agree.txt 2>&1
	cat doc/records/thr_agree.txt

clean:
	rm -rf build
